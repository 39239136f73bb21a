"""Spread of f0 and Q before and after the tester's trim over mismatch samples, from signoff's run folders."""

import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from isebiq import noisebench, response

FIGURES = ("est_f0_khz", "est_q", "fcode", "qcode", "f0_khz", "q")
SEED = re.compile(r"(?m)^\.option seed=(\d+)\b")
MISMATCH = re.compile(r"(?mi)^\.param MC_MM_SWITCH=(\d+)\s*$")
# signoff's folder for one sample of the trim bench at tt
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")
LIMIT_ROWS = (("f0_trim", "f0_khz", "kHz"), ("q_trim", "q", ""))
STATISTICS = (("f0 before trim", "est_f0_khz", "kHz"), ("Q before trim", "est_q", ""),
              ("f0 after trim", "f0_khz", "kHz"), ("Q after trim", "q", ""))


def read_sample(folder, mismatch=True):
    """{'seed', 'run', 'fault', and the trim bench's figures}; fault says why a figure is missing.

    signoff writes a seed into every header, so a sample is told from a plain run by the kit's mismatch switch.
    """
    folder = Path(folder)
    sample = {"run": str(folder), "seed": None, "fault": ""}
    try:
        header = (folder / "header.spice").read_text()
        switch = MISMATCH.findall(header)
        if switch != ["1" if mismatch else "0"]:
            raise ValueError(f"{folder}/header.spice sets MC_MM_SWITCH to {switch or 'nothing'}, "
                             f"not {'1' if mismatch else '0'} once")
        if mismatch:
            found = SEED.findall(header)
            if len(found) != 1:
                raise ValueError(f"{folder}/header.spice sets the seed {len(found)} times, once expected")
            sample["seed"] = int(found[0])
        sample["netlists"] = response.netlists(folder / "cells.spice")
        log = (folder / "command.log").read_text(errors="replace")
        try:
            sample.update(noisebench.parse_figures(log, FIGURES))
        except ValueError as error:
            # the trim bench's own message, where it gave one
            said = [line for line in log.splitlines() if line.startswith("trim:")]
            raise ValueError(said[-1] if said else str(error)) from None
        for code in ("fcode", "qcode"):
            if sample[code] not in range(16):
                raise ValueError(f"{code} = {sample[code]:g} is not a code from 0 to 15")
    except (OSError, ValueError) as error:
        sample["fault"] = str(error)
    return sample


def read_samples(folder, seeds, said=""):
    """The samples of signoff's trim bench under folder/spec/trim, one for each seed; said is signoff's last word."""
    root = Path(folder) / "spec" / "trim"
    found = {}
    for path in sorted(root.iterdir()) if root.is_dir() else []:
        match = SAMPLE_FOLDER.match(path.name)
        if match:
            number = int(match.group(1))
            sample = read_sample(path)
            if sample["seed"] is None:
                sample["seed"] = number
            elif sample["seed"] != number:
                sample["fault"] = f"the header's seed {sample['seed']} is not the folder's {number}"
            found[number] = sample
    if extra := sorted(set(found) - set(seeds)):
        raise ValueError(f"{root} holds the samples {extra}, which are not among the seeds {sorted(seeds)}")
    absent = "no run folder" + f" (signoff: {said})" * bool(said)
    return [found.get(seed) or {"run": str(root / f"tt_sample_{seed}"), "seed": seed, "fault": absent}
            for seed in sorted(seeds)]


