"""Fundamental and third harmonic of a coherently sampled tone, Hann-windowed."""

import numpy as np

SAMPLES_PER_CYCLE = 16
MIN_AMPLITUDE = 1e-6


def _hann(count):
    # periodic form, so a coherent tone falls in exactly three bins
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def _power(samples, cycles):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size != SAMPLES_PER_CYCLE * cycles:
        raise ValueError(f"expected {SAMPLES_PER_CYCLE * cycles} samples for {cycles} cycles, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("non-finite sample in tone capture")

    # A decaying start transient leaks into every bin of a plain DFT. Under the Hann window it stays
    # near the fundamental, so the harmonic bins read the circuit, not the bench.
    window = _hann(x.size)
    power = np.abs(np.fft.rfft((x - x.mean()) * window)) ** 2
    return power, x.size * np.sum(window**2)


def fundamental(samples, cycles=4):
    """Peak amplitude of the fundamental, from its three bins."""
    power, scale = _power(samples, cycles)
    amplitude = 2 * np.sqrt(power[cycles - 1:cycles + 2].sum() / scale)
    if amplitude < MIN_AMPLITUDE:
        raise ValueError(f"fundamental too small ({amplitude:.3g} V)")
    return float(amplitude)


def hd3(samples, cycles=4):
    """Return (HD3 in dBc, peak-to-peak amplitude of the fundamental)."""
    amplitude = fundamental(samples, cycles)
    power, _ = _power(samples, cycles)
    fundamental_power = power[cycles - 1:cycles + 2].sum()
    third = power[3 * cycles - 1:3 * cycles + 2].sum()
    if third == 0:
        raise ValueError("third harmonic is exactly zero")
    return 10 * np.log10(third / fundamental_power), 2 * amplitude


def gain_db(output, stimulus, cycles=4):
    """Fundamental of the output over that of the stimulus, both captured at the same instants (dB)."""
    return float(20 * np.log10(fundamental(output, cycles) / fundamental(stimulus, cycles)))
