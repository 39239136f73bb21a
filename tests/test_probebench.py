from pathlib import Path

import numpy as np
import pytest

from isebiq import noise, noisebench, probebench

CASES = Path(__file__).parent / "cases"
FS = 8e6
PF = 1e-12


def flat_cell(*edits):
    """The cut-down extraction with (old, new) text replacements, each of which must apply."""
    text = (CASES / "probe_int_bp.spice").read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    return noisebench.subcircuits(text)["int_bp"]


def probe_cells(case, cell=None):
    text = probebench.probed_int_bp(cell or flat_cell(), case)
    cells = noisebench.subcircuits(text)
    assert list(cells) == ["int_bp_probe"]
    return cells["int_bp_probe"]


def gates(cell):
    found = {}
    for line in cell.lines:
        if line.startswith("x") and "pfet" in line:
            device = noisebench.parse_instance(line)
            found[device.name] = device.nodes[1]
    return found


# finding the input pair

def test_pair_found_one_net_a_side():
    devices = probebench.input_pair(flat_cell())
    cell = flat_cell()
    names = {side: [cell.lines[index].split()[0] for index in indices] for side, indices in devices.items()}
    assert names == {"p": ["x0", "x1"], "n": ["x2", "x3"]}


def test_pair_found_with_fingers_merged():
    merged = flat_cell(("X1 xota_tail xp xota_foldp xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 pd=24.8 as=3.675 "
                        "ps=24.8 w=24.5 l=0.18\n", ""),
                       ("X0 xota_foldp xp xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 pd=24.8 as=3.675 "
                        "ps=24.8 w=24.5", "X0 xota_foldp xp xota_tail xota_tail sky130_fd_pr__pfet_01v8 ad=3.675 "
                        "pd=24.8 as=3.675 ps=24.8 w=49 nf=2"))
    devices = probebench.input_pair(merged)
    assert len(devices["p"]) == 1 and len(devices["n"]) == 2


ANOTHER = "\nX5 xota_tail"


@pytest.mark.parametrize("edits", [
    [("X0 xota_foldp xp", "X0 xota_foldp vbp"), ("X1 xota_tail xp", "X1 xota_tail vbp")],
    [("X2 xota_foldn xn", "X2 xota_foldn vbp"), ("X3 xota_tail xn", "X3 xota_tail vbp")],
    [("X0 xota_foldp xp", "X0 xota_foldp xota_tail"), ("X1 xota_tail xp", "X1 xota_tail xota_tail"),
     ("X2 xota_foldn xn", "X2 xota_foldn xota_tail"), ("X3 xota_tail xn", "X3 xota_tail xota_tail")],
], ids=["no_xp_side", "no_xn_side", "gates_tied_off"])
def test_pair_missing_fails(edits):
    with pytest.raises(ValueError, match="no input pair"):
        probebench.input_pair(flat_cell(*edits))


@pytest.mark.parametrize("edits", [
    [(ANOTHER, "\nX20 xota_foldq xp xota_tail xota_tail sky130_fd_pr__pfet_01v8 w=24.5 l=0.18" + ANOTHER)],
    [(ANOTHER, "\nX20 xota2_foldp xp xota2_tail xota2_tail sky130_fd_pr__pfet_01v8 w=24.5 l=0.18" + ANOTHER)],
    [(ANOTHER, "\nX20 xota_foldp xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15" + ANOTHER)],
    [("X2 xota_foldn xn", "X2 xota_foldp xn"), ("X3 xota_tail xn xota_foldn", "X3 xota_tail xn xota_foldp")],
], ids=["second_fold_net", "second_tail", "nfet_on_x", "both_sides_one_fold"])
def test_pair_more_than_once_fails(edits):
    with pytest.raises(ValueError):
        probebench.input_pair(flat_cell(*edits))


def test_schematic_int_bp_refused():
    with pytest.raises(ValueError, match="no input pair"):
        probebench.probed_int_bp(probebench.own_cell("int_bp"), "o")


# the probe copies

@pytest.mark.parametrize("case, gate", [("o", "p2d"), ("e", "p1d")])
def test_error_at_the_pair_gates(case, gate):
    cell = flat_cell()
    probed = probe_cells(case)
    assert probed.ports == cell.ports
    assert gates(probed) == {"x0": "probe_xp", "x1": "probe_xp", "x2": "probe_xn", "x3": "probe_xn",
                             "x4": "xota_tail", "x5": "vbp"}
    # everything but the pair's gates as drawn, wiring included
    changed = [line for line in cell.lines if line not in probed.lines]
    assert [line.split()[0] for line in changed] == ["x0", "x1", "x2", "x3"]
    sources = [line for line in probed.lines if line.startswith("bprobe")]
    assert len(sources) == 2 and all(f"v({gate})" in line for line in sources)
    # v(xp) - v(xn) follows the error once the OTA balances its gates
    assert sources[0].startswith("bprobe_xp probe_xp xp v = -") and sources[1].startswith("bprobe_xn probe_xn xn v = {")
    assert len(probed.lines) == len(cell.lines) + 2


