"""Valid window of the outputs bpp/bpn against clk, read from the ring-down run."""

import os
import sys
from pathlib import Path

import numpy as np

from isebiq import benchpost, sampling

REFERENCE_LEAD = 1e-9
STEP_DELAY = 2e-9
SETTLE_FLOOR = 1e-3
SETTLE_FRACTION = 1e-3
MOVE_LIMIT = 1e-3


def clock_edges(time, clock):
    if clock.max() - clock.min() < 0.5:
        raise ValueError("clk does not toggle")
    threshold = 0.5 * (clock.min() + clock.max())
    return sampling.rising_edges(time, clock, threshold), sampling.falling_edges(time, clock, threshold)


def p1_periods(rising, falling, start, count):
    """(rise, fall, next rise) for each p1 whose falling edge is in the window."""
    falls, _ = benchpost.window(falling, falling, start, count)
    if rising.size < 2:
        raise ValueError("fewer than two rising edges of clk")
    period = np.median(np.diff(rising))
    periods = []
    for fall in falls:
        before, after = rising[rising < fall], rising[rising > fall]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"no rising edge of clk around the falling edge at {fall * 1e6:.4f} us")
        rise, next_rise = before[-1], after[0]
        if not 0.3 * period < fall - rise < 0.7 * period:
            raise ValueError(f"p1 ending at {fall * 1e6:.4f} us lasts {(fall - rise) * 1e9:.2f} ns")
        periods.append((rise, fall, next_rise))
    return periods


def segment(time, value, first, last):
    inside = (time > first) & (time < last)
    instants = np.concatenate([[first], time[inside], [last]])
    levels = np.concatenate([sampling.sample_at(time, value, [first]), value[inside],
                             sampling.sample_at(time, value, [last])])
    return instants, levels


def crossing(instants, offsets, index, limit):
    # where the line from point index-1 to point index meets +-limit, on the side of the point outside
    target = np.copysign(limit, offsets[index] if abs(offsets[index]) > limit else offsets[index - 1])
    t0, t1 = instants[index - 1], instants[index]
    d0, d1 = offsets[index - 1], offsets[index]
    return t0 + (target - d0) / (d1 - d0) * (t1 - t0)


def settling(time, value, rise, fall, tolerance):
    """Time after the rise from which B stays within tolerance of its value 1 ns before the fall."""
    instants, levels = segment(time, value, rise, fall - REFERENCE_LEAD)
    offsets = levels - levels[-1]
    outside = np.nonzero(np.abs(offsets) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    return crossing(instants, offsets, outside[-1] + 1, tolerance) - rise


def release(time, value, fall, next_rise):
    """Time after the fall at which B first moves by more than MOVE_LIMIT from its value 1 ns before,
    or None if it holds until the next rise."""
    instants, levels = segment(time, value, fall - REFERENCE_LEAD, next_rise)
    offsets = levels - levels[0]
    outside = np.nonzero(np.abs(offsets) > MOVE_LIMIT)[0]
    if outside.size == 0:
        return None
    return crossing(instants, offsets, outside[0], MOVE_LIMIT) - fall


def measure(path, start=benchpost.RING_START, count=benchpost.RING_SAMPLES):
    data = sampling.read_columns(path, ["time", "clk", "bpp", "bpn"])
    time, value = data["time"], data["bpp"] - data["bpn"]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    try:
        rising, falling = clock_edges(time, data["clk"])
        periods = p1_periods(rising, falling, start, count)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None

    falls = np.array([fall for _, fall, _ in periods])
    peak = float(np.max(np.abs(sampling.sample_at(time, value, falls))))
    tolerance = max(SETTLE_FLOOR, SETTLE_FRACTION * peak)

    settle = [settling(time, value, rise, fall, tolerance) for rise, fall, _ in periods]
    if max(settle) == 0:
        raise ValueError(f"{path}: B never leaves {tolerance * 1e3:.3g} mV of its final value in p1")

    # a p2 in which B holds counts as valid until the next rise
    until = [release(time, value, fall, next_rise) for _, fall, next_rise in periods]
    if all(moved is None for moved in until):
        raise ValueError(f"{path}: B never moves by {MOVE_LIMIT * 1e3:.3g} mV after clk falls")
    until = [next_rise - fall if moved is None else moved
             for (_, fall, next_rise), moved in zip(periods, until)]
    steps = (sampling.sample_at(time, value, falls + STEP_DELAY)
             - sampling.sample_at(time, value, falls - REFERENCE_LEAD))
    return {"valid_from_ns": max(settle) * 1e9, "valid_until_ns": min(until) * 1e9,
            "step_mv": float(np.max(np.abs(steps))) * 1e3, "tolerance_mv": tolerance * 1e3}


def run_file(name):
    path = Path(name)
    return path / "ringdown.txt" if path.is_dir() else path


def table(results):
    lines = ["| Corner | Valid from (ns after clk rises) | Valid until (ns after clk falls) | Step at clk fall (mV) |",
             "|---|---|---|---|"]
    for name, figures in results:
        corner = run_file(name).parent.name
        lines.append(f"| {corner} | {figures['valid_from_ns']:.1f} | {figures['valid_until_ns']:.2f} "
                     f"| {figures['step_mv']:.1f} |")
    worst_from = max(figures["valid_from_ns"] for _, figures in results)
    worst_until = min(figures["valid_until_ns"] for _, figures in results)
    worst_step = max(figures["step_mv"] for _, figures in results)
    lines.append(f"| worst | {worst_from:.1f} | {worst_until:.2f} | {worst_step:.1f} |")
    lines.append("")
    lines.append("Read from " + ", ".join(f"`{run_file(name)}`" for name, _ in results) + ".")
    return "\n".join(lines)


def main(argv):
    names = argv[1:] or [os.environ.get("SIGNOFF_DIR", ".")]
    if any(name.startswith("-") for name in names):
        print("usage: python3 -m isebiq.timing [DIR...]", file=sys.stderr)
        return 2
    results = []
    for name in names:
        try:
            figures = measure(run_file(name))
        except ValueError as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        if not all(np.isfinite(value) for value in figures.values()):
            print(f"timing: {run_file(name)}: a figure is not finite", file=sys.stderr)
            return 1
        results.append((name, figures))

    if len(results) == 1:
        for key, value in results[0][1].items():
            print(f"{key} = {value:.6g}")
    else:
        print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
