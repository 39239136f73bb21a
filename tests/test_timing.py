from pathlib import Path

import numpy as np
import pytest

from isebiq import benchpost, timing

CASES = Path(__file__).parent / "cases"

PERIOD = 125e-9
FIRST = 48
# clk as the harness drives it: 0.5 ns edges, high from 0 to 62.5 ns, so it crosses mid-swing at these times
RISE, FALL = 0.25e-9, 62.75e-9
LAG, TAU1 = 1e-9, 4e-9
RAMP = 0.2e-9
P2_LAG, TAU2 = 4e-9, 5e-9
WINDOW = 50 - FIRST


def record(path, b, q, step, delay, stop=16.4e-6, tau=TAU1, glitch=0.0):
    """A wrdata run: in each p1, B settles from where p2 left it to b; after clk falls, a ramp of height step
    starting delay after the edge; from 4 ns after the edge, p2 pulls B to q. One value a period from FIRST on.
    A glitch, if given, moves B 1.5 ns before clk falls.
    """
    b, q, step, delay = (np.asarray(v, dtype=float) for v in (b, q, step, delay))
    count = b.size

    # where each p1 starts, from the p2 before it
    start, hold = np.empty(count), np.empty(count)
    start[0] = b[0]
    for i in range(count):
        end = b[i] + (start[i] - b[i]) * np.exp(-(FALL + P2_LAG - RISE - LAG) / tau)
        hold[i] = end + glitch + step[i]
        if i + 1 < count:
            pull = 1 - np.exp(-(PERIOD + RISE + LAG - FALL - P2_LAG) / TAU2)
            start[i + 1] = hold[i] + (q[i] - hold[i]) * pull

    # coarse grid with a fine one across the falling edge and the step
    first = FIRST * PERIOD
    coarse = np.arange(first, stop, 0.5e-9)
    periods = np.arange(FIRST, FIRST + count) * PERIOD
    fine = (periods[:, None] + np.arange(61e-9, 64e-9, 0.05e-9)[None, :]).ravel()
    time = np.unique(np.round(np.concatenate([coarse, fine[fine < stop]]), 15))

    index = np.floor(time / PERIOD + 1e-9).astype(int) - FIRST
    u = time - (index + FIRST) * PERIOD
    previous = np.maximum(index - 1, 0)
    in_p2_before = u < RISE + LAG
    in_p2 = u >= FALL + P2_LAG
    carried = hold[previous] + (q[previous] - hold[previous]) * (1 - np.exp(-(u + PERIOD - FALL - P2_LAG) / TAU2))
    carried = np.where(index == 0, start[0], carried)
    settling = (b[index] + (start[index] - b[index]) * np.exp(-(u - RISE - LAG) / tau)
                + glitch * np.clip((u - FALL + 1.5e-9) / 0.05e-9, 0, 1)
                + step[index] * np.clip((u - FALL - delay[index]) / RAMP, 0, 1))
    pulled = hold[index] + (q[index] - hold[index]) * (1 - np.exp(-(u - FALL - P2_LAG) / TAU2))
    value = np.where(in_p2_before, carried, np.where(in_p2, pulled, settling))

    clock = np.interp(u, [0, 0.5e-9, 62.5e-9, 63e-9, PERIOD], [0, 1.8, 1.8, 0, 0])
    np.savetxt(path, np.column_stack([time, clock, time, 0.9 + value / 2, time, 0.9 - value / 2]), fmt="%.12e")
    return start


def base(count=84):
    b, q = np.full(count, 0.3), np.full(count, 0.1)
    step, delay = np.full(count, 0.02), np.full(count, 0.4e-9)

    # larger than anything in the window, but before it or after it
    q[WINDOW - 2] = -1.5
    step[WINDOW - 1] = 0.4
    delay[WINDOW - 1] = 0.05e-9
    q[WINDOW + 79] = -1.5
    step[WINDOW + 80] = -0.4
    return b, q, step, delay


def settle_ns(swing, tolerance=1e-3):
    return (LAG + TAU1 * np.log(swing / tolerance)) * 1e9


def test_window_is_the_ring_window():
    # periods FIRST + WINDOW to FIRST + WINDOW + 79 end inside the ring window
    assert (FIRST + WINDOW - 1) * PERIOD + FALL < benchpost.RING_START < (FIRST + WINDOW) * PERIOD + FALL
    assert benchpost.RING_SAMPLES == 80


@pytest.mark.parametrize("early, late", [(10, 60), (60, 10)])
def test_known_window(tmp_path, early, late):
    b, q, step, delay = base()
    # p1 starting 0.8 V and 0.4 V away (the p2 before it ends at q); steps of -50 and +30 mV; two early moves
    q[WINDOW + early - 1], q[WINDOW + late - 1] = -0.5, -0.1
    step[WINDOW + early], step[WINDOW + late] = -0.05, 0.03
    delay[WINDOW + early + 5], delay[WINDOW + late + 5] = 0.2e-9, 0.3e-9
    path = tmp_path / "ringdown.txt"
    start = record(path, b, q, step, delay)
    assert start[WINDOW + early] == pytest.approx(-0.5, abs=1e-4)

    figures = timing.measure(path)
    assert figures["tolerance_mv"] == pytest.approx(1.0)
    assert figures["valid_from_ns"] == pytest.approx(settle_ns(0.8), abs=0.05)
    assert figures["valid_from_ns"] == pytest.approx(27.74, abs=0.05)
    assert figures["valid_until_ns"] == pytest.approx(0.2 + 0.2 * 1 / 20, abs=0.003)
    assert figures["step_mv"] == pytest.approx(50.0, abs=0.01)


