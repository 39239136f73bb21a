import math
import os
import sys
from pathlib import Path

import pytest

from isebiq import noise, noisebench

CASES = Path(__file__).parent / "cases"
VN2 = {"vn2_bp_e": 3.1e-9, "vn2_bp_o": 2.5e-9, "vn2_lp_e": 2.9e-9, "vn2_lp_o": 2.4e-9}


def test_parse_ngspice_output():
    figures = noisebench.parse_figures((CASES / "ngspice_ota_noise.log").read_text(), noisebench.OTA_FIGURES)
    assert figures == VN2


@pytest.mark.parametrize("text", [
    (CASES / "ngspice_ota_noise_failed.log").read_text(),
    "vn2_bp_e = 1e-9\nvn2_bp_o = 1e-9\nvn2_lp_e = 1e-9\n",
    "vn2_bp_e = 1e-9\nvn2_bp_o = 1e-9\nvn2_lp_e = nan\nvn2_lp_o = 1e-9\n",
])
def test_parse_bad_output_raises(text):
    with pytest.raises(ValueError):
        noisebench.parse_figures(text, noisebench.OTA_FIGURES)


def test_ktc_at_27c():
    figures = noisebench.estimate(dict.fromkeys(VN2, 0.0), 1.0, 27.0)
    assert figures["ktc_uv"] == pytest.approx(84.26, abs=0.2)
    assert figures["dr_db"] == pytest.approx(72.46, abs=0.05)


def test_ktc_follows_capacitance_and_temperature():
    nominal = noisebench.estimate(dict.fromkeys(VN2, 0.0), 1.0, 27.0)["ktc_uv"]
    assert noisebench.estimate(dict.fromkeys(VN2, 0.0), 0.89, 27.0)["ktc_uv"] == pytest.approx(nominal / math.sqrt(0.89))
    hot = noisebench.estimate(dict.fromkeys(VN2, 0.0), 1.0, 85.0)["ktc_uv"]
    assert hot == pytest.approx(nominal * math.sqrt(358.15 / 300.15))


@pytest.mark.parametrize("vn2, ratio", [(dict(VN2, vn2_lp_e=-1e-9), 1.0), (VN2, 0.0), (VN2, 1.5)])
def test_estimate_bad_input_raises(vn2, ratio):
    with pytest.raises(ValueError):
        noisebench.estimate(vn2, ratio, 27.0)


def test_ota_noise_enters_in_phase_e_only():
    figures = noisebench.estimate(VN2, 1.0, 27.0)
    at_bp, at_lp = noise.read_transfers()
    ota = (noise.inband_variance(3.1e-9, at_bp, 8e6, 450e3, 550e3)
           + noise.inband_variance(2.9e-9, at_lp, 8e6, 450e3, 550e3))
    assert figures["ota_uv"] == pytest.approx(math.sqrt(ota) * 1e6)
    assert figures["total_uv"] == pytest.approx(math.hypot(figures["ktc_uv"], figures["ota_uv"]))
    louder = noisebench.estimate(dict(VN2, vn2_bp_o=1e-6, vn2_lp_o=1e-6), 1.0, 27.0)
    assert louder["total_uv"] == figures["total_uv"]


def fake_ngspice(folder, status):
    # stands in for ngspice: prints a stored log chosen by the deck's name
    script = folder / "ngspice"
    script.write_text(
        f"#!{sys.executable}\n"
        "import sys\n"
        f"logs = {{'ota_noise.sp': {str(CASES / 'ngspice_ota_noise.log')!r},"
        f" 'cap_ratio.sp': {str(CASES / 'ngspice_cap_ratio.log')!r}}}\n"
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
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setattr(noisebench, "OTA_BENCH", CASES / "ota_noise_bench.sp")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    bench_environment(tmp_path, monkeypatch, 0)
    noisebench.main()
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["cap_ratio"]) == pytest.approx(0.890215)
    assert float(printed["dr_db"]) == pytest.approx(noisebench.estimate(VN2, 0.890215, 85.0)["dr_db"], abs=1e-4)
    assert lines[-1].startswith("note: estimate") and "=" not in lines[-1]


def test_main_fails_when_ngspice_fails(tmp_path, monkeypatch):
    bench_environment(tmp_path, monkeypatch, 1)
    with pytest.raises(RuntimeError):
        noisebench.main()


def test_main_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ValueError):
        noisebench.main()
