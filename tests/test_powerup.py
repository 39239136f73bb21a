import numpy as np
import pytest

from isebiq import powerup

PERIOD = 125e-9
STEP = 1e-9
STOP = 15e-6
TAU = 1e-6
# p1 follows clk 3 ns late, as clkgen's does, so B still holds each phase's value at the clk edge ending it
P1_LAG = 3e-9
NAMES = ["clk", "bpp", "bpn", "xdut.lpp", "xdut.lpn", "xdut.vcmo"]


def decay(start, final, delay=powerup.RAMP_END, tau=TAU):
    return lambda t: final + (start - final) * np.exp(-np.maximum(t - delay, 0) / tau)


def write_run(path, bp_p1, bp_p2, lp, stop=STOP, drop=None):
    """A wrdata file with names: clk high in the first half period, B's common mode bp_p1(t) while clk is
    high and bp_p2(t) while it is low, int_lp's lp(t), vcmo at 0.9 V, and a differential ring on both."""
    time = np.arange(0, stop, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.interp(phase, [0, 0.5e-9, PERIOD / 2, PERIOD / 2 + 0.5e-9, PERIOD], [0, 1.8, 1.8, 0, 0])
    high = (phase >= P1_LAG) & (phase < PERIOD / 2 + P1_LAG)
    bp = np.where(high, bp_p1(time), bp_p2(time))
    ring = 0.2 * np.sin(2 * np.pi * 500e3 * time)
    values = {"clk": clock, "bpp": bp + ring, "bpn": bp - ring, "xdut.lpp": lp(time) - ring,
              "xdut.lpn": lp(time) + ring, "xdut.vcmo": np.full_like(time, 0.9)}
    names = [name for name in NAMES if name != drop]
    header = " ".join(f"time v({name})" for name in names)
    table = np.column_stack([column for name in names for column in (time, values[name])])
    np.savetxt(path, table, header=header, comments="")


def expected(start, final, tau=TAU):
    return tau * np.log(abs(start - final) / powerup.TOLERANCE) * 1e6


def test_known_decay(tmp_path):
    path = tmp_path / "powerup.txt"
    write_run(path, decay(1.7, 0.86), decay(1.7, 0.86), decay(1.0, 0.886, tau=0.5e-6))
    figures = powerup.figures(path)
    assert figures["t_cm_us"] == pytest.approx(expected(1.7, 0.86), abs=0.13)
    assert figures["cm_bp_p1_offset_mv"] == pytest.approx(-40.0, abs=0.1)
    assert figures["cm_lp_p2_v"] == pytest.approx(0.886, abs=1e-4)


@pytest.mark.parametrize("slow", ["bp", "lp"])
def test_slowest_output_counts(tmp_path, slow):
    fast, late = decay(1.7, 0.86, tau=0.5e-6), decay(1.7, 0.86, tau=1.5e-6)
    path = tmp_path / "powerup.txt"
    if slow == "bp":
        write_run(path, late, late, fast)
    else:
        write_run(path, fast, fast, late)
    assert powerup.figures(path)["t_cm_us"] == pytest.approx(expected(1.7, 0.86, 1.5e-6), abs=0.13)


@pytest.mark.parametrize("slow_phase", ["p1", "p2"])
def test_each_phase_end_counts(tmp_path, slow_phase):
    fast, late = decay(1.2, 0.82, tau=0.4e-6), decay(1.2, 0.86, tau=1.2e-6)
    path = tmp_path / "powerup.txt"
    if slow_phase == "p1":
        write_run(path, late, fast, decay(1.0, 0.886, tau=0.4e-6))
    else:
        write_run(path, fast, late, decay(1.0, 0.886, tau=0.4e-6))
    figures = powerup.figures(path)
    assert figures["t_cm_us"] == pytest.approx(expected(1.2, 0.86, 1.2e-6), abs=0.13)
    assert figures[f"cm_bp_{slow_phase}_v"] == pytest.approx(0.86, abs=1e-4)


def test_still_moving_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    write_run(path, decay(1.7, 0.86, tau=4e-6), decay(1.7, 0.86, tau=4e-6), decay(1.0, 0.886))
    with pytest.raises(ValueError, match="still moves"):
        powerup.figures(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    write_run(path, decay(1.7, 0.86), decay(1.7, 0.86), decay(1.0, 0.886), drop="xdut.lpn")
    with pytest.raises(ValueError, match="no column"):
        powerup.figures(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "powerup.txt"
    write_run(path, decay(1.7, 0.86), decay(1.7, 0.86), decay(1.0, 0.886))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "e*", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        powerup.figures(path)
    with pytest.raises(ValueError):
        powerup.figures(tmp_path / "absent.txt")


def test_short_record_fails(tmp_path):
    path = tmp_path / "powerup.txt"
    write_run(path, decay(1.7, 0.86), decay(1.7, 0.86), decay(1.0, 0.886), stop=0.6e-6)
    with pytest.raises(ValueError):
        powerup.figures(path)
