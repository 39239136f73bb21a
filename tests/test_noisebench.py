import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from isebiq import noise, noisebench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FS = 8e6
VN2 = {"vn2_bp_e": 8.334244e-09, "vn2_lp_e": 9.409418e-09, "vn2x_bp_o": 6.05865e-09, "vn2x_lp_o": 8.45245e-09}
GAINS = {"gain_bp_o": 589.3072, "gain_lp_o": 589.3021}
PF = 1e-12

# the first cut's 8 pF design, and the 1.30 scale in units of 207.6 fF
FIRST_CUT = {"c25_bp": 8.0 * PF, "c13_bp": 3.0 * PF, "cin_bp": 0.593 * PF, "cd_bp": 0.604 * PF,
             "cf1_bp": 3.06 * PF, "c25_lp": 8.0 * PF, "c13_lp": 3.0 * PF, "cf2_lp": 3.06 * PF}
UNIT, SMALL = 207.6e-15, 15.7e-15
SCALED = {"c25_bp": 50 * UNIT, "c13_bp": 19 * UNIT, "cin_bp": 4 * UNIT, "cd_bp": 3 * UNIT + 10 * SMALL,
          "cf1_bp": 19 * UNIT, "c25_lp": 50 * UNIT, "c13_lp": 19 * UNIT, "cf2_lp": 19 * UNIT}


def cells_text():
    return (CASES / "noise_cells.spice").read_text()


def counts(groups):
    return {block: {group: len(sides["p"]) for group, sides in found.items()} for block, found in groups.items()}


# reading the netlist

def test_reads_the_project_integrators():
    found = counts(noisebench.unit_groups(cells_text()))
    assert found["int_bp"] == {"c25_bp": 50, "c13_bp": 19, "cin_bp": 4, "cd_bp": 13, "selected": 8,
                               "unselected": 7, "cf1_bp": 19}
    assert found["int_lp"] == {"c25_lp": 50, "c13_lp": 19, "cf2_lp": 19, "selected": 8, "unselected": 7}


def test_reads_a_flat_extracted_int_bp():
    text = cells_text() + (CASES / "int_bp_flat.spice").read_text()
    groups = noisebench.unit_groups(text)
    assert counts(groups)["int_bp"] == {"c25_bp": 3, "c13_bp": 2, "cin_bp": 1, "cd_bp": 4, "selected": 2,
                                        "unselected": 1, "cf1_bp": 2, "cmfb": 2, "dummy": 1}
    assert sorted(groups["int_bp"]["cd_bp"]["n"]) == [("10", "10")] + [("2.62", "2.62")] * 3
    schematic = counts(noisebench.unit_groups(text, from_netlist=False))["int_bp"]
    assert schematic["c25_bp"] == 50


def test_capacitances_from_measured_units():
    groups = noisebench.unit_groups(cells_text())
    values, units = noisebench.capacitances(groups, {("10", "10"): 200e-15, ("2.62", "2.62"): 15e-15})
    assert values["c25_bp"] == pytest.approx(10e-12)
    assert values["cd_bp"] == pytest.approx(3 * 200e-15 + 10 * 15e-15)
    assert values["c25_lp"] == pytest.approx(50 * 200e-15)
    assert values["cf2_lp"] == pytest.approx(19 * 200e-15)
    assert units["cd_bp"] == 13


def flat_variant(old, new):
    text = (CASES / "int_bp_flat.spice").read_text()
    assert old in text
    return cells_text() + text.replace(old, new)