def test_charge_moved_from_x_onto_the_plate():
    cell = flat_cell()
    probed = probe_cells("x")
    assert probed.lines[:len(cell.lines)] == cell.lines
    added = [line.split()[:3] for line in probed.lines[len(cell.lines):] if line[0] in "bc"]
    # the plate takes the up drive's charge and X the down drive's on the p side, the other way on the n side
    assert added == [["bprobe_up", "probe_up", "vss"], ["bprobe_down", "probe_down", "vss"],
                     ["cprobe_pp", "probe_up", "c25xp"], ["cprobe_xp", "probe_down", "xp"],
                     ["cprobe_pn", "probe_down", "c25xn"], ["cprobe_xn", "probe_up", "xn"]]
    drives = [line.split(" v = ", 1)[1] for line in probed.lines if line.startswith("bprobe_")]
    assert drives[1] == "-" + drives[0]
    assert drives[0].startswith("{probe_charge/probe_coupling}*sin({2*pi*probe_freq}*time)*")
    assert all(line.endswith(" {probe_coupling}") for line in probed.lines if line.startswith("cprobe_"))


@pytest.mark.parametrize("p1, p1d, gate", [
    (1.8, 1.8, 0.0),  # phase e
    (0.0, 1.8, 1.0),  # p1 open, p1d not yet: the step
    (0.9, 1.8, 0.0),  # p1 falling, the X switch still on
    (0.0, 0.0, 1.0),  # phase o: held
    (1.8, 0.0, 1.0),  # p1 again, p1d not yet: still held
])
def test_window_gate(p1, p1d, gate):
    expression = probebench.WINDOW_GATE.replace("{0.1*vdd}", "0.18").replace("{0.02*vdd}", "0.036")
    expression = expression.replace("{0.9*vdd}", "1.62").replace("v(p1d)", str(p1d)).replace("v(p1)", str(p1))
    assert eval(expression, {"tanh": np.tanh}) == pytest.approx(gate, abs=1e-3)


def test_charge_case_needs_the_plates():
    cell = flat_cell(("X10 c25xn c25yn", "X10 c25xq c25yn"), ("X8 xn p1 c25xn", "X8 xn p1 c25xq"))
    with pytest.raises(ValueError, match="c25xn"):
        probebench.probed_int_bp(cell, "x")


def test_unknown_case_fails():
    with pytest.raises(ValueError):
        probebench.probed_int_bp(flat_cell(), "y")


DECK = (".subckt int_bp a b\nr1 a b 1k\n.ends int_bp\n.subckt int_lp a b\nr1 a b 1k\n.ends int_lp\n"
        "xdut inp inn bpp bpn clk vdd 0 isebiq\n")


def test_probe_deck_body():
    body = probebench.probe_body(DECK, {"int_bp": flat_cell()}, "e")
    assert "xdut inp inn bpp bpn clk vdd 0 isebiq_probe\n" in body
    assert ".subckt int_bp a b" not in body and ".subckt int_lp a b" in body
    assert ".subckt isebiq_probe" in body and "v(p1d)" in body and "v(p2d)" not in body
    assert body.startswith(".param probe_amp=0.01 probe_freq=510000 probe_charge=2e-13 probe_coupling=1e-13\n")
    assert "xbp inp inn bpp bpn lpp lpn" in body and " int_bp_probe\n" in body


def test_probe_deck_needs_the_extraction_and_xdut():
    with pytest.raises(ValueError, match="int_bp"):
        probebench.probe_body(DECK, {}, "o")
    with pytest.raises(ValueError, match="xdut"):
        probebench.probe_body(DECK.replace("xdut", "xother"), {"int_bp": flat_cell()}, "o")


# the worst case

