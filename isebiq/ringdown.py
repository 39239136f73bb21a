"""Centre frequency and Q from a sampled ring-down."""

import numpy as np

MIN_SAMPLES = 8


def fit(samples, fs, constant=True):
    """Fit B(n) = a1 B(n-1) - a2 B(n-2) + c and return (f0_hz, q).

    The constant takes up the offset at B. Without it a 10 mV offset on a
    0.5 V ring reads Q a few percent low, so constant=False is only kept to
    show that bias.
    """
    b = np.asarray(samples, dtype=float)
    if b.ndim != 1 or b.size < MIN_SAMPLES:
        raise ValueError(f"ring-down needs at least {MIN_SAMPLES} samples, got {b.size}")
    if not np.all(np.isfinite(b)):
        raise ValueError("non-finite sample in ring-down")
    if not (np.isfinite(fs) and fs > 0):
        raise ValueError(f"bad sample rate {fs!r}")

    # least squares
    regressors = [b[1:-1], -b[:-2]]
    if constant:
        regressors.append(np.ones(b.size - 2))
    matrix = np.column_stack(regressors)
    solution, _, rank, _ = np.linalg.lstsq(matrix, b[2:], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("ring-down fit is singular (no ringing in the samples)")
    a1, a2 = solution[0], solution[1]

    # pole to s plane
    if a2 <= 0:
        raise ValueError(f"no complex pole pair (a2 = {a2:.4g})")
    cosine = a1 / (2 * np.sqrt(a2))
    if abs(cosine) >= 1:
        raise ValueError(f"no ringing (a1 / 2 sqrt(a2) = {cosine:.4g})")
    z = np.sqrt(a2) * np.exp(1j * np.arccos(cosine))
    s = fs * np.log(z)
    if s.real >= 0:
        raise ValueError(f"ring-down grows (pole radius {abs(z):.6f})")
    return abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)


def rest_level(samples):
    """The level a ring-down decays to, from the same fit: c / (1 - a1 + a2)."""
    b = np.asarray(samples, dtype=float)
    if b.ndim != 1 or b.size < MIN_SAMPLES:
        raise ValueError(f"ring-down needs at least {MIN_SAMPLES} samples, got {b.size}")
    if not np.all(np.isfinite(b)):
        raise ValueError("non-finite sample in ring-down")
    matrix = np.column_stack([b[1:-1], -b[:-2], np.ones(b.size - 2)])
    solution, _, rank, _ = np.linalg.lstsq(matrix, b[2:], rcond=None)
    if rank < 3:
        raise ValueError("ring-down fit is singular (no ringing in the samples)")
    a1, a2, c = solution
    return c / (1 - a1 + a2)


def forced_gain(samples, times, frequency):
    """|B / s| at the frequency of s(t) = sin(2 pi f t), from samples B(n) taken at times t(n).

    Fits B(n) = a1 B(n-1) - a2 B(n-2) + b0 s(n) + b1 s(n-1) + c, so what is left of the biquad's own ring
    after the start goes into a1 and a2 instead of being read as gain. Two taps on s give any gain and
    phase at one frequency, which covers a fixed delay between s and the sampling instant.
    """
    b = np.asarray(samples, dtype=float)
    t = np.asarray(times, dtype=float)
    if b.ndim != 1 or b.shape != t.shape or b.size < MIN_SAMPLES:
        raise ValueError(f"forced response needs at least {MIN_SAMPLES} samples with their times")
    if not (np.all(np.isfinite(b)) and np.all(np.isfinite(t))):
        raise ValueError("non-finite sample or time in the forced response")
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"bad frequency {frequency!r}")
    steps = np.diff(t)
    period = steps.mean()
    if not (period > 0 and np.all(np.abs(steps - period) < 1e-3 * period)):
        raise ValueError("samples are not evenly spaced")
    if frequency * period >= 0.5:
        raise ValueError(f"{frequency:g} Hz is above half the sample rate")

    s = np.sin(2 * np.pi * frequency * t)
    matrix = np.column_stack([b[1:-1], -b[:-2], s[2:], s[1:-1], np.ones(b.size - 2)])
    solution, _, _, _ = np.linalg.lstsq(matrix, b[2:], rcond=None)
    a1, a2, b0, b1, _ = solution

    # a response that a linear second-order model cannot follow is no gain
    residual = b[2:] - matrix @ solution
    swing = np.std(b[2:])
    if not swing > 0 or np.std(residual) > 0.05 * swing:
        raise ValueError("the samples do not follow a linear second-order response to the error")

    z = np.exp(2j * np.pi * frequency * period)
    gain = abs((b0 + b1 / z) / (1 - a1 / z + a2 / z**2))
    if not np.isfinite(gain):
        raise ValueError("forced gain is not finite")
    return float(gain)
