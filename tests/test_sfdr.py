import numpy as np
import pytest

from conftest import run_script, write_wrdata
from sfdr import circuit_spur_dbc, resample, sfdr_db, tone_codes
from wrdata import DataError

PERIOD = 4e-9
POINTS = 4096
SPUR_50DB = 10 ** (-50 / 20)
SPUR_55DB = 10 ** (-55 / 20)


def tones(*components):
    n = np.arange(POINTS)
    return sum(amplitude * np.sin(2 * np.pi * k * n / POINTS + 0.3 * k) for k, amplitude in components)


def staircase_file(path, codes, t0, periods, edge=1e-12):
    # each code held for one period, with a short linear edge at every clock
    time = np.repeat(t0 + PERIOD * np.arange(periods), 2) + np.tile([edge, PERIOD], periods)
    level = np.repeat(np.resize(codes, periods), 2) * 0.8e-3
    return write_wrdata(path, ["time", "v(outp)", "v(outn)"], time, 3.3 - level, 3.1 + level)


# spectrum
def test_harmonic_50_db_down():
    assert sfdr_db(tones((11, 1.0), (33, SPUR_50DB))) == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("low, high", [(SPUR_50DB, SPUR_55DB), (SPUR_55DB, SPUR_50DB)])
def test_largest_spur_either_side_of_tone(low, high):
    assert sfdr_db(tones((11, 1.0), (5, low), (33, high))) == pytest.approx(50.0, abs=1e-6)


def test_bins_outside_1_to_64_ignored():
    samples = tones((11, 1.0), (64, SPUR_50DB), (65, 0.1)) + 5.0
    assert sfdr_db(samples) == pytest.approx(50.0, abs=1e-6)


def test_other_tone_bin():
    samples = tones((49, 1.0), (11, SPUR_55DB), (60, SPUR_50DB))
    assert sfdr_db(samples, tone_bin=49) == pytest.approx(50.0, abs=1e-6)


def test_sign_flip_does_not_matter():
    samples = tones((11, 1.0), (22, SPUR_50DB))
    assert sfdr_db(-samples) == pytest.approx(sfdr_db(samples), abs=1e-9)


# stimulus and quantization limits
def test_tone_codes_span_full_scale():
    codes = tone_codes(11)
    assert codes.shape == (128,)
    assert codes.min() == 0 and codes.max() == 255
    assert list(codes[:4]) == [128, 193, 240, 255]


@pytest.mark.parametrize("cycles, limit", [(11, 58.9), (49, 56.7)])
def test_quantization_limit(cycles, limit):
    staircase = np.repeat(tone_codes(cycles), 32)
    assert sfdr_db(staircase, cycles) == pytest.approx(limit, abs=0.1)


def test_quantization_limit_from_file(tmp_path):
    # the tone starts at t0 after two periods of a full-scale code that no coherent tone contains
    t0 = 2 * PERIOD
    codes = np.concatenate(([255, 255], tone_codes(11), [128]))
    path = staircase_file(tmp_path / "tone.txt", codes, 0.0, codes.size)
    lines = run_script("tools/sfdr.py", path, "--t0", t0 + 2e-12).stdout.splitlines()
    assert lines[0] == "sfdr_dbc = 58.86"
    assert lines[1].startswith("circuit_spur_dbc = ") and float(lines[1].split("=")[1]) < -100


# resampling
def test_resample_non_uniform_steps(tmp_path):
    t0 = 100e-9
    time = np.cumsum(np.tile([3e-12, 11e-12, 7e-12], 30000))
    signal = lambda t: np.sin(2 * np.pi * 11 * (t - t0) / (128 * PERIOD)) + SPUR_50DB * np.cos(
        2 * np.pi * 41 * (t - t0) / (128 * PERIOD))
    path = write_wrdata(tmp_path / "tone.txt", ["time", "v(outp)", "v(outn)"], time, signal(time) / 2, -signal(time) / 2)
    result = run_script("tools/sfdr.py", path, "--t0", t0, "--name", "sfdr_test_dbc", "--spur-name", "spur_test_dbc")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "sfdr_test_dbc = 50.00"
    assert lines[1].startswith("spur_test_dbc = ") and lines[2] == "spur_test_bin = 41"


def test_window_not_covered():
    time = np.linspace(0, 600e-9, 1201)
    with pytest.raises(DataError, match="window needs"):
        resample(time, np.sin(time), 100e-9, PERIOD)
    assert resample(time, time, 0.0, PERIOD)[-1] == pytest.approx(512e-9 - PERIOD / 32)


# command line refusals
def test_window_past_end_of_file(tmp_path):
    path = staircase_file(tmp_path / "tone.txt", tone_codes(11), 0.0, 130)
    result = run_script("tools/sfdr.py", path, "--t0", 10e-9)
    assert result.returncode != 0 and result.stdout == ""
    assert "window needs" in result.stderr


