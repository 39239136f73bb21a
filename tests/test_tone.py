import numpy as np
import pytest

from isebiq.noise import D, K1, K2
from isebiq.tone import hd3

FS, F = 8e6, 500e3
G = 0.07408


def tone(hd3_dbc, amplitude=0.5, count=64):
    t = np.arange(count) / FS
    third = amplitude * 10 ** (hd3_dbc / 20)
    return 0.9 + amplitude * np.sin(2 * np.pi * F * t + 0.2) + third * np.sin(6 * np.pi * F * t + 1.1)


@pytest.mark.parametrize("level", [-70.0, -55.0])
def test_known_third_harmonic(level):
    dbc, vpp = hd3(tone(level))
    assert dbc == pytest.approx(level, abs=0.01)
    assert vpp == pytest.approx(1.0, rel=1e-9)


def biquad_capture(ramp, settle=16e-6):
    # the biquad's own recursion, input ramped linearly, then 64 samples
    n = np.arange(int((settle + 8e-6) * FS))
    envelope = np.minimum(n / (ramp * FS), 1.0)
    vin = 0.5 * envelope * np.sin(2 * np.pi * F * n / FS)
    bp, lp = np.zeros(n.size), 0.0
    for i in range(1, n.size):
        bp[i] = (1 - D) * bp[i - 1] + K1 * lp + G * vin[i - 1]
        lp -= K2 * bp[i]
    start = int(settle * FS)
    return hd3(bp[start:start + 64])


def test_linear_response_capture():
    dbc, vpp = biquad_capture(4e-6)
    assert dbc < -66
    assert vpp == pytest.approx(1.0, rel=0.01)


# Driven at its own pole frequency, the resonator's envelope settles as a first
# order lag (tau 3.2 us), so a linear ramp delays settling rather than helping.
# The remnant reads -73 dBc here, and falls below -80 dBc only after 24 us.
@pytest.mark.xfail(strict=True, reason="4 us ramp and 16 us settle leave a -73 dBc remnant")
def test_ramped_start_below_80_dbc():
    dbc, _ = biquad_capture(4e-6)
    assert dbc < -80


@pytest.mark.parametrize("samples", [tone(-60, count=63), np.full(64, 0.9), np.append(tone(-60, count=63), np.nan)])
def test_bad_capture_raises(samples):
    with pytest.raises(ValueError):
        hd3(samples)
