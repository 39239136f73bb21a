"""Ring-downs of the real-number SystemVerilog model in Icarus, and their f0 and Q."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from isebiq import benchpost, ringdown

MODEL_DIR = Path(__file__).resolve().parent.parent / "model"
SOURCES = ("isebiq.sv", "isebiq_ldi.sv", "ring_burst.sv", "tb_ring.sv")
MODELS = {"isebiq": 0, "ldi": 1}
PARAMETERS = ("A", "cx_bp", "cx_lp", "c25_bp", "c13_bp", "cin", "cd", "cf1", "c25_lp", "c13_lp", "cf2",
              "vdd")
FS = 8e6
PERIOD = 1 / FS
STEPS = 131


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def _arguments(params, codes, model):
    if model not in MODELS:
        raise ValueError(f"model must be one of {sorted(MODELS)}, not {model!r}")
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ValueError(f"unknown model parameters {unknown}")
    fcode, qcode = codes
    if not all(isinstance(code, (int, np.integer)) and 0 <= code <= 15 for code in codes):
        raise ValueError(f"codes must be integers 0 to 15, not {codes!r}")

    values = {"ldi": MODELS[model], "fcode": int(fcode), "qcode": int(qcode)}
    for name, value in params.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite: {value!r}")
        values[name] = value
    return [f"-Ptb_ring.{name}={value!r}" for name, value in values.items()]


def parse_ring(path):
    """Times and differential B from tb_ring's output; every line must be a sample or the closing count."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    times, values, closing = [], [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if closing is not None:
            raise ValueError(f"{path}: line {number} after the closing count: {line!r}")
        try:
            if len(words) == 3 and words[0] == "b":
                times.append(float(words[1]))
                values.append(float(words[2]))
                continue
            if len(words) == 2 and words[0] == "end":
                closing = int(words[1])
                continue
        except ValueError:
            pass
        raise ValueError(f"{path}: line {number} is garbled: {line!r}")

    if closing is None:
        raise ValueError(f"{path}: no closing count, the run stopped early")
    if closing != len(values) or not values:
        raise ValueError(f"{path}: {len(values)} samples against a closing count of {closing}")
    times, values = np.array(times), np.array(values)
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError(f"{path}: NaN or infinite sample")
    if np.any(np.abs(np.diff(times) - PERIOD) > 1e-3 * PERIOD):
        raise ValueError(f"{path}: samples are not one clock period apart, so a line is missing")
    return times, values


def run_ring(folder, params=None, codes=(8, 8), model="isebiq"):
    """Compile and run model/tb_ring.sv in folder; return the times and differential B at clk's falling
    edges.

    params overrides the model's typical parameters (A, cx_bp, c25_bp and so on, in V/V and F; the LDI
    model ignores c13_bp and c13_lp), codes is (fcode, qcode) and model is "isebiq" or "ldi". Raises on a
    missing tool, a compile or run error, or an output that does not parse.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    arguments = _arguments(dict(params or {}), tuple(codes), model)
    compiler, runner = _tool("iverilog"), _tool("vvp")

    program = folder / "tb_ring.vvp"
    program.unlink(missing_ok=True)
    sources = [str(MODEL_DIR / name) for name in SOURCES]
    done = subprocess.run([compiler, "-g2012", "-s", "tb_ring", "-o", str(program), *arguments, *sources],
                          capture_output=True, text=True, timeout=60)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed in {folder}: {(done.stdout + done.stderr).strip()}")

    done = subprocess.run([runner, "-n", str(program)], cwd=folder, capture_output=True, text=True,
                          timeout=60)
    output = folder / "ring.txt"
    output.write_text(done.stdout)
    (folder / "run.log").write_text(done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise RuntimeError(f"vvp failed in {folder}: {(done.stdout + done.stderr).strip()[-500:]}")

    times, values = parse_ring(output)
    if values.size != STEPS:
        raise ValueError(f"{output}: {values.size} samples, expected {STEPS}")
    return times, values


def ring_figures(times, values):
    """f0 (kHz), Q and the peak of the ring, from the same window and fit as the transistor bench."""
    _, ring = benchpost.window(np.asarray(times), np.asarray(values), benchpost.RING_START,
                               benchpost.RING_SAMPLES)
    f0, q = ringdown.fit(ring, FS)
    return {"f0_khz": float(f0) / 1e3, "q": float(q), "ring_vpk": float(np.max(np.abs(ring)))}