@pytest.mark.parametrize("text", [
    flat_variant("X3 c25xp c25yp", "X3 c25yp c25xp"),
    flat_variant("X13 brp cinap", "X13 brp cinbp"),
    flat_variant("X9 xp c13yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X9 xp c13yp sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=2"),
    flat_variant("X8 c25xn c25yn sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", ""),
    flat_variant("X16 brp cdap sky130_fd_pr__cap_mim_m3_1 l=2.62 w=2.62", "X16 brp cdap sky130_fd_pr__cap_mim_m3_1 l=10 w=10"),
    flat_variant("X13 brp cinap sky130_fd_pr__cap_mim_m3_1 l=10 w=10\nX14 brn cinan sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", ""),
    flat_variant("xqbankp_pl3", "xqbankp_pl2").replace("xqbankn_pl3", "xqbankn_pl2"),
    flat_variant("X31 xcmfb_rtp xcmfb_rbp sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X31 xcmfb_rtp xcmfb_rbp sky130_fd_pr__cap_mim_m3_1 l=10"),
    flat_variant("X30 cmfb bpn sky130_fd_pr__cap_mim_m3_1 l=10 w=10", "X30 cmfb bpn sky130_fd_pr__cap_mim_m3_1 l=10u w=10u"),
    flat_variant("X0 xota_foldn", "X0 xota_foldn xn xota_tail xota_tail mystery\nX99 xota_foldn"),
    cells_text().replace(".subckt capbank4_q", ".subckt capbank4_x"),
    cells_text().replace(".subckt tgate", ".subckt tgate_x"),
    cells_text().replace("XC3_7 pl3 common", "XC3_7 common pl3"),
    cells_text().replace("XM2 a enb b vdd", "XC9 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nXM2 a enb b vdd"),
    cells_text() + ".subckt int_bp a b\n",
], ids=["turned_round", "unknown_net", "multiplier", "sides_differ", "unit_size_differs", "group_empty",
        "bank_bit3_empty", "no_width", "width_with_unit", "unknown_cell", "bank_cell_missing", "cell_missing", "bank_unit_turned",
        "mim_in_other_cell", "no_ends"])
def test_unreadable_netlist_fails(text):
    with pytest.raises(ValueError):
        noisebench.unit_groups(text)


def test_continuation_and_comments():
    lines = noisebench.logical_lines("* title\nX1 a b\n+ model w=1 $ inline\n\nC1 a 0 1f ; note\n")
    assert lines == ["x1 a b model w=1", "c1 a 0 1f"]
    instance = noisebench.parse_instance("x1 a b model w=1 ad='int((nf+1)/2) * w/nf'")
    assert instance.nodes == ("a", "b") and instance.model == "model"
    assert instance.params["ad"] == "'int((nf+1)/2) * w/nf'"


# capacitance at the corner

def test_capacitance_deck_one_source_a_unit():
    body = noisebench.capacitance_body([("10", "10"), ("2.62", "2.62")])
    assert "xmim1 mim1 0 sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62" in body
    assert "print mim_cap_0" in body and "print mim_cap_1" in body


@pytest.mark.parametrize("value", [0.0, -2e-13, 2.06e-16, 2.06e-10])
def test_implausible_capacitance_fails(value):
    with pytest.raises(ValueError):
        noisebench.check_capacitance("10", "10", value)


def test_capacitance_output_parsed():
    names = ("mim_cap_0", "mim_cap_1")
    found = noisebench.parse_figures((CASES / "ngspice_mim_cap.log").read_text(), names)
    assert found == {"mim_cap_0": 2.06045e-13, "mim_cap_1": 1.53458e-14}
    with pytest.raises(ValueError):
        noisebench.parse_figures((CASES / "ngspice_cap_ratio.log").read_text(), names)


def test_plausible_capacitance_at_the_corners():
    for value in (2.06e-13 * 0.89, 2.06e-13 * 1.11):
        noisebench.check_capacitance("10", "10", value)
    noisebench.check_capacitance("2.62", "2.62", 1.535e-14)


# OTA deck

def test_capacitors_override_the_deck():
    body = noisebench.with_capacitors((CASES / "ota_noise_params.sp").read_text(), SCALED)
    tail = body.splitlines()[-9:]
    assert tail[0] == f".param c25_bp={SCALED['c25_bp']:.6e}"
    assert tail[-1] == f".param cin_next={SCALED['cin_bp']:.6e}"


