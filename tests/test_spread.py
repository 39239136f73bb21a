import shutil
from pathlib import Path

import pytest

from isebiq import spread

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
COMMAND = "signoff sim benches/extra.toml trim --corner tt --samples 3 --seed 0"


def trim_log(est_f0, est_q, fcode, qcode, f0, q):
    return (f"est_f0_khz = {est_f0}\nest_q = {est_q}\nfcode = {fcode}\nqcode = {qcode}\npred_f0_khz = {f0}\n"
            f"pred_q = {q}\nf0_khz = {f0}\nq = {q}\nring_vpk = 0.59\n")


def write_sample(root, seed, log, header_seed=None):
    """One of signoff's trim folders: the sample's header and the bench's log."""
    folder = root / "spec" / "trim" / (f"tt_sample_{seed}" if seed else "tt")
    folder.mkdir(parents=True)
    if seed:
        header = (CASES / "spread_header_sample.spice").read_text()
        header = header.replace(".option seed=1 ", f".option seed={header_seed or seed} ")
    else:
        header = (CASES / "spread_header_plain.spice").read_text()
    (folder / "header.spice").write_text(header)
    shutil.copy(CASES / "spread_cells.spice", folder / "cells.spice")
    (folder / "command.log").write_text(log)
    return folder


@pytest.fixture
def run(tmp_path):
    write_sample(tmp_path, 1, trim_log(494.1, 5.012, 7, 9, 499.35, 4.961))
    write_sample(tmp_path, 2, trim_log(493.2, 5.030, 7, 9, 498.90, 4.955))
    write_sample(tmp_path, 3, trim_log(495.0, 4.990, 7, 8, 499.80, 5.044))
    write_sample(tmp_path, None, trim_log(494.0, 5.010, 7, 9, 499.30, 4.960))
    return tmp_path


def test_reads_a_sample_from_signoff(tmp_path):
    folder = write_sample(tmp_path, 1, (CASES / "spread_command.log").read_text())
    sample = spread.read_sample(folder)
    assert sample["fault"] == ""
    assert sample["seed"] == 1
    assert (sample["est_f0_khz"], sample["est_q"]) == pytest.approx((492.592, 5.03938))
    assert (sample["fcode"], sample["qcode"]) == (7, 9)
    assert (sample["f0_khz"], sample["q"]) == pytest.approx((497.869, 4.9686))


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0], [1.0, 3.0, 2.0]])
def test_statistics_in_any_order(values):
    assert spread.statistics(values) == pytest.approx((2.0, 1.0, 1.0, 3.0))
    assert spread.statistics(values[::-1]) == pytest.approx((2.0, 1.0, 1.0, 3.0))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")]])
def test_statistics_of_too_few_or_bad_values_fail(values):
    with pytest.raises(ValueError):
        spread.statistics(values)


def test_outside_counts_both_sides():
    assert spread.outside([4.79, 4.8, 5.0, 5.2, 5.21], 4.8, 5.2) == 2
    assert spread.outside([5.21, 5.0, 4.79], 4.8, 5.2) == 2


def test_limits_of_the_locked_rows():
    bounds = spread.limits(ROOT / "signoff" / "isebiq.limits.toml")
    assert bounds == {"f0_trim": (492.5, 507.5), "q_trim": (4.8, 5.2)}


def test_missing_limit_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "f0_trim"\nmin = 492.5\nmax = 507.5\n')
    with pytest.raises(ValueError):
        spread.limits(path)


def test_table_and_histograms(run):
    markdown, picture = run / "trim_spread.md", run / "trim_spread.png"
    argv = ["--seeds", "1 2 3", "--command", COMMAND, str(run), str(markdown), str(picture)]
    assert spread.main(argv) == 0
    text = markdown.read_text()
    assert "| 2 | 493.200 | 5.0300 | 7 | 9 | 498.900 | 4.9550 |" in text
    assert "| none (no mismatch) | 494.000 |" in text
    assert "int_bp as extracted by Magic, with clkgen and ota_fc from their schematics" in " ".join(text.split())
    assert "| f0 before trim | 494.1000 | 0.9 | 493.2000 | 495.0000 | kHz |" in text
    assert "| q_trim | 4.8 | 5.2 | 4.9550 | 5.0440 | 0 of 3 |" in text
    assert picture.stat().st_size > 0


