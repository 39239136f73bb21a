"""Generated schematics and decks must match their generators."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATORS = [
    (["-m", "xschem.generate"], "xschem", "*.sch"),
    (["benches/generate_ota_decks.py"], "benches", "ota_*.sp"),
]


@pytest.mark.parametrize("command, folder, pattern", GENERATORS, ids=["schematics", "ota_decks"])
def test_committed_files_match_generator(tmp_path, command, folder, pattern):
    subprocess.run([sys.executable, *command, str(tmp_path)], cwd=ROOT, check=True)
    written = sorted(p.name for p in tmp_path.iterdir())
    committed = sorted(p.name for p in (ROOT / folder).glob(pattern))
    assert written == committed

    # a hand edit must go into the generator instead
    for name in written:
        assert (ROOT / folder / name).read_text() == (tmp_path / name).read_text(), name
