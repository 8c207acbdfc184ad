import math

import numpy as np
import pytest

from model_params import (CELLS, area_start, FULL_SCALE_LSB, NAMES, PARAMETERS, WEIGHTS, cell_admittance, cell_currents,
                          code_lines, fit_delays, fit_rail_shape, fit_settling, ideal_parameters,
                          normalized_step, read_parameters, RAIL_GRID, SWITCHING, step_response, switching_events,
                          write_parameters)
from wrdata import DataError

PERIOD = 4e-9
TAU_OUTPUT = 113e-12


# codes and lines

def test_code_lines():
    assert code_lines(255) == [1] * 19
    assert code_lines(0) == [0] * 19
    assert code_lines(128) == [1] * 8 + [0] * 7 + [0, 0, 0, 0]
    assert code_lines(9) == [0] * 15 + [1, 0, 0, 1]
    with pytest.raises(ValueError):
        code_lines(256)


# parameter file

def test_parameters_round_trip(tmp_path):
    values = ideal_parameters()
    values["delay_up_t3"] = 0.61e-9
    values["delay_down_t3"] = 0.43e-9
    write_parameters(tmp_path / "p.txt", values)
    read = read_parameters(tmp_path / "p.txt")
    assert read["delay_up_t3"] == pytest.approx(0.61e-9, rel=1e-12)
    assert read["delay_down_t3"] == pytest.approx(0.43e-9, rel=1e-12)
    assert read["current_t1"] == pytest.approx(4e-3 / 255 * 16, rel=1e-12)
    assert read["current_b0"] == pytest.approx(4e-3 / 255, rel=1e-12)
    assert set(read) == set(PARAMETERS)


def test_writer_refuses_missing_and_nan(tmp_path):
    values = ideal_parameters()
    del values["tau_cell_8"]
    with pytest.raises(ValueError, match="tau_cell_8"):
        write_parameters(tmp_path / "p.txt", values)
    values = ideal_parameters()
    values["current_b2"] = math.nan
    with pytest.raises(ValueError, match="current_b2"):
        write_parameters(tmp_path / "p.txt", values)
    assert not (tmp_path / "p.txt").exists()


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("tau_cell_1 ", "tau_cells_1 "),
    lambda text: text.replace("\ntau_cell_4 0", "\ntau_cell_4 zero"),
    lambda text: text.replace("\nr_term 5", "\nr_term 5 ohm 5"),
    lambda text: text.replace("\nc_load 2", "\nc_load nan\nx 2"),
    lambda text: text + "r_term 5.0e+01\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("delay_down_b0")),
    lambda text: "",
], ids=["unknown", "non_numeric", "extra_field", "nan", "twice", "missing", "empty"])
def test_reader_refuses_garbled(tmp_path, edit):
    write_parameters(tmp_path / "p.txt", ideal_parameters())
    path = tmp_path / "p.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(DataError):
        read_parameters(path)


def test_reader_missing_file(tmp_path):
    with pytest.raises(DataError):
        read_parameters(tmp_path / "none.txt")


# cell currents

def test_cell_currents_known():
    currents = np.array([62.1e-6 + 1e-7 * i for i in range(19)])
    zero = -4.1e-3
    found = cell_currents(zero, zero + 2 * currents)
    assert found == pytest.approx(currents, rel=1e-9)


def test_cell_currents_wrong_way_refused():
    single = np.full(19, -4.0e-3 + 2 * 15e-6)
    single[16] = -4.0e-3 - 2 * 15e-6
    with pytest.raises(DataError, match="b2"):
        cell_currents(-4.0e-3, single)


def test_cell_currents_bad_input():
    with pytest.raises(ValueError):
        cell_currents(0.0, np.ones(18))
    single = np.ones(19)
    single[3] = np.nan
    with pytest.raises(DataError):
        cell_currents(0.0, single)


# admittance

def test_cell_admittance_known():
    conductance, capacitance = 5.8e-8, 270e-15
    for frequency in (1e3, 1e8):
        admittance = 1 / 50 + conductance + 2j * math.pi * frequency * (2e-12 + capacitance)
        g, c = cell_admittance(frequency, admittance, 50.0, 2e-12)
        assert g * FULL_SCALE_LSB == pytest.approx(conductance, rel=1e-6)
        assert c * FULL_SCALE_LSB == pytest.approx(capacitance, rel=1e-6)


def test_cell_admittance_refuses_zero_frequency():
    with pytest.raises(ValueError):
        cell_admittance(0.0, 0.02, 50.0, 2e-12)


# switching delays