def test_plain_periods(tmp_path):
    # every p1 alike: 0.2 V to settle, 20 mV step 0.4 ns after clk falls
    b, q, step, delay = base()
    path = tmp_path / "ringdown.txt"
    record(path, b, q, step, delay)
    figures = timing.measure(path)
    assert figures["valid_from_ns"] == pytest.approx(22.19, abs=0.05)
    assert figures["valid_until_ns"] == pytest.approx(0.41, abs=0.003)
    assert figures["step_mv"] == pytest.approx(20.0, abs=0.01)


def test_reference_is_1ns_before_the_fall(tmp_path):
    # B moves 0.5 mV 1.5 ns before clk falls: settling is judged, and the step taken, from after that move
    path = tmp_path / "ringdown.txt"
    record(path, *base(), glitch=0.5e-3)
    figures = timing.measure(path)
    assert figures["valid_from_ns"] == pytest.approx(settle_ns(0.2, 0.5e-3), abs=0.05)
    assert figures["step_mv"] == pytest.approx(20.0, abs=0.01)


def test_tolerance_follows_a_large_ring(tmp_path):
    # 1.5 V peak: 0.1 % of it is 1.5 mV, above the 1 mV floor
    b, q, step, delay = base()
    b[:], q[:] = 1.5, 1.3
    path = tmp_path / "ringdown.txt"
    record(path, b, q, step, delay)
    figures = timing.measure(path)
    assert figures["tolerance_mv"] == pytest.approx(1.5, rel=1e-3)
    assert figures["valid_from_ns"] == pytest.approx(settle_ns(0.2, 1.5e-3), abs=0.05)


def test_output_still_moving_before_the_reference(tmp_path):
    # a slow p1 (ten times the tau) never settles: the window opens just before the reference point
    b, q, step, delay = base()
    path = tmp_path / "ringdown.txt"
    record(path, b, q, step, delay, tau=40e-9)
    figures = timing.measure(path)
    assert 55 < figures["valid_from_ns"] < (FALL - RISE) * 1e9 - 1


def test_still_output_fails(tmp_path):
    count = 84
    path = tmp_path / "ringdown.txt"
    record(path, np.full(count, 0.3), np.full(count, 0.3), np.zeros(count), np.full(count, 0.4e-9))
    with pytest.raises(ValueError, match="never"):
        timing.measure(path)


def test_short_run_fails(tmp_path):
    path = tmp_path / "ringdown.txt"
    record(path, *base(), stop=16.2e-6)
    with pytest.raises(ValueError):
        timing.measure(path)


def test_flat_clock_fails(tmp_path):
    path = tmp_path / "ringdown.txt"
    record(path, *base())
    table = np.loadtxt(path)
    table[:, 1] = 0.0
    np.savetxt(path, table)
    with pytest.raises(ValueError, match="clk"):
        timing.measure(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "ringdown.txt"
    record(path, *base())
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        timing.measure(path)


def test_garbled_case_fails():
    with pytest.raises(ValueError, match="line 3"):
        timing.measure(CASES / "timing_garbled.txt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        timing.measure(tmp_path / "ringdown.txt")
    assert timing.main(["timing", str(tmp_path)]) == 1
    assert timing.main(["timing", "--help"]) == 2


def test_one_folder_prints_figures(tmp_path, capsys):
    folder = tmp_path / "tt"
    folder.mkdir()
    record(folder / "ringdown.txt", *base())
    assert timing.main(["timing", str(folder)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["valid_from_ns"]) == pytest.approx(22.19, abs=0.05)
    assert float(lines["step_mv"]) == pytest.approx(20.0, abs=0.01)


def test_folders_make_a_table(tmp_path, capsys):
    slow, fast = tmp_path / "ss_hot", tmp_path / "ff_cold"
    for folder in (slow, fast):
        folder.mkdir()
    b, q, step, delay = base()
    record(slow / "ringdown.txt", b, q, step, delay)
    step[WINDOW + 40] = 0.06
    record(fast / "ringdown.txt", b, q, step, delay)

    assert timing.main(["timing", str(slow), str(fast)]) == 0
    out = capsys.readouterr().out
    rows = [line for line in out.splitlines() if line.startswith("| ")]
    assert rows[1].startswith("| ss_hot | 22.2 | 0.41 | 20.0 |")
    assert rows[2].startswith("| ff_cold | 22.2 | 0.40 | 60.0 |")
    assert rows[3].startswith("| worst | 22.2 | 0.40 | 60.0 |")
    assert str(slow / "ringdown.txt") in out and str(fast / "ringdown.txt") in out

    # one bad folder fails the whole table
    assert timing.main(["timing", str(slow), str(tmp_path / "missing")]) == 1


def test_post_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    record(tmp_path / "ringdown.txt", *base())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert timing.main(["timing"]) == 0
    assert "valid_until_ns = 0.41" in capsys.readouterr().out
