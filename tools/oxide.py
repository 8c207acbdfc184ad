#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from wrdata import DataError, read_table

SUPPLY = "v(vdd)"
DURATION_LEVEL = 0.02


def crossing(time, value, level, index):
    """time between samples index - 1 and index where value passes level, linearly interpolated"""
    before, after = value[index - 1] - level, value[index] - level
    return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)


def intervals(time, value, level):
    """start and end times of each run of value above level; a run at either end of the record starts or
    ends there"""
    outside = value > level
    change = np.flatnonzero(outside[1:] != outside[:-1]) + 1
    starts = [crossing(time, value, level, i) for i in change[outside[change]]]
    ends = [crossing(time, value, level, i) for i in change[~outside[change]]]
    if outside[0]:
        starts.insert(0, time[0])
    if outside[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def measure(path, level=DURATION_LEVEL):
    names, columns = read_table(path)
    time = columns[names[0]]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time column does not increase")
    if SUPPLY not in columns:
        raise DataError(f"{path}: no column named {SUPPLY}")
    nodes = [name for name in names[1:] if name != SUPPLY]
    if not nodes:
        raise DataError(f"{path}: no node columns beside {SUPPLY}")
    supply = columns[SUPPLY]
    if supply.min() < 1.0:
        raise DataError(f"{path}: supply falls to {supply.min():.3g} V")

    # the voltage a node puts across a device whose other terminal is on the opposite rail, and how far it
    # goes beyond the rail it is nearest
    peak, peak_node, longest, longest_node = 0.0, nodes[0], 0.0, None
    for name in nodes:
        value = columns[name]
        stress = np.maximum(value, supply - value)
        if stress.max() > peak:
            peak, peak_node = float(stress.max()), name
        beyond = np.maximum(value - supply, -value)
        for start, end in intervals(time, beyond, level):
            if end - start > longest:
                longest, longest_node = float(end - start), name
    return {"oxide_peak_v": peak, "oxide_time_ps": longest * 1e12}, peak_node, longest_node


def main(argv=None):
    parser = argparse.ArgumentParser(description="Thin-oxide node excursions beyond the rails.")
    parser.add_argument("file", help="wrdata transient with v(vdd) and the thin-oxide nodes")
    parser.add_argument("--level", type=float, default=DURATION_LEVEL,
                        help="excursion beyond a rail above which the time is counted (V)")
    args = parser.parse_args(argv)
    if not 0 < args.level < 1:
        parser.error("--level must lie between 0 and 1 V")
    try:
        figures, peak_node, longest_node = measure(args.file, args.level)
    except DataError as error:
        print(f"oxide: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"oxide: peak at {peak_node}, longest excursion at {longest_node or 'no node'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
