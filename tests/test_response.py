import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from isebiq import response
from isebiq.noise import D, K1, K2

CASES = Path(__file__).parent / "cases"
FS = 8e6
PERIOD = 1 / FS
STEP = 1e-9
P1_LAG = 3e-9
EDGE = 0.5e-9
STOP = 40.2e-6
AMPLITUDE = 0.2
COMMAND = "signoff sim benches/extra.toml response --corner tt"


def sample_instants(n):
    # on the 1 ns grid, clk's falling edge crosses mid-swing 62.5 ns into each period
    return n * PERIOD + PERIOD / 2


def tone(frequency, gain_db, phase_deg, remnant):
    """B in p1 for period n: the tone at the sampling instant plus a natural response decaying from 12 us."""
    def in_p1(n):
        t = sample_instants(n)
        out = AMPLITUDE * 10 ** (gain_db / 20) * np.sin(2 * np.pi * frequency * t + np.radians(phase_deg))
        decay = np.exp(-np.maximum(t - 12e-6, 0) / 3.2e-6)
        return out + remnant * AMPLITUDE * decay * np.sin(2 * np.pi * 497e3 * t + 1.0) + 0.012
    return in_p1


def write_run(path, frequency, in_p1, in_p2=None, stop=STOP, swap=False):
    """A wrdata file with vector names: clk, B holding one value in p1 and another in p2, and the source."""
    time = np.arange(0, stop, STEP)
    period, phase = np.divmod(time, PERIOD)
    high = (phase >= P1_LAG) & (phase < PERIOD / 2 + P1_LAG)
    clock = np.interp(phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, 1.8, 1.8, 0, 0])
    other = in_p2 if in_p2 else (lambda n: -0.3 + 0 * n)
    b = np.where(high, in_p1(period), other(period))
    source = AMPLITUDE * np.sin(2 * np.pi * frequency * time)
    inps, inns = 0.9 + source / 2, 0.9 - source / 2
    if swap:
        inps, inns = inns, inps
    names = ["v(clk)", "v(bpp)", "v(bpn)", "v(inps)", "v(inns)"]
    columns = [time, clock, time, 0.9 + b / 2, time, 0.9 - b / 2, time, inps, time, inns]
    header = " ".join(f"time {name}" for name in names)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


