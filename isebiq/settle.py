"""Settling and current-source headroom of both OTAs at the phase ends of a clocked run."""

import os
import sys
from pathlib import Path

import numpy as np

from isebiq.sampling import read_columns

# A phase is read 0.2 ns before its clock falls through 95 % of vdd: the edge itself couples into the
# summing nodes through the switches' overlap capacitance well before the X switch opens.
END_LEVEL = 0.95
GUARD = 0.2e-9
START_LEVEL = 0.5
TAIL = 5e-9

# Phases whose step is under this share of the largest step are not judged: near the step's own zero
# crossing the ratio says nothing about settling.
STEP_SHARE = 0.2

CLOCKS = ("xdut.p1", "xdut.p2")
OUTPUTS = {"int_bp": ("bpp", "bpn"), "int_lp": ("xdut.lpp", "xdut.lpn")}
# node prefixes: int_bp is simulated from its flat extraction, where xota/tail is named xota_tail
INSTANCES = {"int_bp": "xdut.xbp.xota_", "int_lp": "xdut.xlp.xota."}

# current source: (upper node, lower node, saturation voltage column); vdd and 0 are the rails
SOURCES = {
    "M1": ("vdd", "tail", "vdsat_m1"),
    "M4": ("vdd", "topp", "vdsat_m4"),
    "M10": ("vdd", "topn", "vdsat_m10"),
    "M7": ("foldp", "sp", "vdsat_m7"),
    "M13": ("foldn", "sn", "vdsat_m13"),
    "M8": ("foldp", "0", "vdsat_m8"),
    "M14": ("foldn", "0", "vdsat_m14"),
}


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal-length vectors of at least 2 points")
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def phase_windows(time, clock, vdd):
    """(start, end) of every complete high phase of a clock."""
    starts = crossings(time, clock, START_LEVEL * vdd, rising=True)
    ends = crossings(time, clock, END_LEVEL * vdd, rising=False)
    windows = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            windows.append((start, later[0] - GUARD))
    if len(windows) < 2:
        raise ValueError(f"only {len(windows)} complete clock phases in the record")
    return windows


def settle_errors(time, output, windows, tail=TAIL):
    """Step of each phase (start to end) and the change over its last tail seconds."""
    starts = np.array([start for start, _ in windows])
    ends = np.array([end for _, end in windows])
    if np.any(ends - starts <= tail):
        raise ValueError("a phase is shorter than the settling tail")
    at_end = np.interp(ends, time, output)
    step = at_end - np.interp(starts, time, output)
    change = at_end - np.interp(ends - tail, time, output)
    return step, change


def settle_pct(step, change, share=STEP_SHARE):
    """Largest change over the tail as a percentage of its phase's step, over the phases judged."""
    step = np.abs(np.asarray(step, dtype=float))
    change = np.abs(np.asarray(change, dtype=float))
    if step.size == 0 or not np.all(np.isfinite(step)) or not np.all(np.isfinite(change)):
        raise ValueError("no finite steps to judge")
    largest = step.max()
    if largest <= 0:
        raise ValueError("the output never steps")
    judged = step >= share * largest
    return float(100 * np.max(change[judged] / step[judged]))


def margins(columns, instance):
    """Vds - Vdsat of every current source of one OTA, as waveforms, from the saturation columns given."""
    result = {}
    for device, (upper, lower, vdsat) in SOURCES.items():
        def node(name):
            if name == "0":
                return 0.0
            if name == "vdd":
                return columns["vdd"]
            return columns[f"{instance}{name}"]
        result[device] = node(upper) - node(lower) - np.abs(columns[vdsat])
    return result


def least_margin(time, margin_waves, ends):
    """Least margin at the phase ends: (value, device, time)."""
    worst = (np.inf, None, None)
    for device, wave in margin_waves.items():
        values = np.interp(ends, time, wave)
        index = int(np.argmin(values))
        if values[index] < worst[0]:
            worst = (float(values[index]), device, float(ends[index]))
    if worst[1] is None:
        raise ValueError("no current sources to judge")
    return worst


def column_names():
    names = ["time", *CLOCKS, "vdd"]
    for outp, outn in OUTPUTS.values():
        names += [outp, outn]
    for instance in INSTANCES.values():
        names += [f"{instance}{node}" for node in ("tail", "topp", "topn", "foldp", "foldn", "sp", "sn")]
    names += sorted({vdsat for _, _, vdsat in SOURCES.values()})
    return names


def figures(path):
    columns = read_columns(path, column_names())
    time = columns["time"]
    vdd = float(np.median(columns["vdd"]))
    windows = {clock: phase_windows(time, columns[clock], vdd) for clock in CLOCKS}
    ends = np.array(sorted(end for clock in CLOCKS for _, end in windows[clock]))

    result = {}
    notes = []
    for ota, (outp, outn) in OUTPUTS.items():
        output = columns[outp] - columns[outn]
        worst = 0.0
        for clock in CLOCKS:
            step, change = settle_errors(time, output, windows[clock])
            worst = max(worst, settle_pct(step, change))
        result[f"settle_{ota[4:]}_pct"] = worst

        value, device, when = least_margin(time, margins(columns, INSTANCES[ota]), ends)
        result[f"headroom_{ota[4:]}_mv"] = 1e3 * value
        notes.append((value, f"{ota} {device} at {when * 1e6:.3f} us"))

    # B is valid at the end of p1
    bp_ends = np.array([end for _, end in windows["xdut.p1"]])
    bp = np.interp(bp_ends, time, columns["bpp"] - columns["bpn"])
    result["settle_pct"] = max(result["settle_bp_pct"], result["settle_lp_pct"])
    result["headroom_mv"] = min(result["headroom_bp_mv"], result["headroom_lp_mv"])
    result["vout_vpp"] = float(bp.max() - bp.min())
    result["phases"] = float(sum(len(w) for w in windows.values()))
    return result, min(notes)[1]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    result, where = figures(Path(folder) / "ota_settle.txt")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"least headroom: {where}")
    print("note: int_bp's saturation voltages are those of its twin devices in int_lp")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