def statistics(values):
    """(mean, sigma, least, greatest); sigma is the sample's (n - 1)."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise ValueError(f"statistics need at least 2 values, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("non-finite value among the samples")
    return float(x.mean()), float(x.std(ddof=1)), float(x.min()), float(x.max())


def limits(path, names=tuple(row for row, _, _ in LIMIT_ROWS)):
    """{row: (min, max)} of the named rows in a limits file."""
    with open(path, "rb") as stream:
        rows = {row.get("name"): row for row in tomllib.load(stream).get("spec", [])}
    found = {}
    for name in names:
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise ValueError(f"{path}: no row {name} with a min and a max")
        found[name] = (float(rows[name]["min"]), float(rows[name]["max"]))
    return found


def outside(values, low, high):
    return sum(not low <= value <= high for value in values)


def write_table(samples, nominal, bounds, command, markdown):
    good = [sample for sample in samples if not sample["fault"]]
    netlists = "; ".join(sorted({sample["netlists"] for sample in good}))
    run_on = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}"
    lines = [
        "# Trim spread",
        "",
        response.paragraph("The tester's trim (the trim bench: a ring-down at codes 8/8 at 1.8 V and 27 C, both codes "
                            "chosen from it, and a confirming ring-down at the chosen codes) was run on each mismatch "
                            "sample at typical (tt). Before trim is the ring-down at codes 8/8, after trim the "
                            "confirming one."),
        "",
        response.paragraph(f"Written by `make trim-spread` from `{command}` on {run_on}. Every sample is listed, "
                            f"failures too. The runs simulated {netlists or 'netlists that could not be read'}."),
        "",
        "| Seed | f0 before (kHz) | Q before | fcode | qcode | f0 after (kHz) | Q after | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    rows = samples + ([nominal] if nominal else [])
    for sample in rows:
        seed = sample["seed"] if sample is not nominal else "none (no mismatch)"
        if sample["fault"]:
            lines.append(f"| {seed} | failed: {response.table_cell(sample['fault'])} | | | | | | "
                         f"{response.table_cell(sample['run'])} |")
        else:
            lines.append(f"| {seed} | {sample['est_f0_khz']:.3f} | {sample['est_q']:.4f} | {sample['fcode']:.0f} | "
                         f"{sample['qcode']:.0f} | {sample['f0_khz']:.3f} | {sample['q']:.4f} | "
                         f"{response.table_cell(sample['run'])} |")

    lines += ["", f"Over the {len(good)} samples that ran (of {len(samples)}):", "",
              "| Figure | Mean | Sigma | Least | Greatest | Unit |", "|---|---|---|---|---|---|"]
    if len(good) >= 2:
        for label, key, unit in STATISTICS:
            mean, sigma, least, greatest = statistics([sample[key] for sample in good])
            lines.append(f"| {label} | {mean:.4f} | {sigma:.3g} | {least:.4f} | {greatest:.4f} | {unit} |")
    else:
        lines.append("| (fewer than 2 samples ran) | | | | | |")

    lines += ["", "After trim against the locked rows:", "",
              "| Row | Least allowed | Greatest allowed | Least | Greatest | Samples outside | Unit |",
              "|---|---|---|---|---|---|---|"]
    for row, key, unit in LIMIT_ROWS:
        low, high = bounds[row]
        values = [sample[key] for sample in good]
        if values:
            lines.append(f"| {row} | {low:g} | {high:g} | {min(values):.4f} | {max(values):.4f} | "
                         f"{outside(values, low, high)} of {len(values)} | {unit} |")
        else:
            lines.append(f"| {row} | {low:g} | {high:g} | | | no sample ran | {unit} |")

    failed = [sample for sample in rows if sample["fault"]]
    if failed:
        lines += ["", f"{len(failed)} of {len(rows)} runs failed, and the first table gives each reason."]
    if good:
        lines += ["", "![f0 and Q before and after trim](trim_spread.png)"]
    Path(markdown).write_text("\n".join(lines) + "\n")
    return good


def draw(samples, bounds, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.2), dpi=100)
    panels = ((axes[0][0], "est_f0_khz", "f0 before trim (kHz)", None, "kHz"),
              (axes[0][1], "est_q", "Q before trim", None, ""),
              (axes[1][0], "f0_khz", "f0 after trim (kHz)", bounds["f0_trim"], "kHz"),
              (axes[1][1], "q", "Q after trim", bounds["q_trim"], ""))
    for panel, key, label, limit, unit in panels:
        values = [sample[key] for sample in samples]
        panel.hist(values, bins=10, color="#c00000", alpha=0.8)
        # The limits are drawn only where they fall near the spread; a line far off would squeeze the bars.
        if limit:
            low, high = panel.get_xlim()
            shown = [value for value in limit if low - 2 * (high - low) <= value <= high + 2 * (high - low)]
            for value in shown:
                panel.axvline(value, color="0.3", linewidth=0.8, linestyle="--")
            if len(shown) < len(limit):
                panel.set_title(f"limits {limit[0]:g} to {limit[1]:g} {unit}, off scale".replace(" ,", ","), fontsize=7)
        panel.set_xlabel(label, fontsize=8)
        panel.set_ylabel("samples", fontsize=8)
        panel.tick_params(labelsize=7)
        panel.xaxis.set_major_locator(MaxNLocator(5))
        panel.yaxis.set_major_locator(MaxNLocator(integer=True))
        panel.ticklabel_format(axis="x", useOffset=False)
    figure.suptitle(f"Trim over {len(samples)} mismatch samples at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def _seeds(text):
    try:
        seeds = [int(word) for word in text.split()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"seeds are whole numbers, not {text!r}") from None
    if len(seeds) < 2 or len(set(seeds)) != len(seeds) or min(seeds) < 1:
        raise argparse.ArgumentTypeError(f"at least 2 distinct seeds from 1 up, not {text!r}")
    return seeds


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m isebiq.spread")
    parser.add_argument("--seeds", type=_seeds, required=True, help="the seeds that the run drew, with spaces between")
    parser.add_argument("--command", required=True, help="the signoff command that made the run, for the table")
    parser.add_argument("--limits", default="signoff/isebiq.limits.toml")
    parser.add_argument("--log", help="signoff's output, for its last word where a sample left no folder")
    parser.add_argument("folder", help="signoff's --out folder")
    parser.add_argument("markdown")
    parser.add_argument("picture")
    args = parser.parse_args(argv)

    bounds = limits(args.limits)
    last = ""
    if args.log:
        lines = Path(args.log).read_text(errors="replace").strip().splitlines()
        last = lines[-1] if lines else ""
    samples = read_samples(args.folder, args.seeds, last)
    plain = Path(args.folder) / "spec" / "trim" / "tt"
    nominal = read_sample(plain, mismatch=False) if plain.is_dir() else None
    good = write_table(samples, nominal, bounds, args.command, args.markdown)
    if good:
        draw(good, bounds, args.picture)
    else:
        Path(args.picture).unlink(missing_ok=True)
    failed = [sample for sample in samples + [nominal or {"fault": ""}] if sample["fault"]]
    for sample in failed:
        print(f"trim spread, {sample['run']}: {sample['fault']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError) as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(1)