def gate_bench(delays_up, delays_down, rail_up, rail_down, patterns, step=1e-12):
    """clock and gp - gn of every cell as ramps that cross zero at the given delays after each clock fall"""
    length = (len(patterns) + 1) * PERIOD
    time = np.arange(0, length, step)
    falls = [PERIOD * (i + 1) + 50e-12 for i in range(len(patterns))]
    points = [(0.0, 0.0)]
    for fall in falls:
        points += [(fall - 2e-9 - 25e-12, 0.0), (fall - 2e-9 + 25e-12, 1.8), (fall - 25e-12, 1.8), (fall + 25e-12, 0.0)]
    clock = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    gates = []
    for k in range(19):
        points = [(0.0, -1.0)]
        level = -1.0
        previous = [0] * 19
        for fall, pattern in zip(falls, patterns):
            switching = sum(1 for j in range(19) if pattern[j] != previous[j])
            if pattern[k] != previous[k]:
                up = pattern[k] == 1
                delay = (delays_up[k] + rail_up * (switching - 1) if up
                         else delays_down[k] + rail_down * (switching - 1))
                crossing = fall + delay
                points += [(crossing - 20e-12, level), (crossing + 20e-12, -level)]
                level = -level
            previous = pattern
        points.append((length, level))
        gates.append(np.interp(time, [p[0] for p in points], [p[1] for p in points]))
    return time, clock, gates


def patterns():
    result = [[0] * 19]
    for k in range(19):
        result += [[int(j == k) for j in range(19)], [0] * 19]
    result += [[1] * 19, [0] * 19, code_lines(128), [0] * 19]
    return result


def test_delays_known():
    rng = np.random.default_rng(3)
    up = 0.40e-9 + 2e-12 * rng.random(19)
    down = 0.43e-9 + 2e-12 * rng.random(19)
    time, clock, gates = gate_bench(up, down, 60e-15, 25e-15, patterns())
    found = fit_delays(switching_events(time, clock, gates))
    assert found["up"] == pytest.approx(up, abs=0.05e-12)
    assert found["down"] == pytest.approx(down, abs=0.05e-12)
    assert found["rail_up"] == pytest.approx(60e-15, rel=0.02)
    assert found["rail_down"] == pytest.approx(25e-15, rel=0.02)


def test_delays_directions_not_swapped():
    # the faster direction in either order
    for up_delay, down_delay in ((0.40e-9, 0.45e-9), (0.45e-9, 0.40e-9)):
        time, clock, gates = gate_bench(np.full(19, up_delay), np.full(19, down_delay), 0.0, 0.0, patterns())
        found = fit_delays(switching_events(time, clock, gates))
        assert found["up"] == pytest.approx(np.full(19, up_delay), abs=0.05e-12)
        assert found["down"] == pytest.approx(np.full(19, down_delay), abs=0.05e-12)


def test_delays_missing_cell():
    steps = [p for p in patterns() if p[4] == 0]
    time, clock, gates = gate_bench(np.full(19, 0.4e-9), np.full(19, 0.4e-9), 0.0, 0.0, steps)
    with pytest.raises(DataError, match="t5"):
        fit_delays(switching_events(time, clock, gates))


def test_delays_need_a_large_step():
    steps = patterns()[:39]
    time, clock, gates = gate_bench(np.full(19, 0.4e-9), np.full(19, 0.4e-9), 0.0, 0.0, steps)
    with pytest.raises(DataError, match="rail"):
        fit_delays(switching_events(time, clock, gates))


def test_flat_clock_refused():
    time, clock, gates = gate_bench(np.full(19, 0.4e-9), np.full(19, 0.4e-9), 0.0, 0.0, patterns())
    with pytest.raises(DataError, match="clock"):
        switching_events(time, np.zeros_like(clock), gates)


# settling

def test_step_response_pole_only():
    t = np.array([0.0, 100e-12, 200e-12, 1e-9])
    y = step_response(t + 50e-12, 50e-12, TAU_OUTPUT, 0.0)
    assert y == pytest.approx(1 - np.exp(-t / TAU_OUTPUT), abs=1e-12)


def test_step_response_continuous_and_settled():
    t = np.linspace(0, 8e-9, 8001)
    y = step_response(t, 0.0, TAU_OUTPUT, 30e-12)
    assert y[0] == pytest.approx(0.0, abs=1e-12)
    assert y[-1] == pytest.approx(1.0, abs=1e-5)
    assert np.max(np.abs(np.diff(y))) < 0.02


