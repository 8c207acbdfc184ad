import numpy as np
import pytest

from conftest import run_script, write_wrdata
from code_errors import code_errors
from wrdata import DataError

PERIOD = 4e-9
CODES = [0, 255, 0, 127, 128, 16, 255]


def staircase(codes, lsb_volts, first=6e-9, offset=3.1, shift=None):
    """each code held for one period around its sample instant; the outp side falls with the code"""
    time = np.linspace(0, first + PERIOD * len(codes), 4000)
    index = np.clip(np.floor((time - first) / PERIOD + 0.5).astype(int), 0, len(codes) - 1)
    levels = np.array(codes, dtype=float)
    if shift:
        levels[shift[0]] += shift[1]
    return time, offset - lsb_volts * levels[index]


def test_clean_staircase_has_no_errors():
    time, value = staircase(CODES, 1e-3)
    assert code_errors(time, value, CODES, 6e-9, PERIOD) == (0, pytest.approx(0, abs=1e-9))


@pytest.mark.parametrize("shift, expected", [(0.4, 0), (0.6, 1), (-0.6, 1)])
def test_one_code_off_by_a_known_amount(shift, expected):
    time, value = staircase(CODES, 1e-3, shift=(3, shift))
    errors, worst = code_errors(time, value, CODES, 6e-9, PERIOD)
    assert errors == expected
    assert worst == pytest.approx(abs(shift), rel=1e-6)


def test_sampling_a_period_late_is_caught():
    time, value = staircase(CODES, 1e-3)
    errors, _ = code_errors(time, value, CODES, 6e-9 + PERIOD, PERIOD)
    assert errors > 0


def test_samples_beyond_the_data_fail():
    time, value = staircase(CODES, 1e-3)
    with pytest.raises(DataError):
        code_errors(time, value, CODES, 6e-9 + 2 * PERIOD, PERIOD)


def test_sign_of_the_output_does_not_matter():
    time, value = staircase(CODES, -1e-3)
    assert code_errors(time, value, CODES, 6e-9, PERIOD)[0] == 0


def test_command_reports_count(tmp_path):
    time, value = staircase(CODES, 1e-3, shift=(4, 0.7))
    data = write_wrdata(tmp_path / "run.dat", ["time", "v(outp)", "v(outn)"], time, value, np.full_like(time, 3.0))
    (tmp_path / "run.codes").write_text("".join(f"{c}\n" for c in CODES))
    done = run_script("tools/code_errors.py", data, "--codes", tmp_path / "run.codes", "--first", 6e-9)
    assert done.returncode == 0, done.stderr
    assert "code_errors = 1" in done.stdout.split("\n")


@pytest.mark.parametrize("codes_text", ["0\n255\n300\n", "0\n12\n", "0\nx\n255\n"])
def test_bad_code_list_fails(tmp_path, codes_text):
    time, value = staircase(CODES, 1e-3)
    data = write_wrdata(tmp_path / "run.dat", ["time", "v(outp)", "v(outn)"], time, value, np.full_like(time, 3.0))
    (tmp_path / "run.codes").write_text(codes_text)
    done = run_script("tools/code_errors.py", data, "--codes", tmp_path / "run.codes", "--first", 6e-9)
    assert done.returncode != 0
    assert "code_errors =" not in done.stdout


def test_missing_data_fails(tmp_path):
    (tmp_path / "run.codes").write_text("0\n255\n")
    done = run_script("tools/code_errors.py", tmp_path / "absent.dat", "--codes", tmp_path / "run.codes", "--first", 6e-9)
    assert done.returncode != 0


@pytest.mark.parametrize("first, second", [((3, 0.3), (4, -0.45)), ((3, -0.45), (4, 0.3))])
def test_worst_of_unequal_errors(first, second):
    time, value = staircase(CODES, 1e-3)
    levels = np.array(CODES, dtype=float)
    levels[first[0]] += first[1]
    levels[second[0]] += second[1]
    index = np.clip(np.floor((time - 6e-9) / PERIOD + 0.5).astype(int), 0, len(CODES) - 1)
    value = 3.1 - 1e-3 * levels[index]
    errors, worst = code_errors(time, value, CODES, 6e-9, PERIOD)
    assert errors == 0 and worst == pytest.approx(0.45, rel=1e-6)
