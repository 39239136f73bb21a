import numpy as np
import pytest

from isebiq import benchpost

PERIOD = 125e-9
STEP = 0.5e-9
P1_LAG = 3e-9


def damped(n, f0, q):
    sigma = np.pi * f0 / q
    t = n * PERIOD
    return np.exp(-sigma * t) * np.cos(2 * np.pi * f0 * np.sqrt(1 - 1 / (4 * q * q)) * t)


def write_run(path, in_p1, in_p2, stop, stimulus=None):
    """A wrdata file: clk high in the first half period, B holding one value in p1 and another in p2, and
    the differential input stimulus(time) where one is given.

    p1 follows clk 3 ns late, as clkgen's p1 does, so B still holds its p1 value at clk's falling edge.
    """
    time = np.arange(0, stop, STEP)
    period, phase = np.divmod(time, PERIOD)
    high = (phase >= P1_LAG) & (phase < PERIOD / 2 + P1_LAG)
    edge = 0.5e-9
    clock = np.interp(phase, [0, edge, PERIOD / 2, PERIOD / 2 + edge, PERIOD], [0, 1.8, 1.8, 0, 0])
    b = np.where(high, in_p1(period), in_p2(period))
    columns = [time, clock, time, 0.9 + b / 2, time, 0.9 - b / 2]
    if stimulus is not None:
        columns += [time, 0.9 + stimulus(time) / 2, time, 0.9 - stimulus(time) / 2]
    np.savetxt(path, np.column_stack(columns))


def ring_from(start):
    first = int(np.ceil(start / PERIOD))
    return lambda n, f0, q: np.where(n >= first, 0.5 * damped(n - first, f0, q), 0.0)


def test_ringdown_reads_p1_values(tmp_path):
    ring = ring_from(benchpost.RING_START)
    path = tmp_path / "ringdown.txt"
    write_run(path, lambda n: ring(n, 500e3, 5.0) + 0.01, lambda n: ring(n, 400e3, 2.0), 16.4e-6)
    figures = benchpost.ringdown_figures(path)
    assert figures["f0_khz"] == pytest.approx(500.0, rel=2e-3)
    assert figures["q"] == pytest.approx(5.0, rel=5e-3)


def test_ringdown_ignores_p2_values(tmp_path):
    # the same run with the phases swapped must read the other ring
    ring = ring_from(benchpost.RING_START)
    path = tmp_path / "ringdown.txt"
    write_run(path, lambda n: ring(n, 400e3, 2.0), lambda n: ring(n, 500e3, 5.0), 16.4e-6)
    assert benchpost.ringdown_figures(path)["f0_khz"] == pytest.approx(400.0, rel=5e-3)


def tone(n, third, amplitude=0.55):
    phase = 2 * np.pi * 500e3 * n * PERIOD
    return amplitude * np.sin(phase) + third * amplitude * np.sin(3 * phase)


def source(time):
    return 0.25 * np.sin(2 * np.pi * 500e3 * time + 0.3)


def test_tone_reads_p1_values(tmp_path):
    # p2 holds a tone of another size and harmonic, which a swapped edge would read
    path = tmp_path / "tone.txt"
    write_run(path, lambda n: tone(n, 10 ** (-70 / 20)), lambda n: tone(n, 10 ** (-40 / 20), 0.3), 32.2e-6, source)
    figures = benchpost.tone_figures(path)
    assert figures["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert figures["vout_vpp"] == pytest.approx(1.1, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.55 / 0.25), abs=0.01)


def test_gain_is_output_over_input(tmp_path):
    path = tmp_path / "tone.txt"
    write_run(path, lambda n: tone(n, 1e-4, 0.125), lambda n: tone(n, 1e-4, 0.125), 32.2e-6, source)
    assert benchpost.tone_figures(path)["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_tone_without_input_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_run(path, lambda n: tone(n, 1e-3), lambda n: tone(n, 1e-3), 32.2e-6)
    with pytest.raises(ValueError):
        benchpost.tone_figures(path)


def test_tone_window_starts_after_settling(tmp_path):
    # the capture must begin 16 us after the ramp that starts at 2 us, not earlier
    first = int(np.ceil(benchpost.TONE_START / PERIOD))
    assert benchpost.TONE_START == pytest.approx(18e-6)

    def in_p1(n):
        return np.where(n >= first, tone(n, 10 ** (-70 / 20)), tone(n, 10 ** (-30 / 20)))

    path = tmp_path / "tone.txt"
    write_run(path, in_p1, in_p1, 32.2e-6, source)
    assert benchpost.tone_figures(path)["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)


def test_capture_span():
    first, last = benchpost.capture_span()
    assert first == benchpost.TONE_START
    assert last - first == pytest.approx(64 * PERIOD)


def test_ringdown_window_starts_after_the_burst():
    assert benchpost.RING_START > 6.1e-6
    assert benchpost.RING_START + benchpost.RING_SAMPLES * PERIOD < 16.4e-6


def test_short_run_fails(tmp_path):
    path = tmp_path / "ringdown.txt"
    write_run(path, lambda n: 0 * n, lambda n: 0 * n, 8e-6)
    with pytest.raises(ValueError):
        benchpost.ringdown_figures(path)


@pytest.mark.parametrize("measure", [benchpost.ringdown_figures, benchpost.tone_figures])
def test_missing_run_fails(tmp_path, measure):
    with pytest.raises(ValueError):
        measure(tmp_path / "run.txt")


def test_short_tone_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_run(path, lambda n: tone(n, 1e-3), lambda n: tone(n, 1e-3), 25e-6, source)
    with pytest.raises(ValueError):
        benchpost.tone_figures(path)


def test_garbled_tone_fails(tmp_path):
    path = tmp_path / "tone.txt"
    write_run(path, lambda n: tone(n, 1e-3), lambda n: tone(n, 1e-3), 32.2e-6, source)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "2.4e-05 0.0 2.4e-05 nan 2.4e-05 0.9 2.4e-05 0.9 2.4e-05 0.9"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        benchpost.tone_figures(path)


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["benchpost", "ringdown"]) == 1
    assert benchpost.main(["benchpost", "nothing"]) == 2
