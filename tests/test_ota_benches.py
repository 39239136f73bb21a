"""The OTA decks: loop-gain read-out on known loops, and the noise sum against the schematic."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOOPS = ("bp_e", "bp_o", "lp_e", "lp_o")


def control_section(deck):
    text = (ROOT / "benches" / deck).read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert match, f"no control section in {deck}"
    return match.group(0)


def run_ac(tmp_path, overrides):
    lines = (CASES / "ota_ac_loops.sp").read_text().rstrip().splitlines()
    lines += [f".param {name}={value}" for name, value in overrides.items()]
    lines += [control_section("ota_ac.sp"), ".end"]
    deck = tmp_path / "loops.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures


def margin(gain, first, second):
    """Phase margin of gain / ((1 + s/first) (1 + s/second)), in degrees."""
    f = np.logspace(3, 10, 200001)
    magnitude = gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    crossing = f[np.argmax(magnitude < 1)]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


DEFAULTS = dict(p2_bp_e=300e6, p2_bp_o=200e6, p2_lp_e=250e6, p2_lp_o=120e6,
                q2_bp_e=150e6, q2_bp_o=90e6, q2_lp_e=200e6, q2_lp_o=120e6)


@pytest.mark.parametrize("worst_pm, worst_cm", [("lp_o", "bp_o"), ("bp_e", "lp_e")])
def test_margins_are_the_least_of_four_loops(tmp_path, worst_pm, worst_cm):
    poles = dict(DEFAULTS)
    # move the worst loop to another place in both checks
    poles[f"p2_{worst_pm}"] = 80e6
    poles[f"q2_{worst_cm}"] = 50e6
    code, figures = run_ac(tmp_path, poles)
    assert code == 0

    expected_pm = min(margin(1000, 50e3, poles[f"p2_{k}"]) for k in LOOPS)
    expected_cm = min(margin(300, 100e3, poles[f"q2_{k}"]) for k in LOOPS)
    assert figures["pm_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert figures["cm_pm_deg"] == pytest.approx(expected_cm, abs=0.5)
    assert figures[f"pm_{worst_pm}"] == pytest.approx(figures["pm_deg"])


def test_gain_and_product(tmp_path):
    code, figures = run_ac(tmp_path, {})
    assert code == 0
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert figures["gbw_mhz"] == pytest.approx(50, rel=0.01)
    assert figures["tail_v"] == pytest.approx(0.4, abs=1e-6)


def test_loop_without_crossing_fails(tmp_path):
    code, figures = run_ac(tmp_path, {"a0": 0.5})
    assert code != 0
    assert "pm_deg" not in figures


def devices(schematic):
    """Instance names of the MOS and resistors in an xschem schematic."""
    text = (ROOT / "xschem" / schematic).read_text()
    names = re.findall(r"^C \{sky130_fd_pr/(?:[pn]fet_01v8|res_high_po)\.sym\} [^{]*\{name=(\w+)", text, re.M)
    assert names, f"no devices in {schematic}"
    return {name.lower() for name in names}


def summed(deck, variable):
    """Devices whose noise the deck adds into one variable."""
    text = control_section(deck)
    found = set()
    for block in re.finditer(r"^foreach d ([\w ]+)\n\s+let (\w+) = ", text, re.M):
        if block.group(2) == variable:
            found |= set(block.group(1).split())
    return found


@pytest.mark.parametrize("variable", ["vn2_bp_e", "vn2_lp_e", "vn2x_bp_o", "vn2x_lp_o"])
def test_noise_sums_every_ota_device(variable):
    assert summed("ota_noise.sp", variable) == {f"x{name}" for name in devices("ota_fc.sch")}


def test_noise_deck_takes_capacitors_from_parameters():
    text = (ROOT / "benches" / "ota_loops.spice").read_text()
    for line in text.splitlines():
        if "cap_mim_m3_1" in line:
            assert re.search(r"l=\{[^}]*(c25|c13|cin|cd|cf1|cf2)_", line), line
