"""OTA settling and headroom read at the phase ends of a clocked run."""
from pathlib import Path

import numpy as np
import pytest

from isebiq import settle

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 125e-9


def clocks(time):
    """Two non-overlapping phases with 0.5 ns edges: p1 rises at 2 ns and starts to fall at 60 ns, p2 rises at 64.5 ns."""
    def phase(start, width):
        local = np.mod(time - start, PERIOD)
        rise = np.clip(local / 0.5e-9, 0, 1)
        fall = np.clip((width + 0.5e-9 - local) / 0.5e-9, 0, 1)
        return VDD * np.minimum(rise, fall)
    return phase(2e-9, 58e-9), phase(64.5e-9, 58e-9)


def settling_output(time, windows, steps, tau):
    """Each phase steps by its own amount and settles exponentially with time constant tau."""
    output = np.zeros_like(time)
    level = 0.0
    for (start, end), step in zip(windows, steps):
        inside = (time >= start) & (time <= end)
        output[inside] = level + step * (1 - np.exp(-(time[inside] - start) / tau))
        after = time > end
        level += step * (1 - np.exp(-(end - start) / tau))
        output[after] = level
    return output


def test_windows_follow_each_clock():
    time = np.arange(0, 4 * PERIOD, 0.05e-9)
    p1, p2 = clocks(time)
    first = settle.phase_windows(time, p1, VDD)
    second = settle.phase_windows(time, p2, VDD)
    assert len(first) == 4 and len(second) == 4
    # start at half swing on the rise, end 0.2 ns before 95 % on the fall
    assert first[0][0] == pytest.approx(2.25e-9, abs=0.02e-9)
    assert first[0][1] == pytest.approx(59.825e-9, abs=0.02e-9)
    assert second[0][0] == pytest.approx(64.75e-9, abs=0.02e-9)


def test_known_settling_error():
    time = np.arange(0, 6 * PERIOD, 0.02e-9)
    p1, _ = clocks(time)
    windows = settle.phase_windows(time, p1, VDD)
    tau = 6e-9
    output = settling_output(time, windows, [0.3, -0.5, 0.4, -0.2, 0.1, 0.35], tau)
    step, change = settle.settle_errors(time, output, windows)

    # an exponential's change over the last 5 ns, against the step it made in the phase
    width = windows[0][1] - windows[0][0]
    expected = (np.exp(-(width - 5e-9) / tau) - np.exp(-width / tau)) / (1 - np.exp(-width / tau))
    assert settle.settle_pct(step, change) == pytest.approx(100 * expected, rel=0.02)


def test_slow_phases_read_slower():
    time = np.arange(0, 4 * PERIOD, 0.02e-9)
    p1, _ = clocks(time)
    windows = settle.phase_windows(time, p1, VDD)
    fast = settling_output(time, windows, [0.3, -0.3, 0.3, -0.3], 5e-9)
    slow = settling_output(time, windows, [0.3, -0.3, 0.3, -0.3], 10e-9)
    assert settle.settle_pct(*settle.settle_errors(time, slow, windows)) > \
        20 * settle.settle_pct(*settle.settle_errors(time, fast, windows))


def test_small_steps_are_not_judged():
    # the 1 mV step settles badly but carries no information; the large ones are exact
    assert settle.settle_pct([0.4, 0.001, -0.3], [0.0004, 0.0005, -0.0003]) == pytest.approx(0.1)
    assert settle.settle_pct([0.001, 0.4, -0.3], [0.0005, 0.0004, -0.0003]) == pytest.approx(0.1)


@pytest.mark.parametrize("step, change", [([0.0, 0.0], [0.0, 0.0]), ([], []), ([0.3, np.nan], [0.0, 0.0])])
def test_no_steps_fails(step, change):
    with pytest.raises(ValueError):
        settle.settle_pct(step, change)


def test_least_margin_picks_device_and_time_in_both_orders():
    time = np.linspace(0, 1e-6, 1001)
    ends = np.array([0.2e-6, 0.5e-6, 0.8e-6])
    dip = np.where(np.abs(time - 0.5e-6) < 1e-9, -0.03, 0.0)
    first = {"M1": 0.2 + 0 * time, "M7": 0.08 + dip}
    second = {"M7": 0.08 + dip, "M1": 0.2 + 0 * time}
    for waves in (first, second):
        value, device, when = settle.least_margin(time, waves, ends)
        assert value == pytest.approx(0.05)
        assert device == "M7"
        assert when == pytest.approx(0.5e-6)


def test_margin_subtracts_saturation_voltage():
    columns = {"vdd": np.array([1.8, 1.8]), "vdsat_m1": np.array([0.15, 0.15]),
               "vdsat_m4": np.array([-0.12, -0.12]), "vdsat_m10": np.array([0.12, 0.12]),
               "vdsat_m7": np.array([0.1, 0.1]), "vdsat_m13": np.array([0.1, 0.1]),
               "vdsat_m8": np.array([0.09, 0.09]), "vdsat_m14": np.array([0.09, 0.09])}
    for node, value in {"tail": 1.3, "topp": 1.6, "topn": 1.6, "foldp": 0.3, "foldn": 0.3,
                        "sp": 0.07, "sn": 0.07}.items():
        columns[f"x.{node}"] = np.array([value, value])
    result = settle.margins(columns, "x.")
    assert result["M1"][0] == pytest.approx(0.35)
    assert result["M4"][0] == pytest.approx(0.08)
    assert result["M7"][0] == pytest.approx(0.13)
    assert result["M8"][0] == pytest.approx(0.21)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError):
        settle.figures(tmp_path / "ota_settle.txt")
    with pytest.raises(ValueError):
        settle.figures(CASES / "wrdata_garbled.txt")
    with pytest.raises(ValueError):
        settle.figures(CASES / "ota_settle_short.txt")


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        settle.main()
