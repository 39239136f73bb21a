"""The tone bench's command: the deck's parameters from --at, the OTA's operating point, both runs in order."""

import shutil
from pathlib import Path

import pytest

from isebiq import settle, tonebench

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BODY = ".param fcode=8 qcode=8\n.param tstim=8u vamp=0.238 tmax=0.5n\nbtp inps vcmin v = {vamp}*sin(1)\n"


def test_given_parameters_replace_the_defaults():
    body = tonebench.with_parameters(BODY, {"SIGNOFF_VAMP": "0.12", "SIGNOFF_TMAX": "0.25n", "SIGNOFF_VDD": "1.62"})
    assert ".param tstim=8u vamp=0.12 tmax=0.25n\n" in body
    assert ".param fcode=8 qcode=8\n" in body
    assert "{vamp}*sin(1)" in body


def test_no_parameters_given_keeps_the_deck():
    assert tonebench.with_parameters(BODY, {"SIGNOFF_CORNER": "tt"}) == BODY


def test_saturation_voltages_of_a_known_log():
    vdsat = tonebench.saturation_voltages((CASES / "ngspice_ota_op.log").read_text())
    assert set(vdsat) == set(settle.SOURCES)
    assert vdsat["M1"] == pytest.approx(0.15537583968)
    assert vdsat["M7"] == pytest.approx(0.088205439455)
    assert vdsat["M14"] == pytest.approx(0.15842214760)


@pytest.mark.parametrize("case, reason", [
    ("ngspice_ota_op_transient.log", "transient fallback"),
    ("ngspice_ota_op_missing.log", "vdsat_m13 missing"),
    ("ngspice_ota_op_garbled.log", "vdsat_m8 is not a number"),
    ("ngspice_ota_op_held.log", "32.5 uA"),
])
def test_bad_operating_point_fails(case, reason):
    with pytest.raises(ValueError, match=reason):
        tonebench.saturation_voltages((CASES / case).read_text())


def test_negative_saturation_voltage_reads_as_its_size():
    text = (CASES / "ngspice_ota_op.log").read_text().replace("vdsat_m4 = 1.5", "vdsat_m4 = -1.5")
    assert tonebench.saturation_voltages(text)["M4"] == pytest.approx(0.15467035684)


def test_zero_saturation_voltage_fails():
    text = (CASES / "ngspice_ota_op.log").read_text().replace("vdsat_m10 = 1.5467035684e-01", "vdsat_m10 = 0")
    with pytest.raises(ValueError, match="M10"):
        tonebench.saturation_voltages(text)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A signoff-like environment whose ngspice runs are recorded instead of simulated."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt int_bp a b\n.ends\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VAMP", "0.3")
    runs = []

    def run(folder, name, header, netlist, body, minutes=30):
        runs.append((name, body))
        if name == "ota_op":
            return (CASES / "ngspice_ota_op.log").read_text()
        raise RuntimeError(f"ngspice failed on {name}.sp: exit code 1")

    monkeypatch.setattr(tonebench.spicerun, "run", run)
    return runs


def test_operating_point_first_and_a_failed_run_fails(bench):
    with pytest.raises(RuntimeError):
        tonebench.main([])
    assert [name for name, _ in bench] == ["ota_op", "tone"]
    assert "xota vcmi vcmi outp outn cmfb" in bench[0][1]
    assert "vamp=0.3 " in bench[1][1] and "wrdata tone.txt" in bench[1][1]


def test_main_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        tonebench.main([])


SWING = "signoff sim benches/extra.toml tone"


def swing_run(root, corner, vamp, command=None, said=None, deck="tone_run.sp"):
    """signoff's --out folder for one corner and drive, with the command's output, and the log of its stdout."""
    folder = root / f"{corner}@{vamp:g}"
    point = folder / "spec" / "tone" / f"{corner}_vamp_{vamp:g}"
    point.mkdir(parents=True)
    shutil.copy(CASES / "spread_cells.spice", point / "cells.spice")
    shutil.copy(CASES / deck, point / "tone.sp")
    if command:
        shutil.copy(CASES / command, point / "command.log")
    if said:
        (root / f"{corner}@{vamp:g}.log").write_text(said)
    return f"{corner}:{vamp:g}={folder}"


