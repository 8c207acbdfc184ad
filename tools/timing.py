#!/usr/bin/env python3
import argparse
import sys
import numpy as np

from wrdata import DataError, read_table

CELLS = [(f"t{k}", 16) for k in range(1, 16)] + [("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1)]
FULL_SCALE = sum(weight for _, weight in CELLS)
CARRY = {127, 128}
SETTLED_TIME = 0.5e-9


# times where value passes level, linearly interpolated; rising None takes both directions
def crossings(time, value, level, rising=None):
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    if rising is not None:
        index = index[above[index] == rising]
    before, after = value[index - 1] - level, value[index] - level
    return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)


def column(columns, name):
    if name not in columns:
        raise DataError(f"no column named {name}")
    return columns[name]


def last_before(times, t):
    earlier = times[times < t]
    return earlier[-1] if earlier.size else None


def first_after(times, t):
    later = times[times > t]
    return later[0] if later.size else None


def code_at(gates, t):
    return sum(weight for (_, weight), (gp, gn) in zip(CELLS, gates) if gp(t) > gn(t))


def measure(path):
    names, columns = read_table(path)
    time = columns[names[0]]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time column does not increase")
    clock = column(columns, "v(clk)")
    latch_clocks = [column(columns, f"v(xdut.clk_{cell})") for cell, _ in CELLS]
    lines = [column(columns, f"v(xdut.d_{cell})") for cell, _ in CELLS]
    gate_p = [column(columns, f"v(xdut.xcell_{cell}.gp)") for cell, _ in CELLS]
    gate_n = [column(columns, f"v(xdut.xcell_{cell}.gn)") for cell, _ in CELLS]
    rails = {name: column(columns, f"v(xdut.{name})") for name in ("vhi", "vclamp_lo")}
    output = column(columns, "v(outp)") - column(columns, "v(outn)")

    # logic threshold from the clock pin's own swing
    if clock.max() - clock.min() < 0.5:
        raise DataError(f"{path}: clock does not toggle")
    middle = (clock.max() + clock.min()) / 2
    launches = crossings(time, clock, middle, rising=True)
    pin_falls = crossings(time, clock, middle, rising=False)
    openings = [crossings(time, latch, middle, rising=False) for latch in latch_clocks]
    closings = [crossings(time, latch, middle, rising=True) for latch in latch_clocks]
    for (cell, _), opened, closed in zip(CELLS, openings, closings):
        if launches.size == 0 or opened.size < 2 or closed.size == 0 or closed[-1] < opened[-2]:
            raise DataError(f"{path}: latch {cell} has fewer than two openings after a clock rise")

    # each line's arrival at its latch against that latch's opening after the line's own launch, and
    # its change against the latch close of that launch, which is negative before the close. changes
    # before a latch first closes come from the reset, which no clock edge launches.
    margins, holds = [], []
    for (cell, _), line, opened, closed in zip(CELLS, lines, openings, closings):
        for t in crossings(time, line, middle):
            launch = last_before(launches, t)
            if launch is None or t < closed[0]:
                continue
            opening = first_after(opened, launch)
            if opening is None:
                raise DataError(f"{path}: line {cell} changes at {t:.4g} s with no latch opening after it")
            close = first_after(closed, launch)
            if close is None or close > opening:
                raise DataError(f"{path}: line {cell} changes at {t:.4g} s with no latch close before its opening")
            margins.append(opening - t)
            holds.append(t - close)
    if not margins:
        raise DataError(f"{path}: no line changes after the first clock rise")

    # clock insertion of each edge and latch: the rise closes the latches, the fall opens them
    insertions, rise_insertions, spreads, edge_openings = [], [], [], []
    for fall in pin_falls:
        reached = [first_after(opened, fall) for opened in openings]
        if any(t is None or t - fall >= 2e-9 for t in reached):
            continue
        insertions += [t - fall for t in reached]
        spreads.append(max(reached) - min(reached))
        edge_openings.append(reached)
    if not insertions:
        raise DataError(f"{path}: no clock pin fall reaches every latch")
    for rise in launches:
        reached = [first_after(closed, rise) for closed in closings]
        if any(t is None or t - rise >= 2e-9 for t in reached):
            continue
        rise_insertions += [t - rise for t in reached]
    if not rise_insertions:
        raise DataError(f"{path}: no clock pin rise reaches every latch")

    # switch-gate crossings, grouped by the clock edge that caused them, each against its own latch opening
    groups, delays = {}, []
    for k, (gp, gn) in enumerate(zip(gate_p, gate_n)):
        for t in crossings(time, gp - gn, 0.0):
            edge = max((index for index, reached in enumerate(edge_openings) if reached[k] < t), default=None)
            if edge is None or t - edge_openings[edge][k] >= 2e-9:
                continue
            groups.setdefault(edge, []).append(t)
            delays.append(t - edge_openings[edge][k])
    if not groups:
        raise DataError(f"{path}: no switch gate crosses after a latch opening")
    skews = [max(group) - min(group) for group in groups.values() if len(group) > 1]
    if not skews:
        raise DataError(f"{path}: no edge switches two cells")

    # transitions from one clock edge to the next, each taken from the first latch opening
    gates = [(lambda t, v=gp: np.interp(t, time, v), lambda t, v=gn: np.interp(t, time, v))
             for gp, gn in zip(gate_p, gate_n)]
    starts = [min(reached) for reached in edge_openings]
    steps, carries = [], []
    for start, end in zip(starts[:-1], starts[1:]):
        before, after = code_at(gates, start), code_at(gates, end)
        if abs(after - before) == FULL_SCALE:
            steps.append((start, end))
        elif {before, after} == CARRY:
            carries.append((start, end))
    if not steps:
        raise DataError(f"{path}: no full-scale step between two latch openings")
    if not carries:
        raise DataError(f"{path}: no 127/128 carry between two latch openings")

    figures = {
        "line_margin_ps": min(margins) * 1e12,
        "line_hold_ps": min(holds) * 1e12,
        "clock_insertion_ps": max(insertions) * 1e12,
        "clock_insertion_rise_ps": max(rise_insertions) * 1e12,
        "clock_insertion_fall_ps": min(insertions) * 1e12,
        "clock_spread_ps": max(spreads) * 1e12,
        "clk_to_crossing_ps": max(delays) * 1e12,
        "skew_ps": max(skews) * 1e12,
    }
    # rails against their level at the opening of the step; the cells next sample them at the
    # following opening, and the clock rise between is printed as well
    for name, rail in rails.items():
        peaks, residuals, halfway = [], [], []
        for start, end in steps:
            reference = np.interp(start, time, rail)
            inside = (time >= start) & (time <= end)
            peaks.append(np.max(np.abs(rail[inside] - reference)))
            residuals.append(abs(np.interp(end, time, rail) - reference))
            halfway.append(abs(np.interp(min(first_after(closed, start) for closed in closings), time, rail)
                               - reference))
        figures[f"{name}_peak_mv"] = max(peaks) * 1e3
        figures[f"{name}_edge_mv"] = max(residuals) * 1e3
        figures[f"{name}_rise_mv"] = max(halfway) * 1e3
    figures["rail_peak_mv"] = max(figures[f"{name}_peak_mv"] for name in rails)
    figures["rail_edge_mv"] = max(figures[f"{name}_edge_mv"] for name in rails)
    figures["rail_rise_mv"] = max(figures[f"{name}_rise_mv"] for name in rails)
    figures["glitch_fs_pvs"] = max(glitch(time, output, *window) for window in steps) * 1e12
    figures["preshoot_lsb"] = max(preshoot(time, output, *window) for window in steps)
    figures["glitch_carry_pvs"] = max(glitch(time, output, *window) for window in carries) * 1e12
    return figures


# the output's level at the opening, its mean over the last 0.5 ns and its first 50 % crossing
def step_levels(t, v, start, end):
    tail = t >= end - SETTLED_TIME
    initial, final = v[0], np.trapezoid(v[tail], t[tail]) / (t[tail][-1] - t[tail][0])
    passed = crossings(t, v, (initial + final) / 2)
    if passed.size == 0:
        raise DataError(f"output never crosses 50 % between {start:.4g} and {end:.4g} s")
    return initial, final, passed[0]


def window(time, value, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return t, v


# glitch impulse: the area of |differential output - ideal step| from one latch opening to the
# next, the ideal step placed at the output's first 50 % crossing and running from the output's
# level at the opening to its mean over the last 0.5 ns
def glitch(time, value, start, end):
    t, v = window(time, value, start, end)
    initial, final, crossing = step_levels(t, v, start, end)

    # the crossing becomes a sample, so each side of the ideal step is integrated exactly
    index = np.searchsorted(t, crossing)
    t, v = np.insert(t, index, crossing), np.insert(v, index, (initial + final) / 2)
    error = np.abs(v - np.where(t < crossing, initial, final))
    return float(np.trapezoid(error, t))


# largest move of the output the wrong way, beyond its level at the opening, before its 50 %
# crossing, in LSB of the step
def preshoot(time, value, start, end):
    t, v = window(time, value, start, end)
    initial, final, crossing = step_levels(t, v, start, end)
    wrong = np.max((v[t <= crossing] - initial) * np.sign(initial - final))
    return max(float(wrong), 0.0) / (abs(final - initial) / FULL_SCALE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Line margin and hold, clock delays, skew, bias rails and glitch.")
    parser.add_argument("file", help="wrdata transient of the timing bench")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.file)
    except DataError as error:
        print(f"timing: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