def test_deck_without_parameters_fails():
    with pytest.raises(ValueError):
        noisebench.with_capacitors((CASES / "ota_noise_bench.sp").read_text(), SCALED)


def test_parse_ngspice_output():
    figures = noisebench.parse_figures((CASES / "ngspice_ota_noise_x.log").read_text(), noisebench.OTA_FIGURES)
    assert figures == VN2


@pytest.mark.parametrize("text", [
    (CASES / "ngspice_ota_noise_failed.log").read_text(),
    (CASES / "ngspice_ota_noise.log").read_text(),
    "vn2_bp_e = 1e-9\nvn2_lp_e = 1e-9\nvn2x_bp_o = 1e-9\n",
    "vn2_bp_e = 1e-9\nvn2_lp_e = nan\nvn2x_bp_o = 1e-9\nvn2x_lp_o = 1e-9\n",
    "vn2_bp_e = 1e-9\nvn2_lp_e = failed\nvn2x_bp_o = 1e-9\nvn2x_lp_o = 1e-9\n",
])
def test_parse_bad_output_raises(text):
    with pytest.raises(ValueError):
        noisebench.parse_figures(text, noisebench.OTA_FIGURES)


# the estimate against a Monte-Carlo run of the charge recursion

def inband(sequence):
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 / sequence.size
    f = np.fft.rfftfreq(sequence.size, 1 / FS)
    band = (f >= 450e3) & (f <= 550e3)
    return 2 * np.sum(spectrum[band]) / sequence.size


def monte_carlo(caps, vn2, term, temp_c=27.0, count=1 << 17):
    """B read at the end of each p1 with one noise term switched on; each side draws its own charges."""
    rng = np.random.default_rng(21)
    kt = 1.380649e-23 * (temp_c + 273.15)
    c25_bp, c25_lp = caps["c25_bp"], caps["c25_lp"]
    branches_bp = caps["cin_bp"] + caps["cd_bp"] + caps["cf1_bp"]
    branches_lp = caps["cf2_lp"]

    def charge(variance):
        return math.sqrt(variance) * (rng.standard_normal(count) - rng.standard_normal(count))

    def voltage(variance):
        return math.sqrt(variance) * rng.standard_normal(count)

    zero = np.zeros(count)
    into_bp, into_lp, on_bp, on_lp = zero, zero, zero, zero
    if term == "ktc":
        into_bp = charge(2 * kt * branches_bp) / c25_bp
        into_lp = charge(2 * kt * branches_lp) / c25_lp
        on_bp = charge(kt * caps["c13_bp"]) / c25_bp
        on_lp = charge(kt * caps["c13_lp"]) / c25_lp
    elif term == "ota_e":
        on_bp, on_lp = voltage(vn2["vn2_bp_e"]), voltage(vn2["vn2_lp_e"])
    elif term == "ota_o":
        into_bp = branches_bp / c25_bp * voltage(vn2["vn2x_bp_o"])
        into_lp = branches_lp / c25_lp * voltage(vn2["vn2x_lp_o"])
    elif term == "switch":
        # the state keeps the bounded share of the charge frozen as the switch opens
        stays = noisebench.SWITCH_SHARE
        into_bp = stays * charge(kt / (1 / c25_bp + 1 / caps["c13_bp"])) / c25_bp
        into_lp = stays * charge(kt / (1 / c25_lp + 1 / caps["c13_lp"])) / c25_lp

    d, k1, k2 = caps["cd_bp"] / c25_bp, caps["cf1_bp"] / c25_bp, caps["cf2_lp"] / c25_lp
    state_bp, state_lp, read_lp = 0.0, 0.0, 0.0
    read_bp = np.zeros(count)
    for n in range(1, count):
        state_bp += -d * read_bp[n - 1] + k1 * read_lp + into_bp[n]
        read_bp[n] = state_bp + on_bp[n]
        state_lp += -k2 * read_bp[n] + into_lp[n]
        read_lp = state_lp + on_lp[n]
    return inband(read_bp[1000:])


