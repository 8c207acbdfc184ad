#!/usr/bin/env python3
import math
import numbers
import re
import sys

TARGET_MA = 4.00
FIRST_CODE = 0
LAST_CODE = 31
FIXED_LEG = 84
# the worst process, temperature and supply corner reads 0.77 step below (84 + 31)/84, and mismatch adds
# 0.11 step of sigma; swapped readings lie 53.6 steps off (doc/trim_procedure.rst)
RATIO_TOLERANCE_STEPS = 1.3
END_TOLERANCE_PCT = 1.0
# a part reads 2.9 to 5.6 mA at the two codes; a tenth or ten times that is another unit
PLAUSIBLE_MA = (0.29, 56.0)
USAGE = "usage: fstrim.py C1 I1 C2 I2  (trim codes 0 and 31 in either order, IFS in mA)"


class TrimError(ValueError):
    pass


class CodeError(TrimError):
    pass


class PairError(TrimError):
    pass


class CurrentError(TrimError):
    pass


class UnitError(CurrentError):
    pass


class RatioError(TrimError):
    pass


class TargetError(TrimError):
    pass


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Real):
        raise CodeError(f"trim code {code!r} is not a number")
    if not (math.isfinite(code) and float(code).is_integer()):
        raise CodeError(f"trim code {code!r} is not an integer")
    if not FIRST_CODE <= code <= LAST_CODE:
        raise CodeError(f"trim code {int(code)} is outside {FIRST_CODE} to {LAST_CODE}")
    return int(code)


def check_current(current):
    if isinstance(current, bool) or not isinstance(current, numbers.Real):
        raise CurrentError(f"current {current!r} is not a number")
    if not math.isfinite(current):
        raise CurrentError(f"current {current!r} is not finite")
    if current <= 0:
        raise CurrentError(f"current {current!r} mA is not positive")
    return float(current)


def likely_unit(ifs):
    if ifs > PLAUSIBLE_MA[1]:
        return "uA"
    if ifs < PLAUSIBLE_MA[0]:
        return "A"
    return None


def choose_code(code1, ifs1, code2, ifs2):
    return trim(code1, ifs1, code2, ifs2)[0]


def trim(code1, ifs1, code2, ifs2):
    """the chosen code, the fitted IFS there in mA, and a note when the code is an end of the range"""
    code1, code2 = check_code(code1), check_code(code2)
    if code1 == code2:
        raise PairError(f"both readings are at trim code {code1}")
    # closely spaced readings would extrapolate one step's error over many steps
    if {code1, code2} != {FIRST_CODE, LAST_CODE}:
        raise PairError(
            f"readings at trim codes {code1} and {code2}, "
            f"expected codes {FIRST_CODE} and {LAST_CODE}"
        )
    ifs1, ifs2 = check_current(ifs1), check_current(ifs2)

    # the reading at code 0 first, so the checks and the rounding are the same in either order
    if code1 == LAST_CODE:
        code1, ifs1, code2, ifs2 = code2, ifs2, code1, ifs1
    units = {likely_unit(ifs1), likely_unit(ifs2)}
    if len(units) == 1 and None not in units:
        raise UnitError(f"readings of {ifs1:g} and {ifs2:g} mA look like readings in {units.pop()}, not mA")

    # swapped readings and a reading in another unit, in steps of the code-0 reading
    expected = (FIXED_LEG + code2) / (FIXED_LEG + code1)
    error_steps = (ifs2 / ifs1 - expected) * (FIXED_LEG + code1)
    if abs(error_steps) > RATIO_TOLERANCE_STEPS:
        odd = [f"{ifs:g} mA (in {likely_unit(ifs)}?)" for ifs in (ifs1, ifs2) if likely_unit(ifs)]
        cause = f"likely a reading in another unit: {', '.join(odd)}" if odd else "likely swapped readings or codes"
        raise RatioError(
            f"current ratio {ifs2 / ifs1:.4f} is {error_steps:+.2f} steps from "
            f"{expected:.4f}, limit {RATIO_TOLERANCE_STEPS} steps; {cause}"
        )

    slope = (ifs2 - ifs1) / (code2 - code1)
    ideal = math.floor(code1 + (TARGET_MA - ifs1) / slope + 0.5)
    code = min(max(ideal, FIRST_CODE), LAST_CODE)
    fitted = ifs1 + slope * (code - code1)
    error_pct = 100 * (fitted / TARGET_MA - 1)
    if code == ideal:
        return code, fitted, None

    # an end code can still trim the part within the acceptance band
    if abs(error_pct) > END_TOLERANCE_PCT:
        raise TargetError(
            f"{TARGET_MA:.2f} mA needs trim code {ideal}, outside {FIRST_CODE} to {LAST_CODE}; "
            f"code {code} gives {fitted:.4f} mA ({error_pct:+.2f} %), beyond {END_TOLERANCE_PCT:g} %, "
            f"so the part is out of the trim range"
        )
    return code, fitted, (f"code {code} is the end of the trim range and gives {fitted:.4f} mA "
                          f"({error_pct:+.2f} %), within {END_TOLERANCE_PCT:g} %")


# python's own int() and float() also take 1_6 and 3_36, which no tester writes
CODE_TEXT = re.compile(r"[+-]?[0-9]+")
CURRENT_TEXT = re.compile(r"[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?|[+-]?(inf|nan)", re.IGNORECASE)


def parse_code(text):
    if not CODE_TEXT.fullmatch(text):
        raise CodeError(f"trim code '{text}' is not an integer")
    return int(text)


def parse_current(text):
    if not CURRENT_TEXT.fullmatch(text):
        raise CurrentError(f"current '{text}' is not a number")
    return float(text)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2

    try:
        code, _, note = trim(
            parse_code(argv[0]), parse_current(argv[1]),
            parse_code(argv[2]), parse_current(argv[3]),
        )
    except TrimError as error:
        print(f"fstrim: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(code)
    if note:
        print(f"fstrim: note: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