def test_missing_file(tmp_path):
    result = run_script("tools/sfdr.py", tmp_path / "absent.txt", "--t0", 0)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_bad_file(bad_file):
    result = run_script("tools/sfdr.py", bad_file, "--t0", 0)
    assert result.returncode != 0 and result.stdout == ""
    assert bad_file.name in result.stderr


def test_bin_out_of_range(tmp_path):
    path = staircase_file(tmp_path / "tone.txt", tone_codes(11), 0.0, 130)
    result = run_script("tools/sfdr.py", path, "--t0", 0, "--bin", 65)
    assert result.returncode != 0 and "--bin" in result.stderr


# circuit-only spur
def delayed_ideal(codes, periods_late, gain=1.0, offset=0.0):
    ideal = np.repeat(np.asarray(codes, dtype=float), 32)
    spectrum = np.fft.rfft(ideal)
    bins = np.arange(spectrum.size)
    shifted = np.fft.irfft(spectrum * np.exp(-2j * np.pi * bins * periods_late * 32 / ideal.size), ideal.size)
    return gain * shifted + offset


def with_spurs(samples, *spurs, tone=11):
    n = np.arange(samples.size)
    carrier = 2 * np.abs(np.fft.rfft(samples)[tone]) / samples.size
    return samples + sum(carrier * 10 ** (dbc / 20) * np.sin(2 * np.pi * k * n / samples.size + 0.4) for k, dbc in spurs)


@pytest.mark.parametrize("cycles", [11, 49])
@pytest.mark.parametrize("periods_late", [0.37, 2.63, 5.81, 97.02])
def test_ideal_hold_leaves_no_spur(cycles, periods_late):
    # at 49 cycles a delay one tone period off the true one fits the tone almost as well and leaves the
    # quantization pattern misaligned at about -52 dBc, which a grid of quarter samples used to settle on
    samples = delayed_ideal(tone_codes(cycles), periods_late, gain=-0.8e-3, offset=3.2)
    spur, _ = circuit_spur_dbc(samples, tone_codes(cycles), cycles)
    assert spur < -200


@pytest.mark.parametrize("gain", [0.8e-3, -0.8e-3])
def test_known_spur_at_the_high_tone(gain):
    samples = with_spurs(delayed_ideal(tone_codes(49), 5.81, gain=gain, offset=3.2), (19, -70.0), tone=49)
    spur, where = circuit_spur_dbc(samples, tone_codes(49), 49)
    assert spur == pytest.approx(-70.0, abs=0.05) and where == 19


def test_known_spur_through_gain_and_delay():
    samples = with_spurs(delayed_ideal(tone_codes(11), 1.43, gain=-0.8e-3, offset=3.2), (22, -80.0))
    spur, where = circuit_spur_dbc(samples, tone_codes(11))
    assert spur == pytest.approx(-80.0, abs=0.05) and where == 22


def test_spur_twice_as_large():
    samples = with_spurs(delayed_ideal(tone_codes(11), 1.43), (22, -80.0 + 20 * np.log10(2)))
    assert circuit_spur_dbc(samples, tone_codes(11))[0] == pytest.approx(-73.98, abs=0.05)


@pytest.mark.parametrize("low, high", [(5, 33), (33, 5)])
def test_largest_circuit_spur_either_order(low, high):
    samples = with_spurs(delayed_ideal(tone_codes(11), 1.43), (low, -85.0), (high, -75.0))
    assert circuit_spur_dbc(samples, tone_codes(11)) == (pytest.approx(-75.0, abs=0.05), high)


def test_quantization_is_not_a_circuit_spur():
    # a sine in place of the held codes differs from them by the quantization spurs
    n = np.arange(128 * 32)
    sine = 127.5 * np.sin(2 * np.pi * 11 * (n // 32) / 128)
    spur, _ = circuit_spur_dbc(sine, tone_codes(11))
    assert -66 < spur < -50


def test_spur_record_of_wrong_length():
    with pytest.raises(ValueError, match="does not hold"):
        circuit_spur_dbc(np.zeros(100 * 32), tone_codes(11))


# at 95.70 MHz the grid point next to the true delay could lose to one a whole tone period away, which
# left the quantization pattern as a false spur of -52 dBc in bin 19 at about half of these delays
@pytest.mark.parametrize("periods_late", [0.02, 0.05, 0.09, 0.12, 0.16, 0.31, 0.47, 0.66, 0.83, 3.55])
def test_known_spur_at_95_mhz_at_any_delay(periods_late):
    samples = with_spurs(delayed_ideal(tone_codes(49), periods_late, gain=-0.8e-3, offset=3.2), (33, -75.0),
                         tone=49)
    spur, where = circuit_spur_dbc(samples, tone_codes(49), 49)
    assert spur == pytest.approx(-75.0, abs=0.05) and where == 33
