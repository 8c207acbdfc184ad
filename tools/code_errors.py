#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

from wrdata import DataError, read_transient

TOLERANCE_LSB = 0.5


def read_codes(path):
    try:
        words = open(path).read().split()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    codes = []
    for word in words:
        if not word.isdigit() or not 0 <= int(word) <= 255:
            raise DataError(f"{path}: '{word}' is not a code 0 to 255")
        codes.append(int(word))
    if 0 not in codes or 255 not in codes:
        raise DataError(f"{path}: the sequence must hold codes 0 and 255, which set the scale")
    return codes


def code_errors(time, value, codes, first, period):
    """Count the codes whose output, sampled once a period, is more than half an LSB off the line
    through the sequence's own samples of codes 0 and 255."""
    instants = first + period * np.arange(len(codes))
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise DataError(f"samples span {instants[0]:.6g} to {instants[-1]:.6g} s, data {time[0]:.6g} to {time[-1]:.6g} s")
    samples = np.interp(instants, time, value)
    codes = np.asarray(codes)
    zero = samples[codes == 0].mean()
    lsb = (samples[codes == 255].mean() - zero) / 255
    if lsb == 0:
        raise DataError("codes 0 and 255 give the same output")
    errors = (samples - zero) / lsb - codes
    return int(np.sum(np.abs(errors) > TOLERANCE_LSB)), float(np.max(np.abs(errors)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wrongly converted codes of a transient code sequence.")
    parser.add_argument("file", help="wrdata transient with time, v(outp) and v(outn)")
    parser.add_argument("--codes", required=True, help="the sequence, one code a line")
    parser.add_argument("--first", type=float, required=True, help="sample instant of the first code (s)")
    parser.add_argument("--period", type=float, default=4e-9, help="clock period (s)")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.period) and args.period > 0 and math.isfinite(args.first)):
        parser.error("--first and --period must be finite, --period positive")

    try:
        time, value = read_transient(args.file)
        errors, worst = code_errors(time, value, read_codes(args.codes), args.first, args.period)
    except DataError as error:
        print(f"code_errors: error: {error}", file=sys.stderr)
        return 1
    print(f"code_errors = {errors}")
    print(f"worst_code_error_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
