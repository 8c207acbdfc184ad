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
    clock_cells = column(columns, "v(xdut.clk_cells)")
    lines = [column(columns, f"v({cell})") for cell, _ in CELLS]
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
    openings = crossings(time, clock_cells, middle, rising=False)
    closings = crossings(time, clock_cells, middle, rising=True)
    if launches.size == 0 or openings.size < 2 or closings.size == 0 or closings[-1] < openings[-2]:
        raise DataError(f"{path}: fewer than two latch openings after a clock rise")

    # line arrival against the latch opening of its own launch, and its change against the latch
    # close of that launch, which is negative for a line that changes before the close
    margins, holds = [], []
    for line in lines:
        for t in crossings(time, line, middle):
            launch = last_before(launches, t)
            if launch is None:
                continue
            opening = first_after(openings, launch)
            if opening is None:
                raise DataError(f"{path}: line change at {t:.4g} s has no latch opening after it")
            close = first_after(closings, launch)
            if close is None or close > opening:
                raise DataError(f"{path}: line change at {t:.4g} s has no latch close before its opening")
            margins.append(opening - t)
            holds.append(t - close)
    if not margins:
        raise DataError(f"{path}: no line changes after the first clock rise")

    # clock insertion of each edge: the rise closes the latches, the fall opens them
    insertions = []
    for fall in pin_falls:
        opening = first_after(openings, fall)
        if opening is not None and opening - fall < 2e-9:
            insertions.append(opening - fall)
    if not insertions:
        raise DataError(f"{path}: no clock pin fall reaches clk_cells")
    rise_insertions = []
    for rise in launches:
        close = first_after(closings, rise)
        if close is not None and close - rise < 2e-9:
            rise_insertions.append(close - rise)
    if not rise_insertions:
        raise DataError(f"{path}: no clock pin rise reaches clk_cells")

    # switch-gate crossings, grouped by the opening that caused them
    groups = {}
    for gp, gn in zip(gate_p, gate_n):
        for t in crossings(time, gp - gn, 0.0):
            opening = last_before(openings, t)
            if opening is not None:
                groups.setdefault(opening, []).append(t)
    if not groups:
        raise DataError(f"{path}: no switch gate crosses after a latch opening")
    delays = [t - opening for opening, group in groups.items() for t in group]
    skews = [max(group) - min(group) for group in groups.values() if len(group) > 1]
    if not skews:
        raise DataError(f"{path}: no edge switches two cells")

    # transitions from one opening to the next
    gates = [(lambda t, v=gp: np.interp(t, time, v), lambda t, v=gn: np.interp(t, time, v))
             for gp, gn in zip(gate_p, gate_n)]
    steps, carries = [], []
    for start, end in zip(openings[:-1], openings[1:]):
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
            halfway.append(abs(np.interp(first_after(closings, start), time, rail) - reference))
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
