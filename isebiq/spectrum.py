"""Spectrum of the tone capture behind the HD3 figure, as a stem plot."""

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from isebiq import benchpost, tone  # noqa: E402

CYCLES = 4
FLOOR_DBC = -160.0


def spectrum(samples, cycles=CYCLES):
    """Return (frequency in kHz, power in dBc, HD3 in dBc) of the Hann-windowed capture.

    Each bin is read against the fundamental's centre bin, so a coherent harmonic's centre bin reads the
    same ratio as tone.hd3, which sums the three bins of each.
    """
    hd3_dbc, _ = tone.hd3(samples, cycles)
    x = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft((x - x.mean()) * tone._hann(x.size))) ** 2
    if not power[cycles] > 0:
        raise ValueError("fundamental bin is empty")
    dbc = 10 * np.log10(np.maximum(power / power[cycles], 10 ** (FLOOR_DBC / 10)))
    frequency_khz = np.arange(power.size) * benchpost.FS / x.size / 1e3
    return frequency_khz, dbc, hd3_dbc


def draw(path, out, title=None):
    edges, values = benchpost.bp_samples(path)
    _, capture = benchpost.window(edges, values, benchpost.TONE_START, benchpost.TONE_SAMPLES)
    frequency_khz, dbc, hd3_dbc = spectrum(capture)
    if title is None:
        title = f"500 kHz tone at {Path(path).parent.name}: B at 64 clk falling edges, Hann window"

    bottom = max(FLOOR_DBC, 20 * np.floor(dbc.min() / 20))
    fundamental = np.arange(CYCLES - 1, CYCLES + 2)
    third = np.arange(3 * CYCLES - 1, 3 * CYCLES + 2)
    colours = np.full(dbc.size, "0.45", dtype=object)
    colours[fundamental] = "#1f4e9c"
    colours[third] = "#c00000"

    figure, axes = plt.subplots(figsize=(7.2, 3.0), dpi=100)
    axes.vlines(frequency_khz, bottom, dbc, colors=list(colours), linewidth=1.2)
    axes.scatter(frequency_khz, dbc, c=list(colours), s=10, zorder=3)
    peak = third[np.argmax(dbc[third])]
    axes.annotate(f"HD3 = {hd3_dbc:.1f} dBc", (frequency_khz[peak], dbc[peak]),
                  xytext=(12, 12), textcoords="offset points", color="#c00000", fontsize=9,
                  arrowprops={"arrowstyle": "-", "color": "#c00000", "linewidth": 0.6})
    axes.set_xlim(-50, benchpost.FS / 2 / 1e3 + 50)
    axes.set_ylim(bottom, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return hd3_dbc


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m isebiq.spectrum tone.txt out.png", file=sys.stderr)
        sys.exit(2)
    try:
        print(f"hd3_dbc = {draw(sys.argv[1], sys.argv[2]):.6g}")
    except (ValueError, OSError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
