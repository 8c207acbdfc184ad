import numpy as np
import pytest

from conftest import run_script, write_wrdata
from timing import CELLS, measure
from wrdata import DataError

STEP = 2e-12
PERIOD = 4e-9
INSERTION = 300e-12
ARRIVAL = 1.2e-9
DELAY = 400e-12
CODES = [0, 255, 0, 127, 128, 127, 127]
RESET_CODE = 128


def launch(k):
    return 2e-9 + k * PERIOD


def opening(k):
    return 4e-9 + k * PERIOD + INSERTION


def level(code):
    return 0.2 - 0.4 * code / 255


def bit(code, cell):
    # thermometer line t_k is high for code[7:4] >= k, b_n is bit n
    if cell.startswith("t"):
        return code >> 4 >= int(cell[1:])
    return bool(code >> int(cell[1:]) & 1)


def edges(points, times, levels, width):
    for t, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            points += [(t - width / 2, before), (t + width / 2, after)]


def waveform(time, points):
    points = sorted(points)
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


# piecewise-linear bench signals whose answers are known; skews maps an opening index to
# (cell, extra delay), late maps a line to (launch index, extra arrival)
def scenario(codes=CODES, late=None, skews=None, rails=None, glitches=None, clock_swing=1.8, slow_falls=None,
             slow_rises=None, latch_delays=None):
    time = np.arange(0, 29e-9 + STEP / 2, STEP)
    late = late or {}
    skews = skews or {}
    slow_falls = slow_falls or {}
    slow_rises = slow_rises or {}
    latch_delays = latch_delays or {}
    states = [RESET_CODE] + list(codes)
    columns = {}

    # clock pin and each latch's clock, 100 ps edges; slow_falls and slow_rises delay single edges of every
    # latch clock further, latch_delays every edge of one latch
    clock, cells = [(0, 0.0)], [(0, 0.0)]
    for k in range(7):
        rise = [(launch(k) - 50e-12, 0.0), (launch(k) + 50e-12, clock_swing)]
        fall = [(launch(k) + 2e-9 - 50e-12, clock_swing), (launch(k) + 2e-9 + 50e-12, 0.0)]
        clock += rise + fall
        cells += [(t + INSERTION + slow_rises.get(k, 0), v) for t, v in rise]
        cells += [(t + INSERTION + slow_falls.get(k, 0), v) for t, v in fall]
    clock.append((time[-1], 0.0))
    cells.append((time[-1], 0.0))
    columns["v(clk)"] = waveform(time, clock)
    for cell, _ in CELLS:
        columns[f"v(xdut.clk_{cell})"] = waveform(time, [(t + latch_delays.get(cell, 0), v) for t, v in cells])

    # rails: a dip or spike after each full-scale opening, with twice what is left at the next
    # opening still there at the clock rise between
    rails = rails or {"vhi": (1.47, [(-12e-3, -2e-3), (-8e-3, -0.5e-3)]),
                      "vclamp_lo": (0.3, [(5e-3, 0.3e-3), (7e-3, 0.8e-3)])}
    for name, (base, steps) in rails.items():
        points, reference = [(0, base)], base
        for (peak, residual), k in zip(steps, (1, 2)):
            points += [(opening(k) + 400e-12, reference), (opening(k) + 500e-12, reference + peak)]
            points.append((opening(k) + PERIOD / 2, reference + 2 * residual))
            reference += residual
            points.append((opening(k + 1), reference))
        points.append((time[-1], reference))
        columns[f"v(xdut.{name})"] = waveform(time, points)

    # output, 12 ps ramps at the crossing with triangular glitches beside them
    glitches = glitches or {1: (100e-12, -20e-3), 2: (100e-12, 10e-3), 4: (-100e-12, 15e-3), 5: (-100e-12, -5e-3)}
    points = [(0, level(RESET_CODE)), (time[-1], level(states[-1]))]
    edges(points, [opening(k) + DELAY for k in range(7)], [level(code) for code in states], 12e-12)
    output = waveform(time, points)
    for k, (centre, height) in glitches.items():
        centre += opening(k) + DELAY
        output += waveform(time, [(0, 0), (centre - 80e-12, 0), (centre, height), (centre + 80e-12, 0), (time[-1], 0)])
    columns["v(outp)"] = 3.2 + output / 2
    columns["v(outn)"] = 3.2 - output / 2

    # lines at the latch inputs and the switch gates
    for cell, _ in CELLS:
        k_late, extra = late.get(cell, (None, 0))
        arrivals = [launch(k) + ARRIVAL + (extra if k == k_late else 0) for k in range(7)]
        line = [(0, 1.8 * bit(RESET_CODE, cell)), (time[-1], 1.8 * bit(states[-1], cell))]
        edges(line, arrivals, [1.8 * bit(code, cell) for code in states], 100e-12)
        columns[f"v(xdut.d_{cell})"] = waveform(time, line)

        crossings = [opening(k) + DELAY + latch_delays.get(cell, 0) + (skews[k][1] if k in skews and skews[k][0] == cell
                                                                        else 0) for k in range(7)]
        high = [bit(code, cell) for code in states]
        gate_p = [(0, 0.9 + 0.57 * high[0]), (time[-1], 0.9 + 0.57 * high[-1])]
        gate_n = [(0, 1.47 - 0.57 * high[0]), (time[-1], 1.47 - 0.57 * high[-1])]
        edges(gate_p, crossings, [0.9 + 0.57 * h for h in high], 100e-12)
        edges(gate_n, crossings, [1.47 - 0.57 * h for h in high], 100e-12)
        columns[f"v(xdut.xcell_{cell}.gp)"] = waveform(time, gate_p)
        columns[f"v(xdut.xcell_{cell}.gn)"] = waveform(time, gate_n)
    return time, columns


