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


def ideal_spectrum(codes, points_per_period=POINTS_PER_PERIOD):
    """spectrum of the zero-order hold of the codes, sampled like the output"""
    return np.fft.rfft(np.repeat(np.asarray(codes, dtype=float), points_per_period))


def fitted_residual(samples, ideal, bins):
    """in-band spectrum of the samples less the ideal waveform fitted in gain and delay

    The delay is a linear phase over the periodic record; the offset falls in bin 0 alone.
    """
    samples_spectrum = np.fft.rfft(samples)[bins]
    ideal = ideal[bins]
    cycles = bins.astype(float) / samples.size

    def residual(delay):
        shifted = ideal * np.exp(-2j * np.pi * cycles * delay)
        gain = np.real(np.vdot(shifted, samples_spectrum)) / np.real(np.vdot(shifted, shifted))
        return samples_spectrum - gain * shifted

    def cost(delay):
        return float(np.sum(np.abs(residual(delay)) ** 2))

    def refine(start):
        low, high = start - 0.25, start + 0.25
        ratio = (np.sqrt(5) - 1) / 2
        for _ in range(60):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            if cost(left) < cost(right):
                high = right
            else:
                low = left
        return (low + high) / 2

    # the delay in samples: every local minimum of a coarse grid over the whole record, each refined by a
    # golden search. At a high tone bin a grid point a whole tone period away can match the tone's phase
    # better than the grid point next to the true delay, and that shift leaves the quantization pattern as a
    # false spur near -52 dBc, so the lowest grid point alone is not enough.
    grid = np.arange(0.0, samples.size, 0.25)
    costs = np.array([cost(delay) for delay in grid])
    minima = np.flatnonzero((costs <= np.roll(costs, 1)) & (costs <= np.roll(costs, -1)))
    return residual(min((refine(grid[i]) for i in minima), key=cost))


def circuit_spur_dbc(samples, codes, tone_bin=11):
    """largest of bins 1 to 64 of the output less its fitted ideal zero-order hold, against the tone"""
    samples = np.asarray(samples, dtype=float)
    if samples.size != len(codes) * POINTS_PER_PERIOD:
        raise ValueError(f"record of {samples.size} points does not hold {len(codes)} periods")
    bins = np.arange(1, LAST_BIN + 1)
    tone = np.abs(np.fft.rfft(samples)[tone_bin])
    if tone == 0:
        raise DataError(f"no signal in tone bin {tone_bin}")
    spurs = np.abs(fitted_residual(samples, ideal_spectrum(codes), bins))

    # a floor at -300 dBc keeps an exact match printable
    spurs = np.maximum(spurs, 1e-15 * tone)
    return float(20 * np.log10(np.max(spurs) / tone)), int(bins[np.argmax(spurs)])


def measure(path, t0, period, tone_bin=11):
    time, value = read_transient(path)
    try:
        samples = resample(time, value, t0, period)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    return sfdr_db(samples, tone_bin), circuit_spur_dbc(samples, tone_codes(tone_bin), tone_bin)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR of a coherent 128-period tone.")
    parser.add_argument("file", help="wrdata transient with time, v(outp) and v(outn)")
    parser.add_argument("--t0", type=float, required=True, help="start of the settled window (s)")
    parser.add_argument("--period", type=float, default=4e-9, help="clock period (s)")
    parser.add_argument("--bin", type=int, default=11, help="tone bin, 1 to 64")
    parser.add_argument("--name", default="sfdr_dbc", help="name of the printed figure")
    parser.add_argument("--spur-name", default="circuit_spur_dbc", help="name of the printed circuit-only spur")
    args = parser.parse_args(argv)

    if not 1 <= args.bin <= LAST_BIN:
        parser.error(f"--bin must be 1 to {LAST_BIN}")
    if not (math.isfinite(args.period) and args.period > 0):
        parser.error("--period must be a positive time")
    if not math.isfinite(args.t0):
        parser.error("--t0 must be a finite time")

    try:
        value, (spur, spur_bin) = measure(args.file, args.t0, args.period, args.bin)
    except DataError as error:
        print(f"sfdr: error: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {value:.2f}")
    print(f"{args.spur_name} = {spur:.2f}")
    print(f"{args.spur_name.removesuffix('_dbc')}_bin = {spur_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
