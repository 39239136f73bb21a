"""Power-up of the whole macro: how long the outputs' common mode takes to settle after the supply ramp."""

import os
import sys
from pathlib import Path

import numpy as np

from isebiq import sampling

RAMP_END = 1e-6
TOLERANCE = 10e-3
# the settled level is the mean over the record's last microsecond, and moves less than DRIFT across it
FINAL_WINDOW = 1e-6
DRIFT = 2e-3

COLUMNS = ["time", "clk", "bpp", "bpn", "xdut.lpp", "xdut.lpn", "xdut.vcmo"]


def phase_ends(time, clock):
    """Ends of p1 (clk falling) and of p2 (clk rising)."""
    low, high = clock.min(), clock.max()
    if high - low < 0.5:
        raise ValueError("clk does not toggle")
    threshold = 0.5 * (low + high)
    return sampling.falling_edges(time, clock, threshold), sampling.rising_edges(time, clock, threshold)


def settle_time(traces, tolerance=TOLERANCE, final_window=FINAL_WINDOW):
    """Earliest time after which every trace stays within tolerance of its own final mean.

    traces: name -> (instants, samples). Returns (time, finals). A trace that still moves across its final
    window, or leaves the tolerance inside it, has not settled, which is an error.
    """
    if not traces:
        raise ValueError("no traces")
    settled, finals = 0.0, {}
    for name, (instants, samples) in traces.items():
        instants = np.asarray(instants, dtype=float)
        samples = np.asarray(samples, dtype=float)
        if instants.size < 4 or np.any(np.diff(instants) <= 0):
            raise ValueError(f"{name}: need at least 4 increasing sample instants")
        if samples.shape != instants.shape or not np.all(np.isfinite(samples)):
            raise ValueError(f"{name}: samples missing or not finite")
        tail = instants >= instants[-1] - final_window
        if tail.sum() < 4 or tail.all():
            raise ValueError(f"{name}: the record is too short for its final window")

        finals[name] = float(samples[tail].mean())
        half = tail.sum() // 2
        drift = samples[tail][-half:].mean() - samples[tail][:half].mean()
        if abs(drift) > DRIFT:
            raise ValueError(f"{name} still moves by {drift * 1e3:.3g} mV across the last "
                             f"{final_window * 1e6:g} us")
        outside = np.nonzero(np.abs(samples - finals[name]) > tolerance)[0]
        if outside.size:
            if tail[outside[-1]]:
                raise ValueError(f"{name} is more than {tolerance * 1e3:g} mV from its final level in the "
                                 f"last {final_window * 1e6:g} us")
            settled = max(settled, float(instants[outside[-1] + 1]))
    return settled, finals


def figures(path):
    columns = sampling.read_columns(path, COLUMNS)
    time = columns["time"]
    p1_ends, p2_ends = phase_ends(time, columns["clk"])

    if min(p1_ends.size, p2_ends.size) < 8:
        raise ValueError("fewer than 8 clock periods in the record")

    def common(positive, negative, instants):
        return instants, 0.5 * (sampling.sample_at(time, columns[positive], instants)
                                + sampling.sample_at(time, columns[negative], instants))

    traces = {"bp_p1": common("bpp", "bpn", p1_ends), "bp_p2": common("bpp", "bpn", p2_ends),
              "lp_p1": common("xdut.lpp", "xdut.lpn", p1_ends), "lp_p2": common("xdut.lpp", "xdut.lpn", p2_ends)}
    settled, finals = settle_time(traces)
    vcmo = float(np.mean(sampling.sample_at(time, columns["xdut.vcmo"], p1_ends[-8:])))

    result = {"t_cm_us": max(settled - RAMP_END, 0.0) * 1e6, "vcmo_v": vcmo}
    for name, value in finals.items():
        result[f"cm_{name}_v"] = value
        result[f"cm_{name}_offset_mv"] = (value - vcmo) * 1e3
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    for name, value in figures(Path(folder) / "powerup.txt").items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
