"""The trim bench's command line: the leaves that a drawn int_bp's configuration brings from schematics."""

from pathlib import Path

import pytest

from isebiq import trimbench

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ".subckt tgate a b en enb vdd vss\nr1 a b 1k\n.ends\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A signoff-like environment whose ring-downs are recorded instead of simulated."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int_bp a b\n.ends\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    bodies = []

    def ring(folder, name, header, netlist, body, fcode, qcode):
        bodies.append(body)
        return {"f0_khz": 500.0, "q": 5.0, "ring_vpk": 0.6}

    monkeypatch.setattr(trimbench, "ring", ring)
    return tmp_path, bodies


def test_leaves_come_before_the_bench(bench):
    folder, bodies = bench
    leaves = folder / "leaves.spice"
    leaves.write_text(LEAVES)
    assert trimbench.main(["--leaves", str(leaves)]) == 0
    assert len(bodies) == 2
    for body in bodies:
        assert body.startswith(LEAVES)
        assert ".include" not in body and ".subckt isebiq" in body


def test_no_leaves_by_default(bench):
    _, bodies = bench
    assert trimbench.main([]) == 0
    assert ".subckt tgate" not in bodies[0]


@pytest.mark.parametrize("argv", [["--leaf", "x.spice"], ["--leaves"], ["--leaves", "a", "b"]])
def test_bad_arguments_fail(bench, argv):
    with pytest.raises(ValueError):
        trimbench.main(argv)


def test_missing_leaves_file_fails(bench):
    folder, _ = bench
    with pytest.raises(OSError):
        trimbench.main(["--leaves", str(folder / "none.spice")])