@pytest.mark.parametrize("seed, least", [(1, "498.9000"), (3, "498.9000"), (2, "499.3500")])
def test_sample_outside_a_limit_is_counted(run, seed, least):
    # the same sample out of bounds, first, last or in the middle
    folder = run / "spec" / "trim" / f"tt_sample_{seed}"
    (folder / "command.log").write_text(trim_log(495.0, 4.990, 7, 8, 508.0, 5.044))
    markdown, picture = run / "trim_spread.md", run / "trim_spread.png"
    assert spread.main(["--seeds", "1 2 3", "--command", COMMAND, str(run), str(markdown), str(picture)]) == 0
    assert f"| f0_trim | 492.5 | 507.5 | {least} | 508.0000 | 1 of 3 | kHz |" in markdown.read_text()


def test_failed_sample_is_listed_and_fails(run):
    folder = run / "spec" / "trim" / "tt_sample_2"
    (folder / "command.log").write_text((CASES / "spread_command_failed.log").read_text())
    markdown, picture = run / "trim_spread.md", run / "trim_spread.png"
    assert spread.main(["--seeds", "1 2 3", "--command", COMMAND, str(run), str(markdown), str(picture)]) == 1
    text = markdown.read_text()
    assert "| 2 | failed: trim: ngspice failed on" in text
    assert "Over the 2 samples that ran (of 3)" in text
    assert "| f0 after trim | 499.5750 |" in text


def test_garbled_log_fails_its_sample(run):
    folder = run / "spec" / "trim" / "tt_sample_1"
    (folder / "command.log").write_text(trim_log(494.1, "nan", 7, 9, 499.35, 4.961))
    sample = spread.read_sample(folder)
    assert "est_q" in sample["fault"]


def test_code_outside_the_bank_fails_its_sample(run):
    folder = run / "spec" / "trim" / "tt_sample_1"
    (folder / "command.log").write_text(trim_log(494.1, 5.0, 16, 9, 499.35, 4.961))
    assert "fcode" in spread.read_sample(folder)["fault"]


def test_header_seed_must_match_its_folder(tmp_path):
    write_sample(tmp_path, 1, trim_log(494.1, 5.012, 7, 9, 499.35, 4.961))
    write_sample(tmp_path, 2, trim_log(493.2, 5.030, 7, 9, 498.90, 4.955), header_seed=7)
    samples = spread.read_samples(tmp_path, [1, 2])
    assert samples[0]["fault"] == ""
    assert "seed 7" in samples[1]["fault"]


def test_plain_run_is_no_sample(tmp_path):
    folder = write_sample(tmp_path, None, trim_log(494.0, 5.01, 7, 9, 499.3, 4.96))
    assert "MC_MM_SWITCH" in spread.read_sample(folder)["fault"]
    assert spread.read_sample(folder, mismatch=False)["fault"] == ""


@pytest.mark.parametrize("seeds", [[1, 2], [2, 3, 4]])
def test_samples_of_other_seeds_fail(run, seeds):
    with pytest.raises(ValueError):
        spread.read_samples(run, seeds)


def test_sample_without_a_folder_fails(run):
    samples = spread.read_samples(run, [1, 2, 3, 4], "signoff: extraction failed")
    assert [sample["fault"] for sample in samples[:3]] == ["", "", ""]
    assert samples[3]["seed"] == 4
    assert samples[3]["fault"] == "no run folder (signoff: signoff: extraction failed)"


def test_missing_run_is_listed_and_fails(tmp_path):
    log = tmp_path / "spread.log"
    log.write_text("Traceback (most recent call last):\nCannotRun: Magic extracted nothing\n")
    markdown, picture = tmp_path / "trim_spread.md", tmp_path / "trim_spread.png"
    argv = ["--seeds", "1 2", "--command", COMMAND, "--log", str(log), str(tmp_path / "none"),
            str(markdown), str(picture)]
    assert spread.main(argv) == 1
    text = markdown.read_text()
    assert "| 1 | failed: no run folder (signoff: CannotRun: Magic extracted nothing) |" in text
    assert "(fewer than 2 samples ran)" in text
    assert not picture.exists()


def test_missing_header_fails_its_sample(run):
    folder = run / "spec" / "trim" / "tt_sample_1"
    (folder / "header.spice").unlink()
    assert "header.spice" in spread.read_sample(folder)["fault"]


@pytest.mark.parametrize("seeds", ["1", "1 1", "0 1", "1 x"])
def test_bad_seeds_fail(run, seeds):
    with pytest.raises(SystemExit):
        spread.main(["--seeds", seeds, "--command", COMMAND, str(run), "a.md", "a.png"])
