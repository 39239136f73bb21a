import subprocess
import sys
from pathlib import Path

import pytest

from isebiq import fingers

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def merged(name):
    return fingers.merge((CASES / name).read_text(), name)


def devices(text):
    """{name: (nodes, model, {key: value})} of the transistor lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and "fet" in line:
            found[words[0]] = (words[1:5], words[5], {key: float(value) for key, value in
                                                      (word.split("=") for word in words[6:])})
    return found


def test_two_and_three_fingers_merge_into_the_known_netlist():
    text, before, after = merged("fingers_merge.spice")
    assert (before, after) == (5, 2)
    assert text == (CASES / "fingers_merge_expected.spice").read_text()


def test_a_finger_turned_round_adds_its_source_side_to_the_drain():
    found = devices(merged("fingers_merge.spice")[0])
    nodes, model, values = found["X2"]
    assert nodes == ["xota_topn", "vbp", "vdd", "vdd"] and model == "sky130_fd_pr__pfet_01v8"
    assert values == pytest.approx({"ad": 11.048, "pd": 76.27, "as": 7.532, "ps": 53.18,
                                    "w": 62.4, "l": 0.5, "nf": 3})
    assert found["X1"][2] == pytest.approx({"ad": 1.235, "pd": 8.75, "as": 1.235, "ps": 8.75,
                                            "w": 5.2, "l": 0.15, "nf": 2})


def test_existing_fingers_add_up():
    text = ("* fingers\n.subckt cell a g s b\n"
            "X0 a g s b sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1 as=2 pd=3 ps=4\n"
            "X1 s g a b sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=5 as=6 pd=7 ps=8\n.ends cell\n")
    found = devices(fingers.merge(text)[0])
    assert list(found) == ["X0"]
    assert found["X0"][2] == pytest.approx({"w": 6, "l": 0.5, "nf": 3, "ad": 7, "as": 7, "pd": 11, "ps": 11})


def test_devices_that_differ_stay_apart_and_dummies_stay_each():
    source = (CASES / "fingers_apart.spice").read_text()
    text, before, after = merged("fingers_apart.spice")
    assert (before, after) == (9, 9)
    assert text == source


def test_capacitors_and_resistors_are_untouched_and_in_order():
    text = merged("fingers_merge.spice")[0]
    others = [line for line in text.splitlines() if "fet" not in line]
    source = [line for line in (CASES / "fingers_merge.spice").read_text().splitlines() if "fet" not in line]
    assert others == source


def test_continued_lines_are_read_and_kept():
    source = (CASES / "int_bp_flat.spice").read_text()
    text, before, after = fingers.merge(source)
    assert text.splitlines()[:3] == source.splitlines()[:3]
    assert before > 0 and after <= before


def test_fingers_of_unequal_width_stay_apart():
    for first, second in (("1", "2"), ("2", "1")):
        text = (".subckt cell a g s b\n"
                f"X0 a g s b sky130_fd_pr__nfet_01v8 w={first} l=0.5\n"
                f"X1 a g s b sky130_fd_pr__nfet_01v8 w={second} l=0.5\n.ends cell\n")
        assert fingers.merge(text)[1:] == (2, 2)


@pytest.mark.parametrize("name, said", [
    ("fingers_garbled.spice", "without a name or a value"),
    ("fingers_bad_value.spice", "not a number"),
    ("fingers_no_length.spice", "has no l"),
    ("fingers_mult.spice", "m="),
    ("fingers_no_subckt.spice", "0 .subckt lines"),
    ("fingers_two_subckts.spice", "2 .subckt lines"),
])
def test_netlists_that_do_not_read_fail(name, said):
    with pytest.raises(ValueError, match=said.replace(".", r"\.")):
        merged(name)


@pytest.mark.parametrize("line", [
    "X9 a b c sky130_fd_pr__nfet_01v8 w=1 l=1",
    "X9 a g s b sky130_fd_pr__nfet_01v8 l=1",
    "X9 a g s b sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1.5",
    "Q9 a b c npn",
    ".param w=1",
    "<<<<<<< HEAD",
])
def test_a_line_that_does_not_read_fails(line):
    with pytest.raises(ValueError):
        fingers.merge(f"* cell\n.subckt cell a b\n{line}\n.ends cell\n")


def run(*args):
    return subprocess.run([sys.executable, "-m", "isebiq.fingers", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_the_counts_and_writes_the_netlist(tmp_path):
    out = tmp_path / "merged.spice"
    done = run(CASES / "fingers_merge.spice", out)
    assert done.returncode == 0, done.stderr
    assert "5 MOS devices, 2 after" in done.stdout and len(done.stdout.splitlines()) == 1
    assert out.read_text() == (CASES / "fingers_merge_expected.spice").read_text()


@pytest.mark.parametrize("name", ["fingers_missing.spice", "fingers_garbled.spice"])
def test_command_fails_on_a_missing_or_garbled_netlist(tmp_path, name):
    out = tmp_path / "merged.spice"
    done = run(CASES / name, out)
    assert done.returncode != 0
    assert done.stderr.startswith("fingers: ")
    assert not out.exists()
