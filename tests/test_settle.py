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


VDSAT = {"M1": 0.15, "M4": 0.12, "M10": 0.12, "M7": 0.1, "M13": 0.1, "M8": 0.09, "M14": 0.09}
LEVELS = {"tail": 1.3, "topp": 1.6, "topn": 1.6, "foldp": 0.3, "foldn": 0.3, "sp": 0.07, "sn": 0.07}
EXTRACTED = {node: f"x_{node}" for node in settle.NODES}


def test_margin_subtracts_saturation_voltage():
    columns = {"vdd": np.array([1.8, 1.8])}
    for node, value in LEVELS.items():
        columns[f"x_{node}"] = np.array([value, value])
    result = settle.margins(columns, EXTRACTED, VDSAT)
    assert result["M1"][0] == pytest.approx(0.35)
    assert result["M4"][0] == pytest.approx(0.08)
    assert result["M7"][0] == pytest.approx(0.13)
    assert result["M8"][0] == pytest.approx(0.21)


def test_margin_needs_every_saturation_voltage():
    columns = {"vdd": np.array([1.8, 1.8]), **{f"x_{node}": np.array([v, v]) for node, v in LEVELS.items()}}
    with pytest.raises(ValueError, match="M14"):
        settle.margins(columns, EXTRACTED, {k: v for k, v in VDSAT.items() if k != "M14"})


@pytest.mark.parametrize("style", ["_", "."])
def test_nodes_by_either_name(style):
    names = ["time", *(f"xdut.xlp.xota{style}{node}" for node in settle.NODES)]
    found = settle.node_names(names, "xdut.xlp.xota")
    assert found["tail"] == f"xdut.xlp.xota{style}tail"
    assert found["sn"] == f"xdut.xlp.xota{style}sn"


@pytest.mark.parametrize("names", [
    ["time", *(f"xdut.xlp.xota_{node}" for node in settle.NODES if node != "foldn")],
    ["time", *(f"xdut.xlp.xota_{node}" for node in settle.NODES), "xdut.xlp.xota.foldn"],
    ["time", *(f"xdut.xbp.xota_{node}" for node in settle.NODES)],
], ids=["one_missing", "both", "other_ota"])
def test_nodes_missing_or_twice_fail(names):
    with pytest.raises(ValueError):
        settle.node_names(names, "xdut.xlp.xota")


def test_common_mode_at_phase_ends_in_both_orders():
    time = np.arange(0, 4 * PERIOD, 0.05e-9)
    p1, p2 = clocks(time)
    ends = {name: np.array([end for _, end in settle.phase_windows(time, clock, VDD)])
            for name, clock in (("p1", p1), ("p2", p2))}
    for low, high in ((0.815, 0.858), (0.858, 0.815)):
        common = low + (high - low) * p2 / VDD
        differential = 0.3 * np.sin(2 * np.pi * time / (4 * PERIOD))
        outp, outn = common + differential / 2, common - differential / 2
        assert settle.common_mode(time, outp, outn, ends["p1"]) == pytest.approx(low, abs=1e-6)
        assert settle.common_mode(time, outp, outn, ends["p2"]) == pytest.approx(high, abs=1e-6)


def test_common_mode_needs_phase_ends():
    with pytest.raises(ValueError):
        settle.common_mode(np.array([0.0, 1.0]), np.array([0.9, 0.9]), np.array([0.9, 0.9]), np.array([]))


def test_only_phases_inside_the_capture():
    windows = [(0.0, 1.0), (2.0, 3.0), (4.0, 5.0), (6.0, 7.0)]
    assert settle.inside(windows, 1.5, 6.5) == [(2.0, 3.0), (4.0, 5.0)]
    with pytest.raises(ValueError):
        settle.inside(windows, 1.5, 4.5)