@pytest.mark.parametrize("frequency, gain_db, phase_deg", [
    (460e3, -5.3, 61.0),
    (500e3, 0.4, -8.0),
    (560e3, -8.9, -118.0),
])
def test_known_gain_and_phase_with_remnant(tmp_path, frequency, gain_db, phase_deg):
    path = tmp_path / "response.txt"
    write_run(path, frequency, tone(frequency, gain_db, phase_deg, remnant=0.5),
              in_p2=tone(frequency, gain_db + 6, phase_deg + 90, remnant=0.0))
    figures = response.response(path, frequency)
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(phase_deg, abs=0.05)
    assert figures["vin_vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-4)
    assert figures["fit_khz"] == pytest.approx(frequency / 1e3)


def test_swapped_input_reads_half_a_turn_off(tmp_path):
    path = tmp_path / "response.txt"
    write_run(path, 480e3, tone(480e3, -2.0, 30.0, remnant=0.0), swap=True)
    figures = response.response(path, 480e3)
    assert figures["gain_db"] == pytest.approx(-2.0, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(-150.0, abs=0.05)


def test_lagging_phase_keeps_its_sign():
    t = np.arange(64) / FS
    amplitude, phase, offset, residual = response.fit_tone(t, 0.3 * np.sin(2 * np.pi * 520e3 * t - 0.7) + 0.05, 520e3)
    assert (amplitude, phase, offset) == pytest.approx((0.3, -0.7, 0.05), abs=1e-9)
    assert residual < 1e-12


def test_phase_wraps_into_one_turn():
    t = np.arange(64) / FS
    source = np.sin(2 * np.pi * 490e3 * t + 3.0)
    output = 0.5 * np.sin(2 * np.pi * 490e3 * t - 3.0)
    figures = response.transfer(t, source, output, 490e3)
    assert figures["phase_deg"] == pytest.approx(math.degrees(2 * math.pi - 6.0), abs=1e-6)


@pytest.mark.parametrize("frequency", [495e3, -490e3, 0.0, math.nan])
def test_wrong_frequency_fails(tmp_path, frequency):
    path = tmp_path / "response.txt"
    write_run(path, 490e3, tone(490e3, -0.5, 10.0, remnant=0.0))
    with pytest.raises(ValueError):
        response.response(path, frequency)


def test_no_output_tone_fails(tmp_path):
    path = tmp_path / "response.txt"
    write_run(path, 490e3, lambda n: 0.01 + 0 * n)
    with pytest.raises(ValueError):
        response.response(path, 490e3)


def test_output_that_is_no_tone_fails():
    t = np.arange(64) / FS
    source = np.sin(2 * np.pi * 490e3 * t)
    output = np.sign(np.sin(2 * np.pi * 1.3e6 * t)) * 0.2 + 0.1 * np.sin(2 * np.pi * 490e3 * t)
    with pytest.raises(ValueError):
        response.transfer(t, source, output, 490e3)


def test_short_run_fails(tmp_path):
    path = tmp_path / "response.txt"
    write_run(path, 490e3, tone(490e3, 0.0, 0.0, remnant=0.0), stop=36e-6)
    with pytest.raises(ValueError):
        response.response(path, 490e3)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        response.response(tmp_path / "response.txt", 490e3)


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "response.txt"
    write_run(path, 490e3, tone(490e3, 0.0, 0.0, remnant=0.0))
    lines = path.read_text().splitlines()
    lines[len(lines) * 4 // 5] = lines[len(lines) * 4 // 5].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        response.response(path, 490e3)


def ideal_capture(frequency, settle):
    """The plan's biquad recursion driven as the deck does: B and the input at the capture's instants."""
    n = np.arange(int((12e-6 + settle + 8e-6) * FS) + 1)
    t = n / FS
    vin = 0.2 * np.clip((t - 8e-6) / 4e-6, 0, 1) * np.sin(2 * np.pi * frequency * np.maximum(t - 8e-6, 0))
    bp, lp = np.zeros(n.size), 0.0
    for i in range(1, n.size):
        bp[i] = (1 - D) * bp[i - 1] + K1 * lp + 0.07408 * vin[i - 1]
        lp -= K2 * bp[i]
    start = int(round((12e-6 + settle) * FS))
    return t[start:start + 64], vin[start:start + 64], bp[start:start + 64]


@pytest.mark.parametrize("frequency", [400e3, 480e3, 500e3, 520e3, 600e3])
def test_capture_after_the_ramp_reads_the_settled_response(frequency):
    # 20 us after the ramp, as the deck captures, against a capture 200 us after it
    read = response.transfer(*ideal_capture(frequency, response.CAPTURE_START - 12e-6), frequency)
    settled = response.transfer(*ideal_capture(frequency, 200e-6), frequency)
    assert read["gain_db"] == pytest.approx(settled["gain_db"], abs=0.005)
    assert read["phase_deg"] == pytest.approx(settled["phase_deg"], abs=0.05)


def test_run_frequency_from_the_log():
    assert response.run_frequency(CASES / "response_run.log") == pytest.approx(490e3)


@pytest.mark.parametrize("text", ["", "ftone_hz = 4.9e5\nftone_hz = 4.9e5\n", "ftone_hz = failed\n",
                                  "ftone_hz = 9e6\n"])
def test_bad_run_frequency_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        response.run_frequency(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError):
        response.run_frequency(tmp_path / "run.log")


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "response.txt", 490e3, tone(490e3, -0.7, 12.0, remnant=0.0))
    shutil.copy(CASES / "response_run.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert response.main(["post"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(-0.7, abs=0.01)
    assert float(printed["phase_deg"]) == pytest.approx(12.0, abs=0.05)


def sweep_run(root, khz, post=None, said=None):
    """signoff's --out folder for one frequency, with its post log, and the log of its stdout."""
    folder = root / f"{khz:g}"
    point = folder / "spec" / "response" / f"tt_ftone_{khz * 1e3:.1f}"
    point.mkdir(parents=True)
    shutil.copy(CASES / "spread_cells.spice", point / "cells.spice")
    if post:
        shutil.copy(CASES / post, point / "post.log")
    if said:
        (root / f"{khz:g}.log").write_text(said)
    return f"{khz:g}={folder}"


def test_table_of_a_sweep(tmp_path):
    runs = [sweep_run(tmp_path, 490, "response_post.log")]
    markdown, picture = tmp_path / "response.md", tmp_path / "response.png"
    assert response.main(["table", "--command", COMMAND, str(markdown), str(picture), *runs]) == 0
    text = markdown.read_text()
    assert "| 490 | 0.748 | -8.19 | 0.436 |" in text
    assert "int_bp as extracted by Magic, with clkgen and ota_fc from their schematics." in " ".join(text.split())
    assert picture.stat().st_size > 0


def test_failed_run_is_listed_and_fails(tmp_path):
    runs = [sweep_run(tmp_path, 490, "response_post.log"),
            sweep_run(tmp_path, 510, said="response tt ftone=510000.0: ngspice: Timestep too small; see run.log\n")]
    markdown, picture = tmp_path / "response.md", tmp_path / "response.png"
    assert response.main(["table", "--command", COMMAND, str(markdown), str(picture), *runs]) == 1
    text = markdown.read_text()
    assert "| 510 | failed: response tt ftone=510000.0: ngspice: Timestep too small" in text
    assert "| 490 | 0.748 |" in text


def test_run_at_another_frequency_fails(tmp_path):
    runs = [sweep_run(tmp_path, 500, "response_post.log")]
    markdown, picture = tmp_path / "response.md", tmp_path / "response.png"
    assert response.main(["table", "--command", COMMAND, str(markdown), str(picture), *runs]) == 1
    assert "ran at 490 kHz, not 500 kHz" in markdown.read_text()
    assert not picture.exists()


def test_garbled_post_log_fails(tmp_path):
    runs = [sweep_run(tmp_path, 490, "response_post_garbled.log")]
    markdown, picture = tmp_path / "response.md", tmp_path / "response.png"
    assert response.main(["table", "--command", COMMAND, str(markdown), str(picture), *runs]) == 1
    assert "| 490 | failed:" in markdown.read_text()


@pytest.mark.parametrize("run", ["490", "=build/response/490", "abc=build/response/490", "-490=x"])
def test_bad_run_argument_fails(tmp_path, run):
    with pytest.raises(SystemExit):
        response.main(["table", "--command", COMMAND, str(tmp_path / "a.md"), str(tmp_path / "a.png"), run])


def test_netlists_of_a_run():
    expected = "int_bp as extracted by Magic, with clkgen and ota_fc from their schematics"
    assert response.netlists(CASES / "spread_cells.spice") == expected


def test_netlists_of_a_run_with_merged_fingers(tmp_path):
    text = (CASES / "spread_cells.spice").read_text().replace("extracted by Magic", "extracted by the project")
    (tmp_path / "cells.spice").write_text(text)
    expected = "int_bp as extracted by Magic with its parallel fingers merged, with clkgen and ota_fc from their schematics"
    assert response.netlists(tmp_path / "cells.spice") == expected


def test_run_without_cells_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench response\n")
    with pytest.raises(ValueError):
        response.netlists(tmp_path / "cells.spice")
