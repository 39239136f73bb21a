"""Gain and phase of the whole biquad at one frequency, from a ramped tone, and the table of a sweep."""

import argparse
import datetime
import math
import os
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from isebiq import benchpost, noisebench, sampling

# ramp from 8 to 12 us, capture 20 us later: 64 samples, 8 us
CAPTURE_START = 32.0e-6
CAPTURE_SAMPLES = 64

MIN_AMPLITUDE = 1e-3
# The input is an exact sine after its ramp, so only interpolation is left in its fit. The output also
# carries what is left of the natural response and the circuit's own distortion.
INPUT_RESIDUAL = 1e-3
OUTPUT_RESIDUAL = 0.02

POST_FIGURES = ("fit_khz", "gain_db", "phase_deg", "vin_vpp", "vout_vpp")
RUN_FREQUENCY = re.compile(r"(?m)^\s*ftone_hz\s*=\s*(\S+)")
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by (\w+(?: project)?)")
# signoff says "the project" for a configuration's own extracted netlist, which is Magic's with merged fingers
EXTRACTORS = {"the project": "Magic with its parallel fingers merged"}
SUBCKT = re.compile(r"(?im)^\.subckt\s+(\S+)")


def fit_tone(times, values, frequency):
    """Least-squares A sin(2 pi f t + phase) + offset; returns (A, phase in rad, offset, rms residual)."""
    t = np.asarray(times, dtype=float)
    x = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 8:
        raise ValueError("a tone fit needs at least 8 samples with their times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ValueError("non-finite sample or time in the tone fit")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"bad tone frequency {frequency!r}")

    angle = 2 * np.pi * frequency * t
    matrix = np.column_stack([np.sin(angle), np.cos(angle), np.ones(t.size)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, x, rcond=None)
    if rank < 3:
        raise ValueError(f"the samples cannot tell a {frequency:g} Hz tone from a constant")
    sine, cosine, offset = solution
    residual = x - matrix @ solution
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset, float(np.sqrt(np.mean(residual**2)))


def transfer(times, stimulus, output, frequency):
    """Gain (dB), phase (deg, output against input) and both amplitudes (Vpp) at the given frequency."""
    a_in, phase_in, _, rest_in = fit_tone(times, stimulus, frequency)
    a_out, phase_out, _, rest_out = fit_tone(times, output, frequency)
    if a_in < MIN_AMPLITUDE:
        raise ValueError(f"no input tone ({a_in:.3g} V)")
    if rest_in > INPUT_RESIDUAL * a_in:
        raise ValueError(f"the input is no tone at {frequency:g} Hz "
                         f"(rms residual {rest_in / a_in:.2%} of its amplitude)")
    if a_out < MIN_AMPLITUDE:
        raise ValueError(f"no output tone ({a_out:.3g} V)")
    if rest_out > OUTPUT_RESIDUAL * a_out:
        raise ValueError(f"the output does not follow a tone at {frequency:g} Hz "
                         f"(rms residual {rest_out / a_out:.2%} of its amplitude)")

    phase = math.degrees(phase_out - phase_in)
    phase = phase - 360 * math.ceil((phase - 180) / 360)
    return {"gain_db": 20 * math.log10(a_out / a_in), "phase_deg": phase, "vin_vpp": 2 * a_in, "vout_vpp": 2 * a_out}


def run_frequency(log):
    """The tone frequency that the deck printed as ftone_hz."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    found = RUN_FREQUENCY.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} lines of ftone_hz, 1 expected")
    try:
        frequency = float(found[0])
    except ValueError:
        raise ValueError(f"{log}: ftone_hz is not a number: {found[0]!r}") from None
    if not (np.isfinite(frequency) and 0 < frequency < benchpost.FS / 2):
        raise ValueError(f"{log}: ftone_hz = {frequency!r} is not between 0 and half the sample rate")
    return frequency


def response(path, frequency):
    """Figures of one run: B and the source, both at clk's falling edges, fitted over the capture."""
    edges, output = benchpost.bp_samples(path)
    data = sampling.read_columns(path, ["time", "inps", "inns"])
    stimulus = sampling.sample_at(data["time"], data["inps"] - data["inns"], edges)
    times, output = benchpost.window(edges, output, CAPTURE_START, CAPTURE_SAMPLES)
    _, stimulus = benchpost.window(edges, stimulus, CAPTURE_START, CAPTURE_SAMPLES)
    return {"fit_khz": frequency / 1e3, **transfer(times, stimulus, output, frequency)}


def post(folder):
    figures = response(folder / "response.txt", run_frequency(folder / "run.log"))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


# sweep table

def netlists(path):
    """Which cells a run simulated from an extraction and which from their schematics, from its cells.spice."""
    text = Path(path).read_text(errors="replace")
    extracted = dict(EXTRACTED.findall(text))
    plain = [name for name in dict.fromkeys(SUBCKT.findall(text)) if name not in extracted]
    if not extracted and not plain:
        raise ValueError(f"{path} defines no cell")
    drawn = _series([f"{name} as extracted by {EXTRACTORS.get(tool, tool)}" for name, tool in extracted.items()])
    schematic = f"{_series(plain)} from {'its schematic' if len(plain) == 1 else 'their schematics'}" if plain else ""
    return ", with ".join(part for part in (drawn, schematic) if part)


def _series(words):
    return " and ".join(filter(None, [", ".join(words[:-1]), *words[-1:]]))


def read_point(row, folder, bench, log_name, names, check):
    """Fill row from the one run folder of a sweep point, or with the reason it has none.

    check(point, row) gives a fault for a run that read cleanly but ran at the wrong point, or "".
    """
    folder = Path(folder)
    points = sorted((folder / "spec" / bench).glob("*/"))
    if len(points) == 1:
        row["run"] = str(points[0])
        try:
            row["netlists"] = netlists(points[0] / "cells.spice")
            row.update(noisebench.parse_figures((points[0] / log_name).read_text(), names))
            row["fault"] = check(points[0], row)
            return row
        except (OSError, ValueError) as error:
            row["fault"] = str(error)
    else:
        row["fault"] = f"{len(points)} run folders under {folder}/spec/{bench}, 1 expected"

    # signoff's own line for the run says why it failed
    log = folder.with_name(folder.name + ".log")
    said = log.read_text(errors="replace") if log.is_file() else ""
    lines = [line for line in said.splitlines() if line.startswith(f"{bench} ")]
    if lines:
        row["fault"] = lines[0]
    return row


def read_run(khz, folder):
    """One row of the table: the run's figures, or the reason it has none."""
    def check(point, row):
        if abs(row["fit_khz"] - khz) > 1e-6 * khz:
            return f"ran at {row['fit_khz']:g} kHz, not {khz:g} kHz"
        return ""

    row = {"khz": khz, "run": str(folder), "fault": "", "netlists": ""}
    return read_point(row, folder, "response", "post.log", POST_FIGURES, check)


def paragraph(text):
    return textwrap.fill(text, width=115, break_long_words=False, break_on_hyphens=False)


def table_cell(text):
    return str(text).replace("|", r"\|")


def write_table(rows, command, markdown, picture):
    good = [row for row in rows if not row["fault"]]
    notes = sorted({row["netlists"] for row in rows if row["netlists"]})
    drive = sorted({f"{row['vin_vpp']:.3g}" for row in good})
    run_on = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}"
    lines = [
        "# Response",
        "",
        paragraph(f"The table gives the whole biquad's gain and phase at typical (tt, 1.8 V, 27 C), codes 8/8. Each "
                   f"frequency is one "
                   f"run of benches/response.sp: a tone of {' or '.join(drive) or 'unknown'} Vpp differential at the "
                   f"source, ramped in over 4 us from 8 us, and {CAPTURE_SAMPLES} samples of B at clk's falling edges "
                   f"from {CAPTURE_START * 1e6:g} us. A sine, a cosine and a constant are fitted to B and to the "
                   "source at the run's own frequency, and the gain and phase are those of B against the source at "
                   "the same instants. A positive phase means that B leads."),
        "",
        paragraph(f"Written by `make response` from `{command} --at ftone=F`, one run a frequency F, on {run_on}. "
                   f"Every run is listed, failures too. The runs simulated "
                   f"{'; '.join(notes) if notes else 'netlists that could not be read'}."),
        "",
        "| Frequency (kHz) | Gain (dB) | Phase (deg) | Output (Vpp) | Run |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        if row["fault"]:
            lines.append(f"| {row['khz']:g} | failed: {table_cell(row['fault'])} | | | {table_cell(row['run'])} |")
        else:
            lines.append(f"| {row['khz']:g} | {row['gain_db']:.3f} | {row['phase_deg']:.2f} | {row['vout_vpp']:.3f} | "
                         f"{table_cell(row['run'])} |")
    if good:
        peak = max(good, key=lambda row: row["gain_db"])
        lines += ["", f"The largest gain of the measured points is {peak['gain_db']:.3f} dB, at {peak['khz']:g} kHz.",
                  "", "![Gain against frequency](response.png)"]
    Path(markdown).write_text("\n".join(lines) + "\n")
    if good:
        draw(good, picture)
    else:
        Path(picture).unlink(missing_ok=True)
    return len(good) == len(rows)


def draw(rows, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    khz = [row["khz"] for row in rows]
    gain = [row["gain_db"] for row in rows]
    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=100)
    axes.plot(khz, gain, "o-", color="#c00000", markersize=3, linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain, B over input (dB)")
    axes.set_title("Whole biquad at tt, codes 8/8", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def _run_argument(text):
    khz, separator, folder = text.partition("=")
    try:
        value = float(khz)
    except ValueError:
        value = math.nan
    if not separator or not folder or not (np.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"a run is KHZ=FOLDER, not {text!r}")
    return value, folder


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m isebiq.response")
    actions = parser.add_subparsers(dest="action", required=True)
    after = actions.add_parser("post", help="figures of the run in $SIGNOFF_DIR (signoff's post)")
    after.add_argument("folder", nargs="?", default=None)
    sweep = actions.add_parser("table", help="the sweep's table and plot from signoff's run folders")
    sweep.add_argument("--command", required=True, help="the signoff command of each run, less its --at")
    sweep.add_argument("markdown")
    sweep.add_argument("picture")
    sweep.add_argument("runs", nargs="+", type=_run_argument, metavar="KHZ=FOLDER")
    args = parser.parse_args(argv)

    if args.action == "post":
        return post(Path(args.folder or os.environ.get("SIGNOFF_DIR", ".")))
    rows = [read_run(khz, folder) for khz, folder in args.runs]
    complete = write_table(rows, args.command, args.markdown, args.picture)
    for row in rows:
        if row["fault"]:
            print(f"response at {row['khz']:g} kHz: {row['fault']}", file=sys.stderr)
    return 0 if complete else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError) as error:
        print(f"response: {error}", file=sys.stderr)
        sys.exit(1)