def write_record(path, tau_bp, tau_lp, dip_ota, cm_p1, cm_p2, periods=6, step=0.1e-9):
    """A tone run's record: both OTAs settle a step in every phase, int_bp's common mode sits at cm_p1 while
    p2 is low and at cm_p2 while it is high, and one OTA's sn rises by 0.1 V around the fourth p2 end."""
    time = np.arange(0, periods * PERIOD, step)
    p1, p2 = clocks(time)
    windows = sorted(settle.phase_windows(time, p1, VDD) + settle.phase_windows(time, p2, VDD))
    steps = [0.3, -0.5, 0.4, -0.2, 0.1, 0.35, -0.25, 0.45, -0.3, 0.2, 0.15, -0.4][:len(windows)]
    bp = settling_output(time, windows, steps, tau_bp)
    lp = settling_output(time, windows, steps, tau_lp)
    common = cm_p1 + (cm_p2 - cm_p1) * p2 / VDD
    dip_at = settle.phase_windows(time, p2, VDD)[3][1]
    columns = {"time": time, "xdut.p1": p1, "xdut.p2": p2, "vdd": np.full(time.size, VDD),
               "bpp": common + bp / 2, "bpn": common - bp / 2, "xdut.lpp": 0.9 + lp / 2, "xdut.lpn": 0.9 - lp / 2}
    for ota, prefix in (("int_bp", "xdut.xbp.xota_"), ("int_lp", "xdut.xlp.xota.")):
        for node, value in LEVELS.items():
            wave = np.full(time.size, value)
            if ota == dip_ota and node == "sn":
                wave += np.where(np.abs(time - dip_at) < 2e-9, 0.1, 0.0)
            columns[prefix + node] = wave
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]),
               header=" ".join(f"v({name})" if name != "time" else name for name in names), comments="")
    width = windows[0][1] - windows[0][0]
    return dip_at, width


def exponential_pct(width, tau):
    return 100 * (np.exp(-(width - 5e-9) / tau) - np.exp(-width / tau)) / (1 - np.exp(-width / tau))


@pytest.mark.parametrize("tau_bp, tau_lp, dip_ota", [(6e-9, 4e-9, "int_lp"), (4e-9, 6e-9, "int_bp")])
def test_figures_of_a_known_record(tmp_path, tau_bp, tau_lp, dip_ota):
    path = tmp_path / "tone.txt"
    dip_at, width = write_record(path, tau_bp, tau_lp, dip_ota, 0.84, 0.87)
    result, where = settle.figures(path, VDSAT, 0.0, 6 * PERIOD)

    assert result["settle_bp_pct"] == pytest.approx(exponential_pct(width, tau_bp), rel=0.02)
    assert result["settle_lp_pct"] == pytest.approx(exponential_pct(width, tau_lp), rel=0.02)
    assert result["settle_pct"] == pytest.approx(exponential_pct(width, 6e-9), rel=0.02)

    # M13's 130 mV less the 0.1 V rise of sn, against M4's 80 mV in the other OTA
    other = "int_bp" if dip_ota == "int_lp" else "int_lp"
    assert result[f"headroom_{dip_ota[4:]}_mv"] == pytest.approx(30.0, abs=0.01)
    assert result[f"headroom_{other[4:]}_mv"] == pytest.approx(80.0, abs=0.01)
    assert result["headroom_mv"] == pytest.approx(30.0, abs=0.01)
    assert where == f"{dip_ota} M13 at {dip_at * 1e6:.4f} us"

    assert result["cm_p1_v"] == pytest.approx(0.84, abs=1e-6)
    assert result["cm_p2_v"] == pytest.approx(0.87, abs=1e-6)
    assert result["cm_step_mv"] == pytest.approx(30.0, abs=1e-3)


def test_common_mode_step_is_a_size(tmp_path):
    path = tmp_path / "tone.txt"
    write_record(path, 6e-9, 4e-9, "int_lp", 0.87, 0.84)
    result, _ = settle.figures(path, VDSAT, 0.0, 6 * PERIOD)
    assert result["cm_p1_v"] == pytest.approx(0.87, abs=1e-6)
    assert result["cm_step_mv"] == pytest.approx(30.0, abs=1e-3)


def test_capture_outside_the_record_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_record(path, 6e-9, 4e-9, "int_lp", 0.84, 0.87)
    with pytest.raises(ValueError):
        settle.figures(path, VDSAT, 10 * PERIOD, 16 * PERIOD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        settle.figures(tmp_path / "tone.txt", VDSAT, 0.0, 1.0)


@pytest.mark.parametrize("case, reason", [
    ("wrdata_garbled.txt", "no header"),
    ("ota_settle_short.txt", "complete clock phases"),
    ("tone_no_lp_nodes.txt", "neither of xdut.xlp.xota_tail and xdut.xlp.xota.tail"),
    ("tone_garbled.txt", "line 5 is not numeric"),
])
def test_garbled_record_fails(case, reason):
    with pytest.raises(ValueError, match=reason):
        settle.figures(CASES / case, VDSAT, 0.0, 1.0)
