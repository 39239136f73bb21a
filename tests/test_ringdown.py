import numpy as np
import pytest

from isebiq.ringdown import fit

FS = 8e6


def ring(f0=500e3, q=5.0, offset=0.0, amplitude=0.5, count=80, noise=0.0):
    w0 = 2 * np.pi * f0
    s = complex(-w0 / (2 * q), w0 * np.sqrt(1 - 1 / (4 * q * q)))
    n = np.arange(count)
    samples = amplitude * np.real(np.exp(s * n / FS) * np.exp(0.3j)) + offset
    return samples + noise * np.random.default_rng(7).standard_normal(count)


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_recovers_f0_and_q_with_offset(offset):
    f0, q = fit(ring(offset=offset, noise=1e-4), FS)
    assert f0 == pytest.approx(500e3, rel=0.002)
    assert q == pytest.approx(5.0, rel=0.005)


def test_other_pole():
    f0, q = fit(ring(f0=470e3, q=5.8), FS)
    assert f0 == pytest.approx(470e3, rel=1e-6)
    assert q == pytest.approx(5.8, rel=1e-6)


def test_offset_biases_fit_without_constant():
    _, q = fit(ring(offset=0.01), FS, constant=False)
    assert abs(q - 5.0) > 0.025


def test_growing_ring_raises():
    with pytest.raises(ValueError):
        fit(ring(q=-5.0), FS)


@pytest.mark.parametrize("samples", [
    np.zeros(80),
    0.5 * 0.9 ** np.arange(80),
    ring(count=6),
    np.append(ring(count=20), np.nan),
])
def test_bad_ring_raises(samples):
    with pytest.raises(ValueError):
        fit(samples, FS)
