from pathlib import Path

import numpy as np
import pytest

from isebiq.sampling import falling_edges, read_columns, rising_edges, sample_at

CASES = Path(__file__).parent / "cases"
NAMES = ["time", "a", "b", "c"]


def test_read_plain_pairs():
    columns = read_columns(CASES / "wrdata_plain.txt", NAMES)
    assert columns["time"] == pytest.approx([0, 2e-12, 4e-12, 8e-12, 16e-12])
    assert columns["a"][2] == pytest.approx(4e-3)
    assert columns["b"][2] == pytest.approx(1.19363975e-05)
    assert columns["c"][2] == pytest.approx(3.17615266e-08)


@pytest.mark.parametrize("case", ["wrdata_named.txt", "wrdata_single.txt"])
def test_read_with_header(case):
    columns = read_columns(CASES / case, ["time", "c", "v(a)"])
    assert columns["c"][2] == pytest.approx(3.17615266e-08)
    assert columns["v(a)"][2] == pytest.approx(4e-3)


@pytest.mark.parametrize("case, names", [
    ("missing.txt", NAMES),
    ("wrdata_garbled.txt", NAMES),
    ("wrdata_short_line.txt", NAMES),
    ("wrdata_one_row.txt", NAMES),
    ("wrdata_plain.txt", ["time", "a", "b"]),
    ("wrdata_named.txt", ["time", "d"]),
])
def test_read_bad_input_raises(case, names):
    with pytest.raises(ValueError):
        read_columns(CASES / case, names)


def test_read_nan_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")
    with pytest.raises(ValueError):
        read_columns(path, ["time", "x", "y"])


def clock_wave():
    # 8 MHz, high for the first half period, 1 ns edges
    period, edge = 125e-9, 1e-9
    time, level = [0.0], [1.8]
    for n in range(4):
        start = n * period
        time += [start + 62.5e-9, start + 62.5e-9 + edge, start + period, start + period + edge]
        level += [1.8, 0.0, 0.0, 1.8]
    return np.array(time), np.array(level)


def test_edges_of_known_clock():
    time, clock = clock_wave()
    falling = falling_edges(time, clock, 0.9)
    rising = rising_edges(time, clock, 0.9)
    assert falling == pytest.approx(62.5e-9 + 0.5e-9 + 125e-9 * np.arange(4), abs=1e-15)
    assert rising == pytest.approx(125e-9 + 0.5e-9 + 125e-9 * np.arange(4), abs=1e-15)


def test_sample_at_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 10.0, 30.0])
    assert sample_at(time, value, [0.5, 1.5]) == pytest.approx([5.0, 20.0])


@pytest.mark.parametrize("instant", [-0.1, 2.1])
def test_sample_outside_raises(instant):
    with pytest.raises(ValueError):
        sample_at([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [1.0, instant])