@pytest.mark.parametrize("term, figure", [("ktc", "ktc_uv"), ("ota_e", "ota_e_uv"), ("ota_o", "ota_o_uv"),
                                          ("switch", "switch_uv")])
def test_each_term_against_monte_carlo(term, figure):
    figures = noisebench.estimate(SCALED, VN2, 27.0)
    assert (figures[figure] * 1e-6) ** 2 == pytest.approx(monte_carlo(SCALED, VN2, term), rel=0.1)


def test_total_against_monte_carlo():
    expected = sum(monte_carlo(SCALED, VN2, term, count=1 << 16) for term in ("ktc", "ota_e", "ota_o", "switch"))
    figures = noisebench.estimate(SCALED, VN2, 27.0)
    assert (figures["total_uv"] * 1e-6) ** 2 == pytest.approx(expected, rel=0.1)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(1 / (2 * math.sqrt(2)) / math.sqrt(expected)), abs=0.25)


def test_phase_o_noise_counts():
    # the phase-o OTA noise alone gives tens of microvolts, not zero
    quiet = dict.fromkeys(VN2, 0.0)
    without = noisebench.estimate(SCALED, quiet, 27.0)
    with_o = noisebench.estimate(SCALED, dict(quiet, vn2x_bp_o=VN2["vn2x_bp_o"], vn2x_lp_o=VN2["vn2x_lp_o"]), 27.0)
    assert with_o["ota_o_uv"] > 50
    assert with_o["total_uv"] ** 2 == pytest.approx(without["total_uv"] ** 2 + with_o["ota_o_uv"] ** 2)
    assert with_o["ota_o_uv"] ** 2 == pytest.approx(with_o["ota_o_bp_uv"] ** 2 + with_o["ota_o_lp_uv"] ** 2)


def test_first_cut_ktc_and_transfers():
    # the first cut at 27 C: kT/C 84.3 uV; int_bp's phase-o error reaches B with gain 7.05 at 510 kHz
    figures = noisebench.estimate(FIRST_CUT, dict.fromkeys(VN2, 0.0), 27.0)
    assert figures["ktc_uv"] == pytest.approx(84.26, abs=0.2)
    transfers = noisebench.error_transfers(FIRST_CUT, GAINS["gain_bp_o"])
    assert transfers["o"](510e3 / FS) == pytest.approx(7.05, abs=0.01)
    assert transfers["e"](510e3 / FS) == pytest.approx(7.24, abs=0.01)


def test_switch_term_takes_the_bounded_share(monkeypatch):
    # a charge kept whole gave 46.7 uV at ff_hot; the state keeps at most SWITCH_SHARE of it
    figures = noisebench.estimate(SCALED, VN2, 85.0)
    assert 0.03 * 46.7 < figures["switch_uv"] < 0.07 * 46.7
    monkeypatch.setattr(noisebench, "SWITCH_SHARE", 2 * noisebench.SWITCH_SHARE)
    doubled = noisebench.estimate(SCALED, VN2, 85.0)
    assert doubled["switch_uv"] == pytest.approx(2 * figures["switch_uv"], rel=1e-9)


def test_coefficients_from_capacitors():
    d, k1, k2 = noisebench.coefficients(SCALED)
    assert d == pytest.approx((3 * UNIT + 10 * SMALL) / (50 * UNIT))
    assert k1 == pytest.approx(0.38) and k2 == pytest.approx(0.38)
    figures = noisebench.estimate(SCALED, VN2, 27.0)
    assert (figures["d"], figures["k1"], figures["k2"]) == pytest.approx((d, k1, k2))


def test_estimate_follows_temperature():
    cold = noisebench.estimate(SCALED, dict.fromkeys(VN2, 0.0), 27.0)
    hot = noisebench.estimate(SCALED, dict.fromkeys(VN2, 0.0), 85.0)
    for figure in ("ktc_uv", "switch_uv"):
        assert hot[figure] == pytest.approx(cold[figure] * math.sqrt(358.15 / 300.15))


