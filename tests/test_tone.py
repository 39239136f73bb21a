import numpy as np
import pytest

from isebiq.noise import D, K1, K2
from isebiq.tone import fundamental, gain_db, hd3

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


def test_fundamental_and_third_bins_only():
    # a second harmonic and a DC step must not read as HD3
    t = np.arange(64) / FS
    x = tone(-70.0) + 0.05 * np.sin(4 * np.pi * F * t) + 0.3
    assert hd3(x)[0] == pytest.approx(-70.0, abs=0.01)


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
    return bp[start:start + 64]


def test_linear_response_capture():
    dbc, vpp = hd3(biquad_capture(4e-6))
    assert dbc < -100
    assert vpp == pytest.approx(1.0, rel=0.01)


# Driven at its own pole frequency, the resonator's envelope settles as a first order lag (tau 3.2 us), so
# 16 us after a 4 us ramp the natural response is still there. A plain DFT reads it as -73 dBc in bin 12.
# The Hann window keeps it near the fundamental, and it reads -105 dBc, so this once-expected failure passes.
def test_ramped_start_below_80_dbc():
    dbc, _ = hd3(biquad_capture(4e-6))
    assert dbc < -80


def settled_hd3(distortion):
    # reference: the same distortion on the fully settled tone, plain DFT
    x = distortion(biquad_capture(4e-6, settle=200e-6))
    amplitude = np.abs(np.fft.rfft(x - x.mean()))
    return 20 * np.log10(amplitude[12] / amplitude[4])


@pytest.mark.parametrize("distortion", [
    lambda x: x + 0.003 * x**3,
    lambda x: x + 0.05 * x**2 + 0.003 * x**3,
    lambda x: x + 0.002 * x * np.abs(x),
], ids=["cubic", "cubic_and_square", "odd_square"])
def test_distortion_under_remnant(distortion):
    expected = settled_hd3(distortion)
    assert -80 < expected < -70
    dbc, _ = hd3(distortion(biquad_capture(4e-6)))
    assert dbc == pytest.approx(expected, abs=0.5)


def test_cubic_known_value():
    # x + c x^3 on a sine of amplitude A: third harmonic c A^3 / 4 against A + 3 c A^3 / 4
    amplitude, c = 0.5, 0.0012
    t = np.arange(64) / FS
    x = amplitude * np.sin(2 * np.pi * F * t + 0.4)
    expected = 20 * np.log10(c * amplitude**3 / 4 / (amplitude + 3 * c * amplitude**3 / 4))
    assert hd3(x + c * x**3)[0] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("samples", [
    tone(-60, count=63),
    np.full(64, 0.9),
    np.append(tone(-60, count=63), np.nan),
    tone(-60).reshape(8, 8),
    [],
])
def test_bad_capture_raises(samples):
    with pytest.raises(ValueError):
        hd3(samples)


def test_fundamental_known_amplitude():
    assert fundamental(tone(-70.0, amplitude=0.37)) == pytest.approx(0.37, rel=1e-6)


def test_known_gain_with_harmonic():
    # B at twice the input and 90 degrees late, with its own -65 dBc third: +6.02 dB, the harmonic ignored
    t = np.arange(64) / FS
    stimulus = 0.25 * np.sin(2 * np.pi * F * t)
    output = 0.9 + 0.5 * np.sin(2 * np.pi * F * t - np.pi / 2) + 0.5 * 10 ** (-65 / 20) * np.sin(6 * np.pi * F * t)
    assert gain_db(output, stimulus) == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert gain_db(stimulus, output) == pytest.approx(-20 * np.log10(2), abs=1e-6)
    assert hd3(output)[0] == pytest.approx(-65.0, abs=0.01)


@pytest.mark.parametrize("stimulus", [np.full(64, 0.9), tone(-60, count=63), np.append(tone(-60, count=63), np.nan)])
def test_gain_without_a_good_stimulus_fails(stimulus):
    with pytest.raises(ValueError):
        gain_db(tone(-70.0), stimulus)