@pytest.mark.parametrize("ratios, worst", [
    ([0.9, 1.2], 1.2), ([1.2, 0.9], 1.2), ([0.7, 1.2], 0.7), ([1.2, 0.7], 0.7), ([1.0, 0.5], 0.5), ([2.0, 1.0], 2.0),
    ([0.95, 1.02, 1.3], 1.3), ([1.3, 1.02, 0.95], 1.3), ([1.02, 0.6, 1.3], 0.6), ([1.3, 0.6, 1.02], 0.6),
])
def test_worst_ratio(ratios, worst):
    assert probebench.worst_ratio(ratios) == worst


@pytest.mark.parametrize("ratios", [[], [1.0, 0.0], [1.0, -1.0], [float("nan"), 1.0]])
def test_worst_ratio_bad_input(ratios):
    with pytest.raises(ValueError):
        probebench.worst_ratio(ratios)


# reading the runs

def write_probe_run(path, gain, amplitude=probebench.AMPLITUDE, frozen=False, stop=6.2e-6):
    """A wrdata file of B in p1 from the biquad driven by a 510 kHz error from 1 us, junk in p2."""
    period, step = 125e-9, 0.5e-9
    d, k1, k2 = noise.D, noise.K1, noise.K2
    transfer = (noise.read_transfers if frozen else noise.biquad_transfers)(d, k1, k2)[0](510e3 / FS)
    count = int(stop / period) + 2
    edges = (np.arange(count) + 0.5) * period + 3e-9
    error = amplitude * gain / transfer * np.sin(2 * np.pi * 510e3 * edges) * (edges > 1e-6)
    state, lp, b = 0.0, 0.0, np.zeros(count)
    for n in range(1, count):
        state += -d * b[n - 1] + k1 * lp + (0 if frozen else error[n])
        b[n] = state + (error[n] if frozen else 0)
        lp -= k2 * b[n]
    time = np.arange(0, stop, step)
    index, phase = np.divmod(time, period)
    clock = np.interp(phase, [0, 0.5e-9, period / 2, period / 2 + 0.5e-9, period], [0, 1.8, 1.8, 0, 0])
    value = np.where((phase >= 3e-9) & (phase < period / 2 + 3e-9), b[index.astype(int)], 0.3)
    np.savetxt(path, np.column_stack([time, clock, time, 0.9 + value / 2, time, 0.9 - value / 2]))


@pytest.mark.parametrize("frozen", [False, True])
def test_measured_gain_known_answer(tmp_path, frozen):
    path = tmp_path / "probe.txt"
    write_probe_run(path, 7.0, frozen=frozen)
    assert probebench.measured_gain(path) == pytest.approx(7.0, rel=0.01)


def test_measured_gain_short_run_fails(tmp_path):
    path = tmp_path / "probe.txt"
    write_probe_run(path, 7.0, stop=5e-6)
    with pytest.raises(ValueError):
        probebench.measured_gain(path)


@pytest.mark.parametrize("c25, gain", [(10.4 * PF, 0.031), (20.8 * PF, 0.062)])
def test_charge_gain_known_answer(tmp_path, c25, gain):
    # B from a charge of CHARGE on 10.4 pF; the same B read against twice the C25 is twice the gain
    write_probe_run(tmp_path / "probe.txt", 0.031, amplitude=probebench.CHARGE / (10.4 * PF))
    assert probebench.measured_charge_gain(tmp_path / "probe.txt", c25) == pytest.approx(gain, rel=0.01)


# the transfer of the charge case

def test_charge_transfer_is_the_switch_share():
    # the first cut, whose phase-o error reaches B with gain 7.05 at 510 kHz: branches 4.257 pF on 8 pF
    caps = {"c25_bp": 8.0 * PF, "c13_bp": 3.0 * PF, "cin_bp": 0.593 * PF, "cd_bp": 0.604 * PF, "cf1_bp": 3.06 * PF,
            "c25_lp": 8.0 * PF, "c13_lp": 3.0 * PF, "cf2_lp": 3.06 * PF}
    transfers = noisebench.error_transfers(caps, 400.0)
    share = 4.257 / (3.0 * 401 + 4.257)
    assert transfers["x"](510e3 / FS) == pytest.approx(share * 7.05 * 8.0 / 4.257, rel=2e-3)


def test_integrated_transfer_of_a_kept_charge():
    # the first cut's phase-o error, 7.05 at 510 kHz, is the branches' 4.257 pF on 8 pF times this transfer
    caps = {"c25_bp": 8.0 * PF, "cd_bp": 0.604 * PF, "cf1_bp": 3.06 * PF, "c25_lp": 8.0 * PF, "cf2_lp": 3.06 * PF}
    assert probebench.integrated(caps)(510e3 / FS) == pytest.approx(7.05 * 8.0 / 4.257, rel=2e-3)
