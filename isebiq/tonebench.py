"""The tone bench: the OTA's saturation voltages at its operating point, then one clocked run of the biquad."""

import argparse
import datetime
import math
import os
import re
import sys
from pathlib import Path

from isebiq import benchpost, noisebench, response, settle, spicerun

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

# ngspice reports an operating point that failed as a transient one's; the headroom would then rest on it
TRANSIENT_OP = re.compile(r"transient op", re.I)

# common-mode current left in the sources that hold the OTA's outputs at vcmo
HOLD_UA = 1.0

PRINTED = ("hd3_dbc", "vout_vpp", "settle_pct", "settle_bp_pct", "settle_lp_pct", "headroom_mv", "headroom_bp_mv",
           "headroom_lp_mv", "cm_p1_v", "cm_p2_v", "cm_step_mv", "gain_db")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"{name} is not set")
    return value


def with_parameters(body, given):
    """The body with every .param that signoff was given (--at NAME=VALUE, as $SIGNOFF_NAME) set to that value.

    The header carries the same .param, but the deck's own default comes after it and would win.
    """
    def replace(match):
        name = match.group(1)
        value = given.get(f"SIGNOFF_{name.upper()}")
        return f"{name}={value}" if value else match.group(0)

    lines = []
    for line in body.splitlines():
        if line.strip().lower().startswith(".param "):
            line = re.sub(r"(\w+)=(\S+)", replace, line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def saturation_voltages(log):
    """|Vdsat| of each current source, from the operating point's printout."""
    if TRANSIENT_OP.search(log):
        raise ValueError("the OTA's operating point converged only by ngspice's transient fallback")
    names = ("hold_ua", *(f"vdsat_{device.lower()}" for device in settle.SOURCES))
    printed = noisebench.parse_figures(log, names)
    if abs(printed["hold_ua"]) > HOLD_UA:
        raise ValueError(f"the output common mode is held with {printed['hold_ua']:.3g} uA: the cmfb servo failed")
    vdsat = {device: abs(printed[f"vdsat_{device.lower()}"]) for device in settle.SOURCES}
    for device, value in vdsat.items():
        if not 0 < value < 1:
            raise ValueError(f"{device}: Vdsat {value:.3g} V is no saturation voltage")
    return vdsat


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    log = spicerun.run(folder, "ota_op", header, netlist, spicerun.bench_body(BENCHES / "ota_op.sp"))
    vdsat = saturation_voltages(log)

    body = with_parameters(spicerun.bench_body(BENCHES / "tone.sp"), os.environ)
    spicerun.run(folder, "tone", header, netlist, body)
    figures = benchpost.tone_figures(folder / "tone.txt")
    clocked, where = settle.figures(folder / "tone.txt", vdsat, *benchpost.capture_span())

    printed = {**figures, **clocked}
    for name in PRINTED:
        print(f"{name} = {printed[name]:.6g}")
    print(f"least headroom: {where}")
    return 0


# HD3 against output swing (make hd3-swing)

SWING_FIGURES = ("hd3_dbc", "vout_vpp", "gain_db")
DRIVE = re.compile(r"(?im)^\.param\b.*\bvamp=(\S+)")


def run_amplitude(deck):
    """The drive a side (V peak) that a run's deck set."""
    found = DRIVE.findall(Path(deck).read_text(errors="replace"))
    if len(found) != 1:
        raise ValueError(f"{deck}: {len(found)} .param lines with vamp, 1 expected")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{deck}: vamp is not a number: {found[0]!r}") from None


def read_run(corner, vamp, folder):
    """One row of the swing table: the run's figures, or the reason it has none."""
    def check(point, row):
        drive = run_amplitude(point / "tone.sp")
        if abs(drive - vamp) > 1e-9:
            return f"ran at {drive:g} V a side, not {vamp:g} V"
        return ""

    row = {"corner": corner, "vamp": vamp, "run": str(folder), "fault": "", "netlists": ""}
    return response.read_point(row, folder, "tone", "command.log", SWING_FIGURES, check)


def write_swing_table(rows, command, markdown, picture):
    good = [row for row in rows if not row["fault"]]
    notes = sorted({row["netlists"] for row in rows if row["netlists"]})
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    run_on = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}"
    lines = [
        "# HD3 against output swing",
        "",
        response.paragraph(
            f"The table gives the whole biquad's third harmonic at 500 kHz against its output swing at "
            f"{' and '.join(corners)}, codes 8/8. Each row is one run of the tone bench (benches/tone.sp) with "
            f"the drive set a side at the source and ramped in over 4 us once the common mode has settled, and "
            f"{benchpost.TONE_SAMPLES} samples of B at clk's falling edges from {benchpost.TONE_START * 1e6:g} us, "
            "read through a Hann window. The output swing is that of the fundamental, and the gain is B's fundamental over that of "
            "the input at the macro's pins. The hd3 row holds HD3 under -60 dBc (-66 dBc stretch) at "
            "1.00 to 1.05 Vpp."),
        "",
        response.paragraph(
            f"Written by `make hd3-swing` from `{command} --corner C --at vamp=V`, one run a corner C and drive V, "
            f"on {run_on}. Every run is listed, failures too. The runs simulated "
            f"{'; '.join(notes) if notes else 'netlists that could not be read'}."),
        "",
        "| Corner | Drive (V a side) | Output (Vpp) | HD3 (dBc) | Gain (dB) | Run |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row["fault"]:
            lines.append(f"| {row['corner']} | {row['vamp']:g} | failed: {response.table_cell(row['fault'])} | | | "
                         f"{response.table_cell(row['run'])} |")
        else:
            lines.append(f"| {row['corner']} | {row['vamp']:g} | {row['vout_vpp']:.3f} | {row['hd3_dbc']:.1f} | "
                         f"{row['gain_db']:.3f} | {response.table_cell(row['run'])} |")
    if good:
        lines += ["", "![HD3 against output swing](hd3_swing.png)"]
    Path(markdown).write_text("\n".join(lines) + "\n")
    if good:
        draw_swing(good, picture)
    else:
        Path(picture).unlink(missing_ok=True)
    return len(good) == len(rows)


def draw_swing(rows, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.8, 3.0), dpi=100)
    for corner, colour in zip(dict.fromkeys(row["corner"] for row in rows), ("#1f4e9c", "#c00000", "#2e7d32", "0.4")):
        chosen = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["vout_vpp"])
        axes.plot([row["vout_vpp"] for row in chosen], [row["hd3_dbc"] for row in chosen], "o-", color=colour,
                  markersize=3, linewidth=0.8, label=corner)
    axes.axhline(-60, color="0.3", linewidth=0.6, linestyle="--")
    axes.axvspan(1.0, 1.05, color="0.85", linewidth=0)
    axes.set_xlabel("output swing at B (Vpp, differential)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("Whole biquad, 500 kHz, codes 8/8", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def _run_argument(text):
    point, separator, folder = text.partition("=")
    corner, _, vamp = point.partition(":")
    try:
        value = float(vamp)
    except ValueError:
        value = math.nan
    if not separator or not folder or not corner or not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"a run is CORNER:VAMP=FOLDER, not {text!r}")
    return corner, value, folder


def main(argv):
    if not argv:
        return bench()
    parser = argparse.ArgumentParser(prog="python3 -m isebiq.tonebench")
    actions = parser.add_subparsers(dest="action", required=True)
    sweep = actions.add_parser("table", help="the swing sweep's table and plot from signoff's run folders")
    sweep.add_argument("--command", required=True, help="the signoff command of each run, less its --corner and --at")
    sweep.add_argument("markdown")
    sweep.add_argument("picture")
    sweep.add_argument("runs", nargs="+", type=_run_argument, metavar="CORNER:VAMP=FOLDER")
    args = parser.parse_args(argv)

    rows = [read_run(corner, vamp, folder) for corner, vamp, folder in args.runs]
    complete = write_swing_table(rows, args.command, args.markdown, args.picture)
    for row in rows:
        if row["fault"]:
            print(f"tone at {row['corner']}, {row['vamp']:g} V: {row['fault']}", file=sys.stderr)
    return 0 if complete else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, RuntimeError, KeyError, OSError) as error:
        print(f"tone: {error}", file=sys.stderr)
        sys.exit(1)
