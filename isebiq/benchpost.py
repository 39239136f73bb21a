"""Figures of the whole-macro transient benches, read from the run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from isebiq import ringdown, sampling, tone

FS = 8e6

# burst from 2.09 to 6.1 us, then 10 us of ring
RING_START = 6.2e-6
RING_SAMPLES = 80

# The tone bench's every figure is read over this capture: 16 us after the ramp that starts at the deck's
# tstim (2 us), 4 cycles of 500 kHz
TONE_START = 18.0e-6
TONE_SAMPLES = 64


def bp_samples(path):
    """Differential B at every falling edge of the clk pin, where the output is valid."""
    return edge_samples(sampling.read_columns(path, ["time", "clk", "bpp", "bpn"]), path)


def edge_samples(data, path):
    clock = data["clk"]
    threshold = 0.5 * (clock.min() + clock.max())
    if clock.max() - clock.min() < 0.5:
        raise ValueError(f"{path}: clk does not toggle")
    edges = sampling.falling_edges(data["time"], clock, threshold)
    edges = edges[edges < data["time"][-1]]
    values = sampling.sample_at(data["time"], data["bpp"] - data["bpn"], edges)
    return edges, values


def window(edges, values, start, count):
    chosen = edges >= start
    if chosen.sum() < count:
        raise ValueError(f"only {chosen.sum()} samples after {start * 1e6:.3f} us, {count} needed")
    return edges[chosen][:count], values[chosen][:count]


def ringdown_figures(path):
    edges, values = bp_samples(path)
    _, ring = window(edges, values, RING_START, RING_SAMPLES)
    f0, q = ringdown.fit(ring, FS)
    return {"f0_khz": f0 / 1e3, "q": q, "ring_vpk": float(np.max(np.abs(ring))),
            "offset_mv": ringdown.rest_level(ring) * 1e3}


def tone_figures(path):
    """HD3 and swing of B, and the gain from the macro's inputs to B, over the capture."""
    data = sampling.read_columns(path, ["time", "clk", "bpp", "bpn", "inp", "inn"])
    edges, values = edge_samples(data, path)
    stimulus = sampling.sample_at(data["time"], data["inp"] - data["inn"], edges)
    _, capture = window(edges, values, TONE_START, TONE_SAMPLES)
    _, stimulus = window(edges, stimulus, TONE_START, TONE_SAMPLES)
    hd3_dbc, vout_vpp = tone.hd3(capture, cycles=4)
    return {"hd3_dbc": hd3_dbc, "vout_vpp": vout_vpp, "gain_db": tone.gain_db(capture, stimulus, cycles=4)}


def capture_span():
    """First and last instant of the tone capture (s)."""
    return TONE_START, TONE_START + TONE_SAMPLES / FS


BENCHES = {"ringdown": (ringdown_figures, "ringdown.txt")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m isebiq.benchpost {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    measure, name = BENCHES[argv[1]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder / name)
    except ValueError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        if not np.isfinite(value):
            print(f"{argv[1]}: {key} is not finite", file=sys.stderr)
            return 1
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
