#!/usr/bin/env python3
import math
import numbers
import sys

TARGET_MA = 4.00
FIRST_CODE = 0
LAST_CODE = 31
FIXED_LEG = 84
RATIO_TOLERANCE_STEPS = 0.4


class TrimError(ValueError):
    pass


class CodeError(TrimError):
    pass


class PairError(TrimError):
    pass


class CurrentError(TrimError):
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


def choose_code(code1, ifs1, code2, ifs2):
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

    # swapped readings and a reading in uA
    expected = (FIXED_LEG + code2) / (FIXED_LEG + code1)
    step = 1 / (FIXED_LEG + code1)
    error_steps = (ifs2 / ifs1 - expected) / step
    if abs(error_steps) > RATIO_TOLERANCE_STEPS:
        raise RatioError(
            f"current ratio {ifs2 / ifs1:.4f} is {error_steps:+.2f} steps from "
            f"{expected:.4f}, limit {RATIO_TOLERANCE_STEPS} steps"
        )

    slope = (ifs2 - ifs1) / (code2 - code1)
    code = math.floor(code1 + (TARGET_MA - ifs1) / slope + 0.5)
    if not FIRST_CODE <= code <= LAST_CODE:
        raise TargetError(
            f"{TARGET_MA:.2f} mA needs trim code {code}, "
            f"outside {FIRST_CODE} to {LAST_CODE}"
        )
    return code


def parse_code(text):
    try:
        return int(text)
    except ValueError:
        raise CodeError(f"trim code '{text}' is not an integer") from None


def parse_current(text):
    try:
        return float(text)
    except ValueError:
        raise CurrentError(f"current '{text}' is not a number") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: fstrim.py C1 I1 C2 I2  (trim codes, IFS in mA)", file=sys.stderr)
        return 2

    try:
        code = choose_code(
            parse_code(argv[0]), parse_current(argv[1]),
            parse_code(argv[2]), parse_current(argv[3]),
        )
    except TrimError as error:
        print(f"fstrim: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
