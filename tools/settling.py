#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from wrdata import DataError, read_transient

AVERAGE_TIME = 0.5e-9
BAND_LSB = 0.5
STEP_LSB = 255


@dataclass
class Edge:
    initial: float
    final: float
    lsb: float
    crossing: float
    exit: float

    @property
    def settle(self):
        return self.exit - self.crossing


def interpolate_crossing(t, v, index, level):
    # linear crossing of level between samples index - 1 and index
    before, after = v[index - 1] - level, v[index] - level
    return t[index - 1] + (t[index] - t[index - 1]) * before / (before - after)


def settle_edge(time, value, t_start, t_end):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    window = f"window {t_start:.6g} to {t_end:.6g} s"
    if not t_end - t_start > AVERAGE_TIME:
        raise DataError(f"{window} is not longer than {AVERAGE_TIME:.3g} s")
    if time[0] > t_start or time[-1] < t_end:
        raise DataError(f"data spans {time[0]:.6g} to {time[-1]:.6g} s, {window} is not covered")

    # window samples with interpolated end points
    inside = (time > t_start) & (time < t_end)
    t = np.concatenate(([t_start], time[inside], [t_end]))
    v = np.concatenate(([np.interp(t_start, time, value)], value[inside], [np.interp(t_end, time, value)]))

    # final value, time-weighted over the tail
    tail_start = t_end - AVERAGE_TIME
    tail = t > tail_start
    tail_t = np.concatenate(([tail_start], t[tail]))
    tail_v = np.concatenate(([np.interp(tail_start, t, v)], v[tail]))
    final = float(np.trapezoid(tail_v, tail_t) / AVERAGE_TIME)

    initial = float(v[0])
    lsb = abs(final - initial) / STEP_LSB
    if lsb == 0:
        raise DataError(f"output does not step in {window}")

    # 50 % crossing
    mid = (initial + final) / 2
    crossed = np.flatnonzero((v - mid) * (initial - mid) <= 0)
    if crossed.size == 0:
        raise DataError(f"output never crosses 50 % in {window}")
    crossing = interpolate_crossing(t, v, crossed[0], mid)

    # last exit from the band
    half_band = BAND_LSB * lsb
    outside = np.flatnonzero(np.abs(v - final) > half_band)
    last = outside[-1]
    if last == v.size - 1:
        raise DataError(
            f"output has not settled by the end of {window}: "
            f"{abs(v[-1] - final) / lsb:.2f} LSB from the final value"
        )
    edge = final + math.copysign(half_band, v[last] - final)
    exit_time = interpolate_crossing(t, v, last + 1, edge)

    return Edge(initial, final, lsb, crossing, exit_time)


def measure(path, windows):
    time, value = read_transient(path)
    try:
        return [settle_edge(time, value, t_start, t_end) for t_start, t_end in windows]
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling time of the two full-scale steps.")
    parser.add_argument("file", help="wrdata transient with time, v(outp) and v(outn)")
    parser.add_argument(
        "--edge", nargs=2, type=float, action="append", required=True, metavar=("T_START", "T_END"),
        help="window around one step (s), given once for each edge",
    )
    args = parser.parse_args(argv)

    if len(args.edge) != 2:
        parser.error("--edge must be given exactly twice, once for each step")
    if not all(math.isfinite(t) for window in args.edge for t in window):
        parser.error("--edge times must be finite")

    try:
        edges = measure(args.file, args.edge)
    except DataError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1

    # the two windows must hold opposite steps, to avoid timing one edge twice
    if (edges[0].final > edges[0].initial) == (edges[1].final > edges[1].initial):
        print("settling: error: both windows hold a step in the same direction", file=sys.stderr)
        return 1

    for number, edge in enumerate(edges, start=1):
        print(f"settle_edge{number}_ns = {edge.settle * 1e9:.4f}")
    print(f"settle_ns = {max(edge.settle for edge in edges) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
