"""Third harmonic of a coherently sampled tone."""

import numpy as np

SAMPLES_PER_CYCLE = 16
MIN_AMPLITUDE = 1e-6


def hd3(samples, cycles=4):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size != SAMPLES_PER_CYCLE * cycles:
        raise ValueError(f"expected {SAMPLES_PER_CYCLE * cycles} samples for {cycles} cycles, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("non-finite sample in tone capture")

    spectrum = np.fft.rfft(x - x.mean())
    amplitude = 2 * np.abs(spectrum) / x.size
    fundamental, third = amplitude[cycles], amplitude[3 * cycles]
    if fundamental < MIN_AMPLITUDE:
        raise ValueError(f"fundamental too small ({fundamental:.3g} V)")
    if third == 0:
        raise ValueError("third harmonic is exactly zero")
    return 20 * np.log10(third / fundamental), 2 * fundamental