def write(path, time, columns, drop=()):
    names = [name for name in columns if name not in drop]
    return write_wrdata(path, ["time"] + names, time, *(columns[name] for name in names))


# known answers
def test_known_figures(tmp_path):
    path = write(tmp_path / "timing.dat", *scenario(late={"b2": (2, 300e-12)}, skews={4: ("t8", -6e-12), 1: ("b0", 3e-12)}))
    figures = measure(path)
    assert figures["line_margin_ps"] == pytest.approx(800, abs=0.01)
    assert figures["line_hold_ps"] == pytest.approx(900, abs=0.01)
    assert figures["clock_insertion_ps"] == pytest.approx(300, abs=0.01)
    assert figures["clock_insertion_rise_ps"] == pytest.approx(300, abs=0.01)
    assert figures["clock_insertion_fall_ps"] == pytest.approx(300, abs=0.01)
    assert figures["clk_to_crossing_ps"] == pytest.approx(403, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(6, abs=0.01)
    assert figures["vhi_peak_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["vhi_edge_mv"] == pytest.approx(2, abs=1e-6)
    assert figures["vclamp_lo_peak_mv"] == pytest.approx(7, abs=1e-6)
    assert figures["vclamp_lo_edge_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["rail_peak_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["rail_edge_mv"] == pytest.approx(2, abs=1e-6)
    assert figures["rail_rise_mv"] == pytest.approx(4, abs=1e-6)

    # triangle area plus the ramp's own 12 ps / 4 of the step
    assert figures["glitch_fs_pvs"] == pytest.approx(0.5 * 160e-12 * 20e-3 * 1e12 + 0.4 * 3, abs=1e-3)
    assert figures["glitch_carry_pvs"] == pytest.approx(0.5 * 160e-12 * 15e-3 * 1e12 + 0.4 / 255 * 3, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_unequal_values(tmp_path, swap):
    first, second = ((-12e-3, -2e-3), (-8e-3, -3e-3))
    skews = [(1, ("t3", 4e-12)), (3, ("b1", -7e-12))]
    glitches = {1: (100e-12, -20e-3), 2: (100e-12, 30e-3), 4: (-100e-12, 15e-3), 5: (-100e-12, -25e-3)}
    if swap:
        first, second = second, first
        skews = [(k, (cell, -extra)) for k, (cell, extra) in skews]
        glitches = {1: (100e-12, -30e-3), 2: (100e-12, 20e-3), 4: (-100e-12, 25e-3), 5: (-100e-12, -15e-3)}
    rails = {"vhi": (1.47, [first, second]), "vclamp_lo": (0.3, [(1e-3, 0.1e-3), (1e-3, 0.1e-3)])}
    late = {"t1": (0, 500e-12), "t15": (1, 200e-12)} if not swap else {"t1": (0, 200e-12), "t15": (1, 500e-12)}
    slow_falls = {5: 20e-12, 6: 10e-12} if not swap else {5: 10e-12, 6: 20e-12}
    figures = measure(write(tmp_path / "timing.dat", *scenario(late=late, skews=dict(skews), rails=rails,
                                                                glitches=glitches, slow_falls=slow_falls)))
    assert figures["clock_insertion_ps"] == pytest.approx(320, abs=0.01)
    assert figures["clk_to_crossing_ps"] == pytest.approx(407 if swap else 404, abs=0.01)
    assert figures["rail_peak_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["rail_edge_mv"] == pytest.approx(3, abs=1e-6)
    assert figures["rail_rise_mv"] == pytest.approx(6, abs=1e-6)
    assert figures["skew_ps"] == pytest.approx(7, abs=0.01)
    assert figures["line_margin_ps"] == pytest.approx(600, abs=0.01)
    assert figures["glitch_fs_pvs"] == pytest.approx(0.5 * 160 * 30e-3 + 0.4 * 3, abs=1e-3)
    assert figures["glitch_carry_pvs"] == pytest.approx(0.5 * 160 * 25e-3 + 0.4 / 255 * 3, abs=1e-3)


# the latest rise and the earliest fall of the latch clocks, apart from each other
@pytest.mark.parametrize("swap", [False, True])
def test_insertion_of_each_edge(tmp_path, swap):
    slow_rises = {2: 15e-12, 3: 25e-12} if not swap else {2: 25e-12, 3: 15e-12}
    slow_falls = {5: -20e-12, 6: -10e-12} if not swap else {5: -10e-12, 6: -20e-12}
    figures = measure(write(tmp_path / "timing.dat", *scenario(slow_rises=slow_rises, slow_falls=slow_falls)))
    assert figures["clock_insertion_rise_ps"] == pytest.approx(325, abs=0.01)
    assert figures["clock_insertion_fall_ps"] == pytest.approx(280, abs=0.01)
    assert figures["clock_insertion_ps"] == pytest.approx(300, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_preshoot_before_the_crossing(tmp_path, swap):
    # wrong-way moves before each step, an overshoot after the second that must not count
    sizes = (10e-3, 4e-3) if not swap else (4e-3, 10e-3)
    glitches = {1: (-100e-12, sizes[0]), 2: (-100e-12, -sizes[1]), 4: (-100e-12, 1e-3), 5: (-100e-12, -1e-3)}
    figures = measure(write(tmp_path / "timing.dat", *scenario(glitches=glitches)))
    assert figures["preshoot_lsb"] == pytest.approx(10e-3 / (0.4 / 255), rel=1e-6)

    glitches = {1: (100e-12, -30e-3), 2: (100e-12, 30e-3), 4: (-100e-12, 1e-3), 5: (-100e-12, -1e-3)}
    figures = measure(write(tmp_path / "timing.dat", *scenario(glitches=glitches)))
    assert figures["preshoot_lsb"] == 0


# early lines in two periods; the earliest counts whichever period holds it
@pytest.mark.parametrize("swap", [False, True])
def test_line_hold_takes_the_earliest_change(tmp_path, swap):
    early = {"t3": (1, -500e-12), "b2": (3, -300e-12)}
    if swap:
        early = {"t3": (1, -300e-12), "b2": (3, -500e-12)}
    figures = measure(write(tmp_path / "timing.dat", *scenario(late=early)))
    assert figures["line_hold_ps"] == pytest.approx(400, abs=0.01)
    assert figures["line_margin_ps"] == pytest.approx(1100, abs=0.01)


# a line that changes 100 ps before the latch close of its own launch
def test_line_hold_before_the_close_is_negative(tmp_path):
    figures = measure(write(tmp_path / "timing.dat", *scenario(late={"t8": (4, -1.0e-9)})))
    assert figures["line_hold_ps"] == pytest.approx(-100, abs=0.01)


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "timing.dat", *scenario())
    result = run_script("tools/timing.py", path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["skew_ps"]) == pytest.approx(0, abs=0.01)
    assert float(printed["line_margin_ps"]) == pytest.approx(1100, abs=0.01)
    assert float(printed["line_hold_ps"]) == pytest.approx(900, abs=0.01)
    assert {"rail_peak_mv", "rail_edge_mv", "glitch_fs_pvs", "glitch_carry_pvs",
            "clock_insertion_ps", "clock_insertion_rise_ps", "clock_insertion_fall_ps",
            "clk_to_crossing_ps"} <= printed.keys()


# refusals
@pytest.mark.parametrize("column", ["v(xdut.vhi)", "v(xdut.xcell_b0.gn)", "v(xdut.d_t8)", "v(xdut.clk_b2)"])
def test_missing_column(tmp_path, column):
    path = write(tmp_path / "timing.dat", *scenario(), drop=[column])
    result = run_script("tools/timing.py", path)
    assert result.returncode == 1
    assert f"no column named {column}" in result.stderr
    assert result.stdout == ""


def test_garbled_file(bad_file):
    result = run_script("tools/timing.py", bad_file)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_file(tmp_path):
    result = run_script("tools/timing.py", tmp_path / "absent.dat")
    assert result.returncode == 1


def test_clock_stopped(tmp_path):
    with pytest.raises(DataError, match="clock does not toggle"):
        measure(write(tmp_path / "timing.dat", *scenario(clock_swing=0.0)))


def test_no_carry(tmp_path):
    with pytest.raises(DataError, match="no 127/128 carry"):
        measure(write(tmp_path / "timing.dat", *scenario(codes=[0, 255, 0, 127, 126, 127, 127])))


def test_no_full_scale_step(tmp_path):
    with pytest.raises(DataError, match="no full-scale step"):
        measure(write(tmp_path / "timing.dat", *scenario(codes=[0, 254, 0, 127, 128, 127, 127])))


def test_output_never_steps(tmp_path):
    time, columns = scenario()
    columns["v(outp)"] = np.full(time.size, 3.2)
    columns["v(outn)"] = np.full(time.size, 3.2)
    with pytest.raises(DataError, match="never crosses 50 %"):
        measure(write(tmp_path / "timing.dat", time, columns))


# a late latch clock: the spread of the openings, its own insertion, and its crossing counted from its own opening
@pytest.mark.parametrize("swap", [False, True])
def test_latch_clocks_apart(tmp_path, swap):
    delays = {"t4": 7e-12, "b1": 3e-12} if not swap else {"t4": 3e-12, "b1": 7e-12}
    figures = measure(write(tmp_path / "timing.dat", *scenario(latch_delays=delays)))
    assert figures["clock_spread_ps"] == pytest.approx(7, abs=0.01)
    assert figures["clock_insertion_ps"] == pytest.approx(307, abs=0.01)
    assert figures["clock_insertion_fall_ps"] == pytest.approx(300, abs=0.01)
    assert figures["clock_insertion_rise_ps"] == pytest.approx(307, abs=0.01)
    assert figures["clk_to_crossing_ps"] == pytest.approx(400, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(7, abs=0.01)


# a line is held against its own latch: a late latch gives its late line no less margin
def test_line_margin_against_its_own_latch(tmp_path):
    figures = measure(write(tmp_path / "timing.dat", *scenario(late={"t9": (2, 300e-12)}, latch_delays={"t9": 200e-12})))
    assert figures["line_margin_ps"] == pytest.approx(1000, abs=0.01)
    figures = measure(write(tmp_path / "timing.dat", *scenario(late={"t9": (2, 300e-12)})))
    assert figures["line_margin_ps"] == pytest.approx(800, abs=0.01)


# lines that settle from the reset before their latch first closes are launched by no clock edge
def test_reset_changes_before_the_first_close_ignored(tmp_path):
    time, columns = scenario()
    # t12 is low at the reset code and settles there 50 ps before the first close, after the first launch
    reset_edge = waveform(time, [(0, 1.8), (launch(0) + INSERTION - 60e-12, 1.8), (launch(0) + INSERTION - 40e-12, 0.0),
                                 (time[-1], 0.0)])
    columns["v(xdut.d_t12)"] = np.where(time < launch(0) + INSERTION + 10e-12, reset_edge, columns["v(xdut.d_t12)"])
    figures = measure(write(tmp_path / "timing.dat", time, columns))
    assert figures["line_hold_ps"] == pytest.approx(900, abs=0.01)
