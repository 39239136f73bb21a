import subprocess
from pathlib import Path

import numpy as np
import pytest

from isebiq import model

CASES = Path(__file__).parent / "cases"

# capacitors given here, so that the known answer does not lean on the model's own defaults
CAPACITORS = {"c25_bp": 10e-12, "c13_bp": 4e-12, "cin": 0.8e-12, "cd": 0.75e-12, "cf1": 3.8e-12,
              "c25_lp": 10e-12, "c13_lp": 4e-12, "cf2": 3.8e-12, "cx_bp": 0.8e-12, "cx_lp": 0.8e-12}


def pole_equation(caps, fcode, qcode):
    d = caps["cd"] * (0.84 + 0.02 * qcode) / caps["c25_bp"]
    loop = caps["cf1"] / caps["c25_bp"] * caps["cf2"] / (caps["c25_lp"] * (0.84 + 0.02 * fcode))
    z = np.roots([1.0, -(2 - d - loop), 1 - d])
    s = model.FS * np.log(z[z.imag > 0][0])
    return abs(s) / (2 * np.pi) / 1e3, abs(s) / (-2 * s.real)


def test_self_checking_bench_passes(tmp_path):
    sources = [str(model.MODEL_DIR / name) for name in ("isebiq.sv", "isebiq_ldi.sv", "ring_burst.sv", "tb_isebiq.sv")]
    program = tmp_path / "tb_isebiq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources], check=True)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.returncode == 0
    assert "FAIL" not in done.stdout
    assert done.stdout.count("PASS") >= 14
    assert "PASS all checks" in done.stdout


@pytest.mark.parametrize("top, bench", [("isebiq", None), ("isebiq_ldi", None), ("tb_ring", "tb_ring.sv"),
                                        ("tb_isebiq", "tb_isebiq.sv")])
def test_lint_clean(top, bench):
    names = ["isebiq.sv", "isebiq_ldi.sv"] + (["ring_burst.sv", bench] if bench else [])
    timing = ["--timing"] if bench else []
    done = subprocess.run(["verilator", "--lint-only", *timing, "--top-module", top,
                           *[str(model.MODEL_DIR / name) for name in names]],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "%Warning" not in done.stderr


@pytest.mark.parametrize("kind, codes", [("isebiq", (8, 8)), ("isebiq", (0, 15)), ("ldi", (15, 0))])
def test_ideal_gain_ring_down_gives_pole_equation(tmp_path, kind, codes):
    params = {"A": 1e9, **CAPACITORS}
    times, values = model.run_ring(tmp_path, params, codes=codes, model=kind)
    figures = model.ring_figures(times, values)
    f0_khz, q = pole_equation(CAPACITORS, *codes)
    print(f"{kind} codes {codes}: f0 {figures['f0_khz']:.3f} kHz (pole equation {f0_khz:.3f}), "
          f"Q {figures['q']:.4f} ({q:.4f}), peak {figures['ring_vpk']:.3f} V")
    assert figures["f0_khz"] == pytest.approx(f0_khz, rel=1e-3)
    assert figures["q"] == pytest.approx(q, rel=1e-3)
    assert figures["ring_vpk"] > 0.5
    assert times[0] == pytest.approx(62.75e-9)


def test_finite_gain_lowers_ldi_q_far_more(tmp_path):
    figures = {kind: model.ring_figures(*model.run_ring(tmp_path / kind, {"A": 100.0}, model=kind))
               for kind in ("isebiq", "ldi")}
    ideal = model.ring_figures(*model.run_ring(tmp_path / "ideal", {"A": 1e9}))
    isebiq_error = abs(figures["isebiq"]["q"] / ideal["q"] - 1)
    ldi_error = abs(figures["ldi"]["q"] / ideal["q"] - 1)
    assert ldi_error > 0.05
    assert isebiq_error < ldi_error / 5


def test_parse_reads_samples():
    times, values = model.parse_ring(CASES / "model_ring_head.txt")
    assert times.size == 4
    assert values[1] == pytest.approx(0.2402358813622)


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_missing_line.txt", "model_nan.txt",
                                  "model_no_end.txt", "model_short_count.txt", "model_absent.txt"])
def test_bad_output_fails(name):
    with pytest.raises(ValueError):
        model.parse_ring(CASES / name)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog"):
        model.run_ring(tmp_path / "run")


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", ("isebiq.sv", "ring_burst.sv", "tb_ring.sv", "no_such_file.sv"))
    with pytest.raises(RuntimeError, match="iverilog failed"):
        model.run_ring(tmp_path)


def test_run_error_fails(tmp_path):
    with pytest.raises(RuntimeError, match="vvp failed"):
        model.run_ring(tmp_path, {"A": -1.0})


@pytest.mark.parametrize("params, codes, kind", [
    ({"gain": 100.0}, (8, 8), "isebiq"),
    ({"A": float("nan")}, (8, 8), "isebiq"),
    ({}, (16, 8), "isebiq"),
    ({}, (8, 8), "biquad"),
])
def test_bad_request_fails(tmp_path, params, codes, kind):
    with pytest.raises(ValueError):
        model.run_ring(tmp_path, params, codes=codes, model=kind)
