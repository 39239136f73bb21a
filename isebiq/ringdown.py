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