def step_records(tau_cell, starts=(1.30e-9, 17.3e-9), noise=0.0):
    time = np.arange(0, 32e-9, 5e-12)
    value = np.zeros_like(time)
    records = []
    for start, sign in zip(starts, (1, -1)):
        window = (time >= start - 0.3e-9) & (time <= start + 15e-9)
        value[window] = sign * step_response(time[window], start, TAU_OUTPUT, tau_cell)
        value += noise * np.random.default_rng(7).standard_normal(value.size)
        records.append(normalized_step(time, value * 0.4 + 3.1, start - 0.3e-9, start + 15e-9))
        value[:] = 0
    return records


@pytest.mark.parametrize("tau_cell", [8e-12, 40e-12, 85e-12, 300e-12])
def test_settling_fit_known(tau_cell):
    found = fit_settling(step_records(tau_cell), TAU_OUTPUT)
    assert found["tau_cell"] == pytest.approx(tau_cell, rel=0.02)
    assert found["starts"] == pytest.approx([1.30e-9, 17.3e-9], abs=0.5e-12)


# a small cell's step carries the simulator's noise; the fit must not run off to a vanishing time constant
@pytest.mark.parametrize("tau_cell", [40e-12, 85e-12])
def test_settling_fit_of_a_noisy_step(tau_cell):
    found = fit_settling(step_records(tau_cell, noise=0.03), TAU_OUTPUT)
    assert found["tau_cell"] == pytest.approx(tau_cell, rel=0.15)


def test_settling_fit_refuses_a_time_constant_beyond_its_range():
    with pytest.raises(DataError, match="not resolved"):
        fit_settling(step_records(3e-9), TAU_OUTPUT)


def test_normalized_step_refuses_flat_and_short():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(DataError):
        normalized_step(time, np.ones_like(time), 1e-9, 9e-9)
    with pytest.raises(DataError):
        normalized_step(time, time, 1e-9, 1.02e-9)


def test_fit_settling_refuses_no_steps():
    with pytest.raises(DataError):
        fit_settling([], TAU_OUTPUT)


def test_names_and_weights():
    assert NAMES[0] == "t1" and NAMES[14] == "t15" and NAMES[15:] == ["b3", "b2", "b1", "b0"]
    assert WEIGHTS.sum() == 255 and len(CELLS) == 19


# rail modulation

def rail_records(rail, counts_and_levels):
    t = np.arange(-0.8e-9, 4.2e-9, 5e-12)
    shape = 1 / (1 + np.exp(-t / 40e-12))
    records = []
    for count, before, after in counts_and_levels:
        output = before + (after - before) * shape
        y = shape + count * output * rail(t) / (after - before)
        records.append((t, y, before, after, count))
    return records


STEPS = [(8, 0.2, 0.0), (8, 0.0, 0.2), (4, 0.2, 0.1), (4, 0.1, 0.2), (1, 0.2, 0.175), (1, 0.175, 0.2)]


@pytest.mark.parametrize("sign", [1, -1])
def test_rail_shape_known(sign):
    def rail(t):
        return sign * (30e-6 * np.exp(-np.maximum(t, 0) / 1e-9) * (t > 0) - 60e-6 * ((t > -0.4e-9) & (t < -0.2e-9)))
    _, found = fit_rail_shape(rail_records(rail, STEPS))
    outside = (RAIL_GRID <= SWITCHING[0]) | (RAIL_GRID >= SWITCHING[1])
    assert found[outside] == pytest.approx(rail(RAIL_GRID[outside]), abs=0.5e-6)


def test_rail_shape_needs_two_kinds_of_step():
    records = rail_records(lambda t: 0 * t, [(8, 0.2, 0.0), (8, 0.2, 0.0)])
    with pytest.raises(DataError):
        fit_rail_shape(records)
    with pytest.raises(DataError):
        fit_rail_shape(records[:1])


# step placement by area

@pytest.mark.parametrize("shift", [30e-12, -30e-12])
def test_area_start_moves_by_the_area(shift):
    time = np.arange(0, 4e-9, 2e-12)
    fitted = {"tau_cell": 40e-12}
    transistor = step_response(time, 0.7e-9 + shift, TAU_OUTPUT, 40e-12)
    start = area_start(time, transistor, np.zeros_like(time), 0.7e-9, TAU_OUTPUT, fitted)
    assert start == pytest.approx(0.7e-9 + shift, abs=0.2e-12)


def test_area_start_leaves_the_rail_to_the_model():
    # a rail share of known area that the model adds itself moves the start the other way
    time = np.arange(0, 4e-9, 2e-12)
    fitted = {"tau_cell": 40e-12}
    rail = np.where(time > 1e-9, 0.01, 0.0)
    transistor = step_response(time, 0.7e-9, TAU_OUTPUT, 40e-12) + rail
    start = area_start(time, transistor, rail, 0.7e-9, TAU_OUTPUT, fitted)
    assert start == pytest.approx(0.7e-9, abs=0.2e-12)