def test_swing_table(tmp_path):
    runs = [swing_run(tmp_path, "tt", 0.238, "tone_command.log"), swing_run(tmp_path, "ss_hot", 0.238, "tone_command.log")]
    markdown, picture = tmp_path / "hd3_swing.md", tmp_path / "hd3_swing.png"
    assert tonebench.main(["table", "--command", SWING, str(markdown), str(picture), *runs]) == 0
    text = markdown.read_text()
    assert "| tt | 0.238 | 1.025 | -84.3 | 0.663 |" in text
    assert "| ss_hot | 0.238 | 1.025 | -84.3 | 0.663 |" in text
    assert "int_bp as extracted by Magic, with clkgen and ota_fc from their schematics." in " ".join(text.split())
    assert picture.stat().st_size > 0


def test_failed_swing_run_is_listed_and_fails(tmp_path):
    runs = [swing_run(tmp_path, "tt", 0.238, "tone_command.log"),
            swing_run(tmp_path, "tt", 0.46, said="tone tt vamp=0.46: the command of bench tone printed: Error\n")]
    markdown, picture = tmp_path / "hd3_swing.md", tmp_path / "hd3_swing.png"
    assert tonebench.main(["table", "--command", SWING, str(markdown), str(picture), *runs]) == 1
    text = markdown.read_text()
    assert "| tt | 0.46 | failed: tone tt vamp=0.46: the command of bench tone printed: Error" in text
    assert "| tt | 0.238 | 1.025 |" in text


def test_swing_run_at_another_drive_fails(tmp_path):
    runs = [swing_run(tmp_path, "tt", 0.3, "tone_command.log")]
    markdown, picture = tmp_path / "hd3_swing.md", tmp_path / "hd3_swing.png"
    assert tonebench.main(["table", "--command", SWING, str(markdown), str(picture), *runs]) == 1
    assert "ran at 0.238 V a side, not 0.3 V" in markdown.read_text()
    assert not picture.exists()


def test_garbled_swing_run_fails(tmp_path):
    runs = [swing_run(tmp_path, "tt", 0.238, "tone_command_garbled.log")]
    markdown, picture = tmp_path / "hd3_swing.md", tmp_path / "hd3_swing.png"
    assert tonebench.main(["table", "--command", SWING, str(markdown), str(picture), *runs]) == 1
    assert "gain_db is not a number" in markdown.read_text()


@pytest.mark.parametrize("run", ["tt:0.2", "tt=build/x", ":0.2=build/x", "tt:abc=build/x", "tt:-0.2=x"])
def test_bad_swing_argument_fails(tmp_path, run):
    with pytest.raises(SystemExit):
        tonebench.main(["table", "--command", SWING, str(tmp_path / "a.md"), str(tmp_path / "a.png"), run])


def test_bench_prints_every_figure_once(bench, monkeypatch, capsys):
    def run(folder, name, header, netlist, body, minutes=30):
        return (CASES / "ngspice_ota_op.log").read_text() if name == "ota_op" else ""

    seen = {}

    def clocked(path, vdsat, first, last):
        seen.update(vdsat=vdsat, first=first, last=last)
        return {name: 1.0 for name in tonebench.PRINTED if name not in ("hd3_dbc", "vout_vpp", "gain_db")}, "int_bp M8 at 27.3 us"

    monkeypatch.setattr(tonebench.spicerun, "run", run)
    monkeypatch.setattr(tonebench.benchpost, "tone_figures", lambda path: {"hd3_dbc": -80.0, "vout_vpp": 1.02, "gain_db": 0.65})
    monkeypatch.setattr(tonebench.settle, "figures", clocked)
    assert tonebench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[:-1]] == list(tonebench.PRINTED)
    assert lines[0] == "hd3_dbc = -80" and lines[-1] == "least headroom: int_bp M8 at 27.3 us"
    assert seen["vdsat"]["M8"] == pytest.approx(0.1584221476)
    assert seen["first"] == pytest.approx(18e-6) and seen["last"] == pytest.approx(26e-6)
