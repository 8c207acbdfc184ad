#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

from wrdata import DataError, read_transient

PERIODS = 128
POINTS_PER_PERIOD = 32
LAST_BIN = 64


def tone_codes(cycles, length=PERIODS):
    n = np.arange(length)
    return np.floor(128 + 127.5 * np.sin(2 * np.pi * cycles * n / length)).astype(int)


def resample(time, value, t0, period):
    step = period / POINTS_PER_PERIOD
    points = t0 + step * np.arange(PERIODS * POINTS_PER_PERIOD)

    # allow a thousandth of a step at either end, because wrdata rounds the printed time
    slack = 1e-3 * step
    if time[0] > points[0] + slack or time[-1] < points[-1] - slack:
        raise DataError(
            f"data spans {time[0]:.6g} to {time[-1]:.6g} s, "
            f"window needs {points[0]:.6g} to {points[-1]:.6g} s"
        )
    return np.interp(points, time, value)


def sfdr_db(samples, tone_bin=11):
    samples = np.asarray(samples, dtype=float)
    if samples.size <= 2 * LAST_BIN:
        raise ValueError(f"record of {samples.size} points is too short for bin {LAST_BIN}")
    if not 1 <= tone_bin <= LAST_BIN:
        raise ValueError(f"tone bin {tone_bin} is outside 1 to {LAST_BIN}")

    power = np.abs(np.fft.rfft(samples)) ** 2
    if power[tone_bin] == 0:
        raise DataError(f"no signal in tone bin {tone_bin}")
    spurs = np.delete(power[1:LAST_BIN + 1], tone_bin - 1)
    return float(10 * np.log10(power[tone_bin] / np.max(spurs)))


def measure(path, t0, period, tone_bin=11):
    time, value = read_transient(path)
    try:
        samples = resample(time, value, t0, period)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    return sfdr_db(samples, tone_bin)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of a coherent 128-period tone.")
    parser.add_argument("file", help="wrdata transient with time, v(outp) and v(outn)")
    parser.add_argument("--t0", type=float, required=True, help="start of the settled window (s)")
    parser.add_argument("--period", type=float, default=4e-9, help="clock period (s)")
    parser.add_argument("--bin", type=int, default=11, help="tone bin, 1 to 64")
    parser.add_argument("--name", default="sfdr_dbc", help="name of the printed figure")
    args = parser.parse_args(argv)

    if not 1 <= args.bin <= LAST_BIN:
        parser.error(f"--bin must be 1 to {LAST_BIN}")
    if not (math.isfinite(args.period) and args.period > 0):
        parser.error("--period must be a positive time")
    if not math.isfinite(args.t0):
        parser.error("--t0 must be a finite time")

    try:
        value = measure(args.file, args.t0, args.period, args.bin)
    except DataError as error:
        print(f"sfdr: error: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
