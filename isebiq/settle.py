"""Settling, current-source headroom and output common mode of both OTAs at the phase ends of the tone run."""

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
INSTANCES = {"int_bp": "xdut.xbp.xota", "int_lp": "xdut.xlp.xota"}
NODES = ("tail", "topp", "topn", "foldp", "foldn", "sp", "sn")

# current source: upper and lower node; vdd and 0 are the rails
SOURCES = {
    "M1": ("vdd", "tail"),
    "M4": ("vdd", "topp"),
    "M10": ("vdd", "topn"),
    "M7": ("foldp", "sp"),
    "M13": ("foldn", "sn"),
    "M8": ("foldp", "0"),
    "M14": ("foldn", "0"),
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


def inside(windows, first, last):
    """The phases that lie wholly between first and last."""
    chosen = [(start, end) for start, end in windows if start >= first and end <= last]
    if len(chosen) < 2:
        raise ValueError(f"only {len(chosen)} complete phases between {first * 1e6:.3f} and {last * 1e6:.3f} us")
    return chosen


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


def header(path):
    """Vector names of a wrdata file written with wr_vecnames, v(...) taken off."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open() as text:
        words = text.readline().split()
    names = [word[2:-1] if word.lower().startswith("v(") and word.endswith(")") else word for word in words]
    if not names or names[0] != "time":
        raise ValueError(f"{path}: no header of vector names")
    return names


def node_names(names, instance):
    """Column of each OTA node: instance_node where the cell was extracted, instance.node on its schematic."""
    found = {}
    for node in NODES:
        present = [name for name in (f"{instance}_{node}", f"{instance}.{node}") if name in names]
        if len(present) != 1:
            said = "neither" if not present else "both"
            raise ValueError(f"{said} of {instance}_{node} and {instance}.{node} in the record")
        found[node] = present[0]
    return found


def margins(columns, nodes, vdsat):
    """Vds - Vdsat of every current source of one OTA, as waveforms."""
    def voltage(node):
        if node == "0":
            return 0.0
        if node == "vdd":
            return columns["vdd"]
        return columns[nodes[node]]

    missing = sorted(set(SOURCES) - set(vdsat))
    if missing:
        raise ValueError(f"no saturation voltage for {', '.join(missing)}")
    return {device: voltage(upper) - voltage(lower) - vdsat[device] for device, (upper, lower) in SOURCES.items()}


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


def common_mode(time, outp, outn, ends):
    """Mean of (outp + outn) / 2 at the given phase ends."""
    if len(ends) == 0:
        raise ValueError("no phase ends to read the common mode at")
    return float(np.mean(np.interp(ends, time, (np.asarray(outp) + np.asarray(outn)) / 2)))


def figures(path, vdsat, first, last):
    """Figures of the phases between first and last (s), and where the least headroom is."""
    names = header(path)
    nodes = {ota: node_names(names, instance) for ota, instance in INSTANCES.items()}
    wanted = ["time", *CLOCKS, "vdd", *(name for pair in OUTPUTS.values() for name in pair)]
    wanted += [name for found in nodes.values() for name in found.values()]
    columns = read_columns(path, wanted)
    time = columns["time"]
    vdd = float(np.median(columns["vdd"]))
    windows = {clock: inside(phase_windows(time, columns[clock], vdd), first, last) for clock in CLOCKS}
    ends = {clock: np.array([end for _, end in windows[clock]]) for clock in CLOCKS}
    every_end = np.sort(np.concatenate(list(ends.values())))

    result = {}
    notes = []
    for ota, (outp, outn) in OUTPUTS.items():
        output = columns[outp] - columns[outn]
        worst = 0.0
        for clock in CLOCKS:
            step, change = settle_errors(time, output, windows[clock])
            worst = max(worst, settle_pct(step, change))
        result[f"settle_{ota[4:]}_pct"] = worst

        value, device, when = least_margin(time, margins(columns, nodes[ota], vdsat), every_end)
        result[f"headroom_{ota[4:]}_mv"] = 1e3 * value
        notes.append((value, f"{ota} {device} at {when * 1e6:.4f} us"))
    result["settle_pct"] = max(result["settle_bp_pct"], result["settle_lp_pct"])
    result["headroom_mv"] = min(result["headroom_bp_mv"], result["headroom_lp_mv"])

    # int_bp's output common mode at each phase's end
    outp, outn = OUTPUTS["int_bp"]
    result["cm_p1_v"] = common_mode(time, columns[outp], columns[outn], ends["xdut.p1"])
    result["cm_p2_v"] = common_mode(time, columns[outp], columns[outn], ends["xdut.p2"])
    result["cm_step_mv"] = 1e3 * abs(result["cm_p2_v"] - result["cm_p1_v"])
    return result, min(notes)[1]
