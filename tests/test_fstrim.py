import csv
import math

import pytest

import fstrim
from conftest import CASES, run_script
from fstrim import CodeError, CurrentError, PairError, RatioError, TargetError, TrimError, choose_code

with open(CASES / "fstrim_cases.csv", newline="") as handle:
    COMMAND_CASES = list(csv.DictReader(handle))


def readings(gain):
    return 4.0 * gain * 0.84, 4.0 * gain * 1.15


# picks: the code is the nearest integer to 100 / gain - 84
@pytest.mark.parametrize("iref_ua, untrimmed, expected", [
    (45, -0.02, 29),  # gain 0.882, 29.38
    (45, +0.03, 24),  # gain 0.927, 23.87
    (50, -0.02, 18),  # gain 0.980, 18.04
    (50, +0.03, 13),  # gain 1.030, 13.09
    (55, -0.02, 9),   # gain 1.078, 8.76
    (55, +0.03, 4),   # gain 1.133, 4.26
])
def test_pick(iref_ua, untrimmed, expected):
    low, high = readings(iref_ua / 50 * (1 + untrimmed))
    assert choose_code(0, low, 31, high) == expected
    assert choose_code(31, high, 0, low) == expected


@pytest.mark.parametrize("ideal_code, expected", [(31.4, 31), (-0.4, 0), (17.6, 18)])
def test_nearest_code_at_range_ends(ideal_code, expected):
    low, high = readings(100 / (84 + ideal_code))
    assert choose_code(0, low, 31, high) == expected


@pytest.mark.parametrize("ideal_code", [31.6, -0.6, 41.0, -4.0])
def test_target_outside_trim_range(ideal_code):
    low, high = readings(100 / (84 + ideal_code))
    with pytest.raises(TargetError):
        choose_code(0, low, 31, high)


# ratio limit: 0.4 step, one step being 1/84 or 1/115 of the ratio
@pytest.mark.parametrize("offset_steps, accepted", [(0.39, True), (-0.39, True), (0.41, False), (-0.41, False)])
def test_ratio_limit(offset_steps, accepted):
    forward = (0, 3.5, 31, 3.5 * (115 + offset_steps) / 84)
    reverse = (31, 4.6, 0, 4.6 * (84 + offset_steps) / 115)
    for case in (forward, reverse):
        if accepted:
            assert 0 <= choose_code(*case) <= 31
        else:
            with pytest.raises(RatioError):
                choose_code(*case)


@pytest.mark.parametrize("args, error", [
    ((15, 3.92, 16, 3.96), PairError),
    ((0, 3.36, 0, 3.36), PairError),
    ((0, 4.6, 31, 3.36), RatioError),
    ((0, 3.36, 31, 4600.0), RatioError),
    ((0, 3360.0, 31, 4.6), RatioError),
    ((0, math.inf, 31, 4.6), CurrentError),
    ((0, 3.36, 31, math.nan), CurrentError),
    ((0, 0.0, 31, 4.6), CurrentError),
    ((0, 3.36, 31, -4.6), CurrentError),
    ((-1, 3.32, 31, 4.6), CodeError),
    ((0, 3.36, 32, 4.64), CodeError),
    ((0, 3.36, 30.5, 4.58), CodeError),
    ((True, 3.36, 31, 4.6), CodeError),
    ((0, "3.36", 31, 4.6), CurrentError),
])
def test_refusal(args, error):
    with pytest.raises(error):
        choose_code(*args)


def test_errors_are_value_errors():
    assert all(issubclass(error, TrimError) and issubclass(error, ValueError)
               for error in (CodeError, PairError, CurrentError, RatioError, TargetError))


def test_integral_float_code_accepted():
    assert choose_code(0.0, 3.2928, 31.0, 4.508) == 18


@pytest.mark.parametrize("case", COMMAND_CASES, ids=lambda case: " ".join(case.values()))
def test_command(case):
    result = run_script("trim/fstrim.py", case["c1"], case["i1"], case["c2"], case["i2"])
    if case["expected"].lstrip("-").isdigit():
        assert result.returncode == 0, result.stderr
        assert result.stdout == case["expected"] + "\n"
    else:
        assert issubclass(getattr(fstrim, case["expected"]), TrimError)
        assert result.returncode == 2 and result.stdout == ""
        assert result.stderr.startswith(f"fstrim: {case['expected']}: ")


def test_command_wrong_argument_count():
    result = run_script("trim/fstrim.py", 0, 3.36, 31)
    assert result.returncode == 2 and result.stdout == "" and "usage" in result.stderr
