import math
from pathlib import Path

import numpy as np

from wrdata import DataError

CELLS = [(f"t{k}", 16) for k in range(1, 16)] + [("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1)]
NAMES = [name for name, _ in CELLS]
WEIGHTS = np.array([weight for _, weight in CELLS], dtype=float)
FULL_SCALE_LSB = int(WEIGHTS.sum())

CLASSES = [16, 8, 4, 2, 1]
GLOBAL_PARAMETERS = ["vddio", "r_term", "c_load", "c_cell_on", "c_cell_off", "g_cell_on", "g_cell_off",
                     "rail_delay_up", "rail_delay_down", "rail_origin"]
RAIL_FIRST = -0.5e-9
RAIL_SPACING = 25e-12
RAIL_POINTS = 181
RAIL_GRID = RAIL_FIRST + RAIL_SPACING * np.arange(RAIL_POINTS)
SWITCHING = (-0.15e-9, 0.3e-9)
SETTLING = ("tau_cell",)
TAU_RANGE = (2e-12, 1e-9)
CLASS_PARAMETERS = [f"{kind}_{weight}" for kind in SETTLING for weight in CLASSES]
RAIL_PARAMETERS = [f"rail_{i:03d}" for i in range(RAIL_POINTS)]
PARAMETERS = (GLOBAL_PARAMETERS + CLASS_PARAMETERS + RAIL_PARAMETERS
              + [f"{kind}_{name}" for kind in ("current", "delay_up", "delay_down") for name in NAMES])


def code_lines(code):
    """line levels of cells t1..t15, b3..b0 for one code"""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0 to 255")
    return [int(code >> 4 >= k) for k in range(1, 16)] + [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


# parameter file

def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"parameters missing: {' '.join(missing)}")
    unknown = sorted(set(values) - set(PARAMETERS))
    if unknown:
        raise ValueError(f"unknown parameters: {' '.join(unknown)}")
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise ValueError(f"parameter {name} is not finite")
    Path(path).write_text("".join(f"{name} {values[name]:.12e}\n" for name in PARAMETERS))


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise DataError(f"{path}:{number}: not a parameter line: '{line.strip()}'")
        if fields[0] in values:
            raise DataError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise DataError(f"{path}:{number}: non-numeric value in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: nan or inf value")
        values[fields[0]] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise DataError(f"{path}: parameters missing: {' '.join(missing)}")
    return values


def ideal_parameters(full_scale=4.0e-3, delay=0.5e-9):
    values = {"vddio": 3.3, "r_term": 50.0, "c_load": 2.0e-12, "c_cell_on": 0.0, "c_cell_off": 0.0,
              "g_cell_on": 0.0, "g_cell_off": 0.0, "rail_delay_up": 0.0, "rail_delay_down": 0.0,
              "rail_origin": 0.0}
    values.update({name: 0.0 for name in CLASS_PARAMETERS + RAIL_PARAMETERS})
    for name, weight in CELLS:
        values[f"current_{name}"] = full_scale / FULL_SCALE_LSB * weight
        values[f"delay_up_{name}"] = delay
        values[f"delay_down_{name}"] = delay
    return values


# cell currents

def cell_currents(zero, single):
    """each cell's current from the differential termination current at code 0 and with that cell alone on

    Steering one cell from outn to outp moves its current from one side to the other, so the
    difference of the two readings is twice the cell current.
    """
    single = np.asarray(single, dtype=float)
    if single.shape != (len(CELLS),):
        raise ValueError(f"{single.size} single-cell readings, {len(CELLS)} cells")
    if not (math.isfinite(zero) and np.all(np.isfinite(single))):
        raise DataError("reading is nan or inf")
    currents = (single - zero) / 2
    if np.any(currents <= 0):
        wrong = [NAMES[i] for i in np.flatnonzero(currents <= 0)]
        raise DataError(f"cells {' '.join(wrong)} do not steer current into outp")
    return currents


# output admittance of the cells, per LSB

def cell_admittance(frequency, admittance, r_term, c_load):
    """conductance and capacitance of the cells at one output, from the admittance seen there"""
    if not (frequency > 0 and r_term > 0):
        raise ValueError("frequency and termination must be positive")
    cells = complex(admittance) - 1 / r_term - 2j * math.pi * frequency * c_load
    return cells.real / FULL_SCALE_LSB, cells.imag / (2 * math.pi * frequency) / FULL_SCALE_LSB


# switching delays

def crossings(time, value, level=0.0):
    """times and directions (+1 rising) where value passes level, linearly interpolated"""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    before, after = value[index - 1] - level, value[index] - level
    times = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
    return times, np.where(above[index], 1, -1)


def switching_events(time, clock, gates):
    """(cell index, direction, clock fall, crossing) for every switch-gate crossing

    gates holds gp - gn of each cell. A crossing belongs to the latest falling clock edge before it.
    """
    middle = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() < 0.5:
        raise DataError("clock does not toggle")
    falls, directions = crossings(time, clock, middle)
    falls = falls[directions < 0]
    if falls.size == 0:
        raise DataError("no falling clock edge")
    events = []
    for index, gate in enumerate(gates):
        for t, direction in zip(*crossings(time, gate)):
            earlier = falls[falls < t]
            if earlier.size:
                events.append((index, int(direction), float(earlier[-1]), float(t)))
    if not events:
        raise DataError("no switch gate crosses after a falling clock edge")
    return events


def fit_delays(events):
    """each cell's delay up and down with a single cell switching, and the extra delay per other cell switching

    The delay of a cell is taken as its own delay plus rail_delay times the number of other cells
    switching at the same edge. Every cell loads the rails alike, because its switch and dummy gates
    add up to the same width at every weight.
    """
    switching = {}
    for index, _, fall, _ in events:
        switching[fall] = switching.get(fall, 0) + 1
    rows, delays = [], []
    columns = 2 * len(CELLS) + 2
    for index, direction, fall, t in events:
        row = np.zeros(columns)
        side = 0 if direction > 0 else 1
        row[side * len(CELLS) + index] = 1.0
        row[2 * len(CELLS) + side] = switching[fall] - 1
        rows.append(row)
        delays.append(t - fall)
    rows = np.array(rows)
    seen = np.abs(rows[:, :2 * len(CELLS)]).sum(axis=0)
    if np.any(seen == 0):
        missing = [f"{NAMES[i % len(CELLS)]} {'up' if i < len(CELLS) else 'down'}" for i in np.flatnonzero(seen == 0)]
        raise DataError(f"no crossing for {', '.join(missing)}")
    if np.linalg.matrix_rank(rows) < columns:
        raise DataError("edges do not separate the cell delays from the rail delay")
    solution, *_ = np.linalg.lstsq(rows, np.array(delays), rcond=None)
    residual = np.array(delays) - rows @ solution
    return {"up": solution[:len(CELLS)], "down": solution[len(CELLS):2 * len(CELLS)],
            "rail_up": solution[-2], "rail_down": solution[-1], "residual": residual}


# settling

def step_response(t, start, tau_output, tau_cell):
    """normalized output step of a cell current that starts at start and settles with tau_cell, seen
    through the output pole; this is the model's own equation"""
    tp = np.maximum(np.asarray(t, dtype=float) - start, 0.0)
    if tau_cell <= 0:
        return 1 - np.exp(-tp / tau_output)
    tau_cell = _apart(tau_cell, tau_output)
    coefficient = -tau_cell / (tau_cell - tau_output)
    return 1 + coefficient * np.exp(-tp / tau_cell) + (-1 - coefficient) * np.exp(-tp / tau_output)


def _apart(tau, tau_output):
    # equal time constants make the closed form singular; a part in a million moves nothing measurable
    if abs(tau - tau_output) < 1e-6 * tau_output:
        return tau_output * (1 + 1e-6)
    return tau


def normalized_step(time, value, start, end, settled=0.5e-9):
    """the step in start..end scaled from its level at start (0) to its mean over the last settled seconds (1)"""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise DataError(f"fewer than ten points from {start:.4g} to {end:.4g} s")
    t, v = time[inside], value[inside]
    initial = np.interp(start, time, value)
    final = float(np.mean(v[t >= end - settled]))
    if final == initial:
        raise DataError(f"no step from {start:.4g} to {end:.4g} s")
    return t, (v - initial) / (final - initial)


def golden(function, low, high, iterations=50):
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if function(left) < function(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def fit_settling(steps, tau_output, tau_range=TAU_RANGE):
    """start of each step and the cell's time constant, by least squares over the given normalized
    steps (list of (time, normalized value))

    The time constant is searched on a log grid over tau_range and then refined, each step's start
    fitted for every trial. A descent in the time constant alone stalls where it becomes much shorter
    than the output pole, because the cost no longer changes there, so the whole range is searched.
    """
    if not steps:
        raise DataError("no step to fit")
    centres = []
    for t, y in steps:
        crossed = np.flatnonzero(y >= 0.5)
        if crossed.size == 0:
            raise DataError("step never reaches half way")
        centres.append(float(t[crossed[0]]))

    def fit_starts(tau):
        starts, cost = [], 0.0
        for (t, y), centre in zip(steps, centres):
            def error(start):
                return float(np.sum((y - step_response(t, start, tau_output, tau)) ** 2))
            grid = centre - 600e-12 + 5e-12 * np.arange(141)
            best = grid[int(np.argmin([error(s) for s in grid]))]
            start = golden(error, best - 5e-12, best + 5e-12, 30)
            starts.append(start)
            cost += error(start)
        return cost, starts

    logs = np.linspace(math.log(tau_range[0]), math.log(tau_range[1]), 25)
    costs = [fit_starts(math.exp(x))[0] for x in logs]
    index = int(np.argmin(costs))
    if index in (0, len(logs) - 1):
        raise DataError(f"settling time constant not resolved: the fit ends at {math.exp(logs[index]) * 1e12:.3g} ps, "
                        f"the end of {tau_range[0] * 1e12:.3g} to {tau_range[1] * 1e12:.3g} ps")
    best = golden(lambda x: fit_starts(math.exp(x))[0], logs[index - 1], logs[index + 1], 25)
    tau = math.exp(best)
    return {"tau_cell": tau, "starts": fit_starts(tau)[1]}


def area_start(time, normalized, rail_part, start, tau_output, fitted):
    """the fitted start moved so that the model's step, rail included, has the area of the transistors' step

    A least-squares fit of the shape alone misplaces the small cells' steps by tens of ps in area,
    and the circuit-only spur follows the area. rail_part is the rail's share of the normalized step,
    which the model adds by itself.
    """
    model = step_response(time, start, tau_output, fitted["tau_cell"])
    transistor_area = np.trapezoid(1 - np.asarray(normalized) + np.asarray(rail_part), time)
    return start + float(transistor_area - np.trapezoid(1 - model, time))


def static_levels(values):
    """settled v(outp) - v(outn) of the model at each of the 256 codes, by the model's own output equation"""
    currents = np.array([values[f"current_{name}"] for name in NAMES])
    r_term, vddio = values["r_term"], values["vddio"]
    levels = []
    for code in range(256):
        on = np.array(code_lines(code), dtype=float)
        current_p, current_n = np.dot(currents, on), np.dot(currents, 1 - on)
        conductance_p = np.dot(WEIGHTS, on * values["g_cell_on"] + (1 - on) * values["g_cell_off"])
        conductance_n = np.dot(WEIGHTS, (1 - on) * values["g_cell_on"] + on * values["g_cell_off"])
        outp = (vddio / r_term - current_p) / (1 / r_term + conductance_p)
        outn = (vddio / r_term - current_n) / (1 / r_term + conductance_n)
        levels.append(outp - outn)
    return np.array(levels)


# rail modulation

def fit_rail_shape(records, grid=RAIL_GRID):
    """common step shape and rail modulation per switching cell, at each time of the grid

    Each record is (time after the step's 50 % crossing, normalized step, settled output before and after
    the step, number of cells switching). A record reads s(t) + x(t) h(t), where s is the step shape
    shared by all, h the relative change of every cell current per switching cell, and
    x = count * output(t) / (after - before); s and h are solved by least squares at every time, from
    the records that cover it.
    """
    if len(records) < 2:
        raise DataError("the rail modulation needs two steps or more")
    shape, rail = np.empty(len(grid)), np.empty(len(grid))
    columns = []
    for t, y, before, after, count in records:
        if after == before or count < 1:
            raise DataError("rail record without a step")
        y_grid = np.interp(grid, t, y)
        covered = (grid >= t[0]) & (grid <= t[-1])
        columns.append((y_grid, count * (before + (after - before) * y_grid) / (after - before), covered))
    for i in range(len(grid)):
        if SWITCHING[0] < grid[i] < SWITCHING[1]:
            continue
        used = [c for c in columns if c[2][i]]
        y = np.array([c[0][i] for c in used])
        x = np.array([c[1][i] for c in used])
        if len(used) < 2 or np.ptp(x) < 1e-6 * max(1.0, np.max(np.abs(x))):
            raise DataError(f"steps do not separate the rail from the step shape at {grid[i]:.3g} s")
        design = np.vstack([np.ones_like(x), x]).T
        (shape[i], rail[i]), *_ = np.linalg.lstsq(design, y, rcond=None)

    # while the step itself moves, cell-to-cell skew swamps the rail, so the rail is bridged linearly there
    inside = (grid > SWITCHING[0]) & (grid < SWITCHING[1])
    rail[inside] = np.interp(grid[inside], grid[~inside], rail[~inside])
    shape[inside] = np.interp(grid[inside], grid[~inside], shape[~inside])
    return shape, rail
