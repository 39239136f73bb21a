import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isebiq import benchpost, spectrum, tone

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

FS, F = 8e6, 500e3
PERIOD = 1 / FS


def cubic_tone(amplitude=0.5, c=0.0012, count=64):
    t = np.arange(count) / FS
    x = amplitude * np.sin(2 * np.pi * F * t + 0.4)
    return 0.9 + x + c * x**3


def cubic_dbc(amplitude=0.5, c=0.0012):
    # x + c x^3 on a sine of amplitude A: third harmonic c A^3 / 4 against A + 3 c A^3 / 4
    return 20 * np.log10(c * amplitude**3 / 4 / (amplitude + 3 * c * amplitude**3 / 4))


def test_cubic_reads_at_its_bin():
    frequency, dbc, hd3_dbc = spectrum.spectrum(cubic_tone())
    assert frequency.size == 33
    assert frequency[4] == pytest.approx(500.0)
    assert frequency[12] == pytest.approx(1500.0)
    assert frequency[-1] == pytest.approx(4000.0)
    assert dbc[4] == pytest.approx(0.0, abs=1e-9)
    assert dbc[12] == pytest.approx(cubic_dbc(), abs=0.01)
    assert hd3_dbc == pytest.approx(cubic_dbc(), abs=0.01)

    # the Hann window spreads each tone over three bins, the side bins 6 dB down
    assert dbc[11] == pytest.approx(cubic_dbc() - 6.02, abs=0.05)
    assert dbc[13] == pytest.approx(cubic_dbc() - 6.02, abs=0.05)
    assert np.argmax(dbc[6:]) + 6 == 12


def test_larger_cubic_reads_higher():
    _, dbc, _ = spectrum.spectrum(cubic_tone(c=0.012))
    assert dbc[12] == pytest.approx(cubic_dbc(c=0.012), abs=0.01)
    assert dbc[12] - spectrum.spectrum(cubic_tone())[1][12] == pytest.approx(20.0, abs=0.05)


def test_agrees_with_the_hd3_figure():
    # a second harmonic and a start transient, as the bench leaves them
    n = np.arange(64)
    x = cubic_tone() + 0.02 * np.sin(4 * np.pi * F * n / FS) + 0.01 * np.exp(-n / 20)
    _, dbc, hd3_dbc = spectrum.spectrum(x)
    assert hd3_dbc == tone.hd3(x)[0]
    assert dbc[12] == pytest.approx(hd3_dbc, abs=0.5)


@pytest.mark.parametrize("samples", [cubic_tone(count=63), np.full(64, 0.9), np.append(cubic_tone(count=63), np.nan)])
def test_bad_capture_raises(samples):
    with pytest.raises(ValueError):
        spectrum.spectrum(samples)


def tone_run(path, third):
    """A wrdata run with clk as the harness drives it and B holding each sample from the rise to 1 ns past the
    fall; p2 carries a different tone."""
    first = int(np.floor(23.5e-6 / PERIOD))
    periods = np.arange(first, int(32.2e-6 / PERIOD)) * PERIOD
    offsets = np.array([0, 0.5e-9, 62.5e-9, 63e-9, 63.75e-9, 64e-9, 124e-9])
    time = (periods[:, None] + offsets[None, :]).ravel()
    n = np.floor(time / PERIOD + 1e-9)
    phase = 2 * np.pi * F * n * PERIOD + 0.4
    p1 = 0.5 * np.sin(phase) + third * 0.5 * np.sin(3 * phase)
    p2 = 0.3 * np.sin(phase) + 0.05 * np.sin(3 * phase)
    in_p1 = np.tile(offsets <= 63.75e-9, periods.size)
    value = np.where(in_p1, p1, p2)
    clock = np.interp(time - n * PERIOD, [0, 0.5e-9, 62.5e-9, 63e-9, PERIOD], [0, 1.8, 1.8, 0, 0])
    np.savetxt(path, np.column_stack([time, clock, time, 0.9 + value / 2, time, 0.9 - value / 2]), fmt="%.12e")


def test_plot_from_a_run(tmp_path):
    path, out = tmp_path / "tt" / "tone.txt", tmp_path / "hd3.png"
    path.parent.mkdir()
    tone_run(path, 10 ** (-75 / 20))
    assert spectrum.draw(path, out) == pytest.approx(-75.0, abs=0.01)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < out.stat().st_size < 200_000


def test_capture_window_is_the_tone_window():
    assert benchpost.TONE_START == pytest.approx(18e-6)
    assert benchpost.TONE_SAMPLES == 64


def run_main(*args):
    return subprocess.run([sys.executable, "-m", "isebiq.spectrum", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_or_garbled_run_fails(tmp_path):
    out = tmp_path / "hd3.png"
    assert run_main(tmp_path / "tone.txt", out).returncode == 1
    result = run_main(CASES / "spectrum_garbled.txt", out)
    assert result.returncode == 1 and "not numeric" in result.stderr
    assert not out.exists()
    assert run_main(out).returncode == 2
