#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import DataError, read_differential

CODES = 256
CODE_TOLERANCE = 1e-6


def order_by_code(codes, values):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    rounded = np.round(codes)
    off_grid = np.abs(codes - rounded) > CODE_TOLERANCE
    if np.any(off_grid):
        raise DataError(f"code {codes[off_grid][0]!r} is not an integer")
    out_of_range = (rounded < 0) | (rounded > CODES - 1)
    if np.any(out_of_range):
        raise DataError(f"code {int(rounded[out_of_range][0])} is outside 0 to {CODES - 1}")

    counts = np.bincount(rounded.astype(int), minlength=CODES)
    repeated = np.flatnonzero(counts > 1)
    if repeated.size:
        raise DataError(f"code {repeated[0]} appears {counts[repeated[0]]} times")
    missing = np.flatnonzero(counts == 0)
    if missing.size:
        raise DataError(f"{missing.size} codes missing, first {missing[0]}")

    ordered = np.empty(CODES)
    ordered[rounded.astype(int)] = values
    return ordered


def inl_dnl(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise DataError(f"need {CODES} levels, got {levels.size}")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb == 0:
        raise DataError("output at code 255 equals output at code 0")

    codes = np.arange(CODES)
    inl = (levels - levels[0]) / lsb - codes
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def measure(path):
    codes, values = read_differential(path)
    try:
        inl, dnl = inl_dnl(order_by_code(codes, values))
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static INL and DNL from a 256-code DC sweep.")
    parser.add_argument("file", help="wrdata output with the code as scale, v(outp) and v(outn)")
    args = parser.parse_args(argv)

    try:
        inl, dnl = measure(args.file)
    except DataError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1

    print(f"inl_lsb = {inl:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
