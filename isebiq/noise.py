"""In-band noise of the sampled biquad from per-sample variances."""

import numpy as np

BOLTZMANN = 1.380649e-23
GRID_POINTS = 2001

# the plan's coefficients for f0 = 500 kHz, Q = 5 at fs = 8 MHz (models in the tests)
D = 0.07553
K1 = 0.38264
K2 = 0.38264


def _check_positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")


def _transfer(d, k1, k2, numerator):
    """|numerator(z)| / |D(z)| on the unit circle, as a function of f / fs."""
    for name, value in (("d", d), ("k1", k1), ("k2", k2)):
        _check_positive(name, value)

    def magnitude(f_over_fs):
        z = np.exp(2j * np.pi * np.asarray(f_over_fs, dtype=float))
        return np.abs(numerator(z)) / np.abs(z**2 - (2 - d - k1 * k2) * z + (1 - d))

    return magnitude


def biquad_transfers(d, k1, k2):
    """Magnitudes to B from a charge added to each integrator's state (referred to its C25)."""
    return (_transfer(d, k1, k2, lambda z: z - 1),
            _transfer(d, k1, k2, lambda z: np.full_like(z, k1)))


def read_transfers(d, k1, k2):
    """Magnitudes to B from noise frozen on each output at the end of its phase e.

    Such noise (C13's reset charge, the OTA's own) is not integrated: C13 hands its charge back to C25 in
    the next phase e. It reaches the loop only through the branches that sample the output, so a noise m
    on B sees (z - 1)^2 / D and a noise on L sees k1 (z - 1) / D.
    """
    return (_transfer(d, k1, k2, lambda z: (z - 1) ** 2),
            _transfer(d, k1, k2, lambda z: k1 * (z - 1)))


def inband_variance(variance_per_sample, transfer_mag, fs, f_lo, f_hi):
    """Variance in f_lo..f_hi of white samples of the given variance through |H(f / fs)|."""
    if not (np.isfinite(variance_per_sample) and variance_per_sample >= 0):
        raise ValueError(f"variance must be finite and non-negative, got {variance_per_sample!r}")
    _check_positive("fs", fs)
    if not (0 <= f_lo < f_hi <= fs / 2):
        raise ValueError(f"band {f_lo:g}..{f_hi:g} Hz must lie inside 0..fs/2")

    f = np.linspace(f_lo, f_hi, GRID_POINTS)
    gain = np.asarray(transfer_mag(f / fs), dtype=float)
    if gain.shape != f.shape or not np.all(np.isfinite(gain)):
        raise ValueError("transfer magnitude is not a finite vector over the band")
    density = 2 * variance_per_sample / fs * gain**2
    return float(np.sum((density[1:] + density[:-1]) * np.diff(f)) / 2)


def ktc_variance(capacitors_farad, c25_farad, temp_c, samplings=2):
    """kT/C charge variance per sample referred to one integrator's state, one side.

    A branch capacitor is sampled twice a period, a charge frozen at one switch opening once. C25 itself
    is not counted because both its plates are switched and its charge is never reset.
    """
    capacitors = [float(c) for c in capacitors_farad]
    if not capacitors:
        raise ValueError("no capacitors")
    for c in capacitors:
        _check_positive("capacitance", c)
    _check_positive("C25", c25_farad)
    kelvin = temp_c + 273.15
    _check_positive("absolute temperature", kelvin)
    if samplings not in (1, 2):
        raise ValueError(f"samplings must be 1 or 2, got {samplings!r}")
    return samplings * BOLTZMANN * kelvin * sum(capacitors) / c25_farad**2


def switch_share(branches_farad, c13_farad, gain):
    """Part of a charge moved across C25's X switch as it opens that ends up in the state.

    The switch opens at the end of phase e and leaves q on C25's X plate and -q on X. In phase o, X,
    C13 (to Y) and the branches Cb form one island, and with Y = -A X its charge gives
    X (C13 (1 + A) + Cb) = -q. The branches leave X at the end of phase o carrying Cb X, so X keeps
    -q - Cb X. In the next phase e the plate joins X again and C25 takes the sum,
    q - q - Cb X = q Cb / (C13 (1 + A) + Cb), which is then integrated like a branch charge.
    Wiring on X adds to the denominator only, wiring on the branch plates to Cb (about 4 %); both are left
    out.
    """
    _check_positive("branch capacitance", branches_farad)
    _check_positive("C13", c13_farad)
    _check_positive("OTA gain", gain)
    return branches_farad / (c13_farad * (1 + gain) + branches_farad)


def series(first, second):
    _check_positive("capacitance", first)
    _check_positive("capacitance", second)
    return first * second / (first + second)


def dynamic_range_db(total_rms, signal_rms=1 / (2 * np.sqrt(2))):
    _check_positive("noise rms", total_rms)
    _check_positive("signal rms", signal_rms)
    return 20 * np.log10(signal_rms / total_rms)
