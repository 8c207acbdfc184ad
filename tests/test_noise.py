import math

import numpy as np
import pytest

from conftest import run_script, write_wrdata
from noise import band_power, density_at, measure, snr_db
from wrdata import DataError

FREQUENCY = 1.25e3 * 10 ** (np.arange(101) / 20)


def parts_file(path, total):
    path.write_text(f"onoise_total = {total:.10e}\nonoise_total_rtermp = 1.0e-06\n")
    return path


# integration
def test_white_noise():
    density = np.full(FREQUENCY.size, 2e-9)
    assert band_power(FREQUENCY, density) == pytest.approx(4e-18 * (125e6 - 1.25e3), rel=1e-9)


def test_flicker_noise():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert band_power(FREQUENCY, density) == pytest.approx(1e-12 * math.log(1e5), rel=1e-9)


def test_steep_roll_off():
    # one segment of density squared falling as 1/f^2
    power = band_power([1e6, 2e6], [1e-9, 0.5e-9])
    assert power == pytest.approx(1e-18 * 1e6 * (1 - 0.5), rel=1e-9)


@pytest.mark.parametrize("frequency", [[1e3, 1e3, 2e3], [2e3, 1e3, 3e3], [1e3]])
def test_bad_sweep(frequency):
    with pytest.raises(DataError):
        band_power(frequency, np.ones(len(frequency)))


def test_negative_density():
    with pytest.raises(DataError):
        band_power([1e3, 2e3], [1e-9, -1e-9])


def test_spot_density_between_points():
    assert density_at([1e6, 1e8], [1e-8, 1e-9], 1e7) == pytest.approx(10 ** -8.5, rel=1e-9)


def test_spot_outside_sweep():
    with pytest.raises(DataError):
        density_at([1e6, 1e8], [1e-8, 1e-9], 2e8)


# signal to noise
def test_snr_of_a_known_pair():
    # 0.4 V peak to peak is 141.4 mV rms; 141.4 uV of noise is 60 dB below
    assert snr_db(0.4, 0.4 / (2 * math.sqrt(2)) * 1e-3) == pytest.approx(60.0, abs=1e-9)


def test_snr_doubles_noise():
    assert snr_db(0.4, 2e-4) - snr_db(0.4, 4e-4) == pytest.approx(20 * math.log10(2), abs=1e-9)


# files
def white_case(tmp_path, density=2e-9, total=None):
    spectrum = write_wrdata(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"],
                            FREQUENCY, np.full(FREQUENCY.size, density))
    rms = density * math.sqrt(125e6 - 1.25e3)
    parts = parts_file(tmp_path / "parts.txt", rms if total is None else total)
    return spectrum, parts, rms


def test_measure_white(tmp_path):
    spectrum, parts, rms = white_case(tmp_path)
    figures = measure(spectrum, parts, 125e6, 100e6, 0.4)
    assert figures["noise_rms_uv"] == pytest.approx(rms * 1e6, rel=1e-6)
    assert figures["noise_spot_nv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["noise_spot_pa"] == pytest.approx(40.0, rel=1e-6)
    assert figures["noise_average_nv"] == pytest.approx(2.0, rel=1e-6)


def test_negative_device_noise_caught(tmp_path):
    # ngspice's total of the parts above the summed spectrum
    spectrum, parts, _ = white_case(tmp_path, total=2 * 2e-9 * math.sqrt(125e6))
    with pytest.raises(DataError, match="negative"):
        measure(spectrum, parts, 125e6, 100e6, 0.4)


def test_sweep_short_of_band(tmp_path):
    spectrum, parts, _ = white_case(tmp_path)
    with pytest.raises(DataError, match="ends at"):
        measure(spectrum, parts, 250e6, 100e6, 0.4)


def test_script_prints_figures(tmp_path):
    spectrum, parts, _ = white_case(tmp_path)
    done = run_script("tools/noise.py", spectrum, "--parts", parts)
    assert done.returncode == 0, done.stderr
    assert "noise_spot_nv = 2" in done.stdout
    assert "snr_db = " in done.stdout


def test_script_prefix(tmp_path):
    spectrum, parts, _ = white_case(tmp_path)
    done = run_script("tools/noise.py", spectrum, "--parts", parts, "--prefix", "mid_")
    assert done.returncode == 0, done.stderr
    assert all(line.startswith("mid_noise_") or line.startswith("mid_snr_") for line in done.stdout.splitlines())


def test_script_missing_parts(tmp_path):
    spectrum, _, _ = white_case(tmp_path)
    done = run_script("tools/noise.py", spectrum, "--parts", tmp_path / "absent.txt")
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_script_garbled_total(tmp_path):
    spectrum, parts, _ = white_case(tmp_path)
    parts.write_text("onoise_total = nan\n")
    done = run_script("tools/noise.py", spectrum, "--parts", parts)
    assert done.returncode == 1


def test_script_bad_files(tmp_path, bad_file):
    _, parts, _ = white_case(tmp_path)
    done = run_script("tools/noise.py", bad_file, "--parts", parts)
    assert done.returncode == 1
    assert done.stdout == ""


def test_script_wrong_columns(tmp_path):
    _, parts, _ = white_case(tmp_path)
    spectrum = write_wrdata(tmp_path / "other.dat", ["time", "v(outp)"], FREQUENCY, FREQUENCY)
    done = run_script("tools/noise.py", spectrum, "--parts", parts)
    assert done.returncode == 1