@pytest.mark.parametrize("caps, vn2", [
    (SCALED, dict(VN2, vn2_lp_e=-1e-9)),
    (SCALED, dict(VN2, vn2x_bp_o=float("nan"))),
    (SCALED, {k: v for k, v in VN2.items() if k != "vn2x_lp_o"}),
    (dict(SCALED, cf2_lp=0.0), VN2),
    ({k: v for k, v in SCALED.items() if k != "c13_bp"}, VN2),
])
def test_estimate_bad_input_raises(caps, vn2):
    with pytest.raises(ValueError):
        noisebench.estimate(caps, vn2, 27.0)


@pytest.mark.parametrize("gains", [dict(GAINS, gain_lp_o=0.5), dict(GAINS, gain_bp_o=float("nan")), {"gain_bp_o": 589.0}])
def test_bad_gain_raises(gains):
    with pytest.raises(ValueError):
        noisebench.check_gains(gains)


# the bench as signoff runs it

def fake_ngspice(folder, status):
    # stands in for ngspice: prints a stored log chosen by the deck's name
    script = folder / "ngspice"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        f"logs = {{'ota_noise.sp': {str(CASES / 'ngspice_ota_noise_gain.log')!r},"
        f" 'mim_cap.sp': {str(CASES / 'ngspice_mim_cap.log')!r},"
        f" 'mim_unit.sp': {str(CASES / 'ngspice_mim_unit.log')!r}}}\n"
        "print(open(logs[sys.argv[-1]]).read())\n"
        f"sys.exit({status})\n")
    script.chmod(0o755)


def bench_environment(tmp_path, monkeypatch, status):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake_ngspice(tools, status)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "noise_cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setattr(noisebench, "OTA_BENCH", CASES / "ota_noise_params.sp")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch, 0)
    noisebench.main()
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    unit, small = 2.06045e-13, 1.53458e-14
    assert float(printed["c25_bp_pf"]) == pytest.approx(50 * unit * 1e12, rel=1e-5)
    assert float(printed["cd_bp_pf"]) == pytest.approx((3 * unit + 10 * small) * 1e12, rel=1e-5)
    caps = {name: float(printed[f"{name}_pf"]) * PF for name in noisebench.CAPACITORS}
    assert float(printed["dr_db"]) == pytest.approx(noisebench.estimate(caps, VN2, 85.0)["dr_db"], abs=1e-4)
    assert float(printed["gain_bp_o"]) == pytest.approx(589.3072)
    assert lines[-1].startswith("note: estimate") and "=" not in lines[-1]

    deck = (tmp_path / "run" / "ota_noise.sp").read_text()
    # the deck's MIMs take the corner themselves, so it gets tt values: the unit log reads 0.8736 of tt
    ratio = 1.8e-13 / (20.3e-15 * 10.15)
    assert f".param c13_lp={19 * unit / ratio:.6e}" in deck


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch, 1)
    with pytest.raises(RuntimeError):
        noisebench.main()


def test_main_fails_without_the_banks(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch, 0)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text().replace(".subckt capbank4_f", ".subckt capbank4_x"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(ValueError):
        noisebench.main()


def test_main_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        noisebench.main()


# OTA deck sizing

def test_corner_ratio_takes_the_deck_tt_sizing():
    body = ".param cap_per_um=20.3f\n"
    assert noisebench.corner_ratio(body, 0.873 * 20.3e-15 * 10.15) == pytest.approx(0.873)
    assert noisebench.corner_ratio(body, 1.136 * 20.3e-15 * 10.15) == pytest.approx(1.136)


def test_corner_ratio_refuses_a_deck_without_its_sizing():
    with pytest.raises(ValueError):
        noisebench.corner_ratio(".param c25_bp=10.38p\n", 206e-15)
    with pytest.raises(ValueError):
        noisebench.corner_ratio(".param cap_per_um=20.3f\n", 2 * 206e-15)
