import numpy as np
import pytest

from isebiq.noise import D, K1, K2, biquad_transfers, read_transfers
from isebiq import ringdown
from isebiq.ringdown import fit, forced_gain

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


def driven(frozen, gain=1.0, start=1e-6, stop=12e-6, t0=62.75e-9):
    """B of the biquad with a 510 kHz error from start: into the state, or frozen on the output."""
    t = np.arange(int(stop * FS)) / FS + t0
    error = gain * np.sin(2 * np.pi * 510e3 * t) * (t > start)
    state, lp, b = 0.0, 0.0, np.zeros(t.size)
    for n in range(1, t.size):
        state += -D * b[n - 1] + K1 * lp + (0 if frozen else error[n])
        b[n] = state + (error[n] if frozen else 0)
        lp -= K2 * b[n]
    return t, b


@pytest.mark.parametrize("frozen", [False, True])
def test_forced_gain_through_the_ring(frozen):
    # the fit starts while the ring from the error's start is still there
    t, b = driven(frozen, gain=0.6)
    chosen = t >= 4e-6
    transfer = (read_transfers if frozen else biquad_transfers)(D, K1, K2)[0]
    expected = 0.6 * transfer(510e3 / FS)
    assert forced_gain(b[chosen][:32], t[chosen][:32], 510e3) == pytest.approx(expected, rel=1e-6)


def test_forced_gain_of_a_settled_sine():
    t = 62.75e-9 + np.arange(32) / FS
    assert forced_gain(0.3 + 2.5 * np.sin(2 * np.pi * 510e3 * t - 1.0), t, 510e3) == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda t, b: (t[:6], b[:6]),
    lambda t, b: (t, np.append(b[:-1], np.nan)),
    lambda t, b: (t[:-1], b),
    lambda t, b: (np.sort(np.append(t[:-1], t[5] + 1e-9)), b),
    lambda t, b: (t, b + 0.5 * np.sign(np.sin(2 * np.pi * 1.3e6 * t))),
    lambda t, b: (t, np.zeros_like(b)),
])
def test_forced_gain_bad_input_raises(change):
    t, b = driven(False)
    t, b = change(t[40:72], b[40:72])
    with pytest.raises(ValueError):
        forced_gain(b, t, 510e3)


@pytest.mark.parametrize("offset", [0.012, -0.007])
def test_rest_level_is_the_offset(offset):
    n = np.arange(80)
    pole = np.exp(complex(-2 * np.pi * 500e3 / 10, 2 * np.pi * 500e3) / 8e6)
    ring = 0.5 * np.real(pole**n) + offset
    assert ringdown.rest_level(ring) == pytest.approx(offset, abs=1e-6)


def test_rest_level_refuses_a_short_record():
    with pytest.raises(ValueError):
        ringdown.rest_level([0.1, 0.2, 0.1])
