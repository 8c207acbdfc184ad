import csv
import math

import numpy as np
import pytest

import fstrim
from conftest import CASES, run_script
from fstrim import CodeError, CurrentError, PairError, RatioError, TargetError, TrimError, UnitError, choose_code, trim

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


# an end code is taken while its fitted IFS lies within 1 % of 4.00 mA
@pytest.mark.parametrize("ideal_code, expected, error_pct", [
    (31.6, 31, -0.52), (32.1, 31, -0.95), (-0.6, 0, +0.72), (-0.8, 0, +0.96),
])
def test_end_code_within_one_percent(ideal_code, expected, error_pct):
    low, high = readings(100 / (84 + ideal_code))
    code, fitted, note = trim(0, low, 31, high)
    assert code == expected
    assert 100 * (fitted / 4.0 - 1) == pytest.approx(error_pct, abs=0.005)
    assert f"code {expected} is the end of the trim range" in note and f"{error_pct:+.2f} %" in note


@pytest.mark.parametrize("ideal_code", [32.2, -0.84, 41.0, -4.0])
def test_target_outside_trim_range(ideal_code):
    low, high = readings(100 / (84 + ideal_code))
    with pytest.raises(TargetError, match="out of the trim range"):
        choose_code(0, low, 31, high)


def test_no_note_inside_range():
    assert trim(0, 3.2928, 31, 4.508)[2] is None


@pytest.mark.parametrize("args, cause", [
    ((0, 3360.0, 31, 4600.0), "in uA, not mA"),
    ((31, 4600.0, 0, 3360.0), "in uA, not mA"),
    ((0, 0.00336, 31, 0.0046), "in A, not mA"),
])
def test_both_readings_in_another_unit(args, cause):
    with pytest.raises(UnitError, match=cause):
        choose_code(*args)


@pytest.mark.parametrize("args, cause", [
    ((0, 3360.0, 31, 4.6), r"another unit: 3360 mA \(in uA\?\)"),
    ((0, 3.36, 31, 0.0046), r"another unit: 0.0046 mA \(in A\?\)"),
    ((0, 4.6, 31, 3.36), "swapped"),
])
def test_ratio_refusal_names_cause(args, cause):
    with pytest.raises(RatioError, match=cause):
        choose_code(*args)


# ratio limit: one step is 1/84 of the ratio I(31)/I(0), in either order of the readings
@pytest.mark.parametrize("margin, accepted", [(-0.01, True), (0.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_ratio_limit(margin, accepted, sign):
    offset = sign * (fstrim.RATIO_TOLERANCE_STEPS + margin)
    code0 = 3.5
    code31 = code0 * (115 + offset) / 84
    for case in ((0, code0, 31, code31), (31, code31, 0, code0)):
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
               for error in (CodeError, PairError, CurrentError, UnitError, RatioError, TargetError))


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


def test_command_note_on_stderr():
    result = run_script("trim/fstrim.py", 0, 2.906574, 31, 3.979239)
    assert result.returncode == 0 and result.stdout == "31\n"
    assert result.stderr.startswith("fstrim: note: code 31 is the end of the trim range")


@pytest.mark.parametrize("flag", ["-h", "--help"])
def test_command_help(flag):
    result = run_script("trim/fstrim.py", flag)
    assert result.returncode == 0 and result.stdout.startswith("usage: fstrim.py")


def test_command_wrong_argument_count():
    result = run_script("trim/fstrim.py", 0, 3.36, 31)
    assert result.returncode == 2 and result.stdout == "" and "usage" in result.stderr


# readings of an fs part (27 C, nominal supplies): its ratio lies 0.67 to 0.74 steps below 115/84
FS_READINGS = [(45, 3.0490, 4.1472, 27), (50, 3.3904, 4.6131, 15), (55, 3.7320, 5.0794, 6)]


@pytest.mark.parametrize("iref_ua, code0, code31, expected", FS_READINGS)
def test_fs_part_is_trimmed(iref_ua, code0, code31, expected):
    assert choose_code(0, code0, 31, code31) == expected
    assert choose_code(31, code31, 0, code0) == expected


@pytest.mark.parametrize("iref_ua, code0, code31, expected", FS_READINGS)
def test_fs_readings_swapped_or_in_another_unit_are_refused(iref_ua, code0, code31, expected):
    for args in ((0, code31, 31, code0), (31, code0, 0, code31), (0, 1000 * code0, 31, code31),
                 (0, code0, 31, 1000 * code31), (31, code31 / 1000, 0, code0)):
        with pytest.raises(RatioError):
            choose_code(*args)


# the code and the verdict are the same with the readings in either order, near every rounding boundary too
def test_choice_does_not_depend_on_the_order():
    seen = set()
    for code0 in np.linspace(2.95, 4.05, 23):
        for offset in np.linspace(-0.99, 0.99, 45) * fstrim.RATIO_TOLERANCE_STEPS:
            code31 = code0 * (115 + offset) / 84
            try:
                forward = choose_code(0, code0, 31, code31)
            except TrimError as error:
                forward = type(error)
            try:
                reverse = choose_code(31, code31, 0, code0)
            except TrimError as error:
                reverse = type(error)
            assert forward == reverse, (code0, code31)
            seen.add(forward)
    assert len(seen) > 20


def test_rounding_boundary_in_either_order():
    # 4.00 mA at code 15.5 on the fitted line of a part with the nominal ratio: both orders round alike
    code0 = 4.0 / (1 + 15.5 / 84)
    code31 = code0 * 115 / 84
    assert choose_code(0, code0, 31, code31) in (15, 16)
    assert choose_code(0, code0, 31, code31) == choose_code(31, code31, 0, code0)


@pytest.mark.parametrize("text", ["1_6", "3_1", "0x1f", "1e1", "16.0", " ", ""])
def test_code_text_other_than_decimal_digits_is_refused(text):
    with pytest.raises(CodeError):
        fstrim.parse_code(text)


@pytest.mark.parametrize("text", ["3_36", "4.6_0", "0x3", "3,36", "", "four"])
def test_current_text_other_than_a_decimal_number_is_refused(text):
    with pytest.raises(CurrentError):
        fstrim.parse_current(text)


@pytest.mark.parametrize("text, value", [("16", 16), ("+7", 7), ("007", 7)])
def test_code_text_read(text, value):
    assert fstrim.parse_code(text) == value


@pytest.mark.parametrize("text, value", [("3.36", 3.36), ("4.", 4.0), (".5", 0.5), ("3.4e0", 3.4), ("3360E-3", 3.36)])
def test_current_text_read(text, value):
    assert fstrim.parse_current(text) == pytest.approx(value)
