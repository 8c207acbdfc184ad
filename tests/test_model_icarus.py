import shutil

import numpy as np
import pytest

from model_params import RAIL_GRID, ideal_parameters, step_response, write_parameters
from model_tone import ModelError, compile_model, model_tone, run_codes
from wrdata import read_table

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")

LSB_VOLTS = 50 * 4.00e-3 / 255


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model"))


def settled_levels(path):
    _, columns = read_table(path)
    return columns["v(outp)"][-1], columns["v(outn)"][-1]


def test_full_scale_levels(binary, tmp_path):
    outp, outn = settled_levels(run_codes(binary, tmp_path, "high", [255], periods=12))
    assert outp == pytest.approx(3.3 - 0.2, abs=1e-9)
    assert outn == pytest.approx(3.3, abs=1e-9)
    outp, outn = settled_levels(run_codes(binary, tmp_path, "low", [0], periods=12))
    assert outp - outn == pytest.approx(0.2, abs=1e-9)


def test_reset_code_and_one_lsb(binary, tmp_path):
    # code 128 until the first falling edge takes a line, then code 129
    _, columns = read_table(run_codes(binary, tmp_path, "reset", [129], periods=12))
    time, differential = columns["time"], columns["v(outp)"] - columns["v(outn)"]
    assert np.interp(3.5e-9, time, differential) == pytest.approx(0.2 - 128 * 2 * LSB_VOLTS, abs=1e-9)
    assert differential[-1] == pytest.approx(0.2 - 129 * 2 * LSB_VOLTS, abs=1e-9)


def crossing(time, value, start):
    inside = (time >= start) & (time <= start + 3.9e-9)
    t, v = time[inside], value[inside]
    middle = (v[0] + v[-1]) / 2
    index = np.flatnonzero((v - middle) * (v[0] - middle) <= 0)[0]
    return t[index - 1] + (t[index] - t[index - 1]) * (v[index - 1] - middle) / (v[index - 1] - v[index])


def test_delay_up_and_down_not_swapped(binary, tmp_path):
    values = ideal_parameters()
    for name in [key for key in values if key.startswith("delay_up_")]:
        values[name] = 0.3e-9
    for name in [key for key in values if key.startswith("delay_down_")]:
        values[name] = 1.1e-9
    write_parameters(tmp_path / "p.txt", values)

    # line changes after the rise at 2 ns, taken by the fall at 4 ns; code 255 then 0 from the fall at 8 ns
    path = run_codes(binary, tmp_path, "edges", [255, 0, 0, 0], tmp_path / "p.txt", periods=4)
    _, columns = read_table(path)
    time, differential = columns["time"], columns["v(outp)"] - columns["v(outn)"]
    tau = 50 * 2e-12
    up = crossing(time, differential, 4.0e-9) - 4.0e-9 - np.log(2) * tau
    assert up == pytest.approx(0.3e-9, abs=0.03e-9)
    falling = crossing(time, differential, 8.0e-9) - 8.0e-9 - np.log(2) * tau
    assert falling == pytest.approx(1.1e-9, abs=0.03e-9)


# the model's step of one weight class follows the fit's own equation, and the other classes stay steps
@pytest.mark.parametrize("weight, code", [(16, 144), (1, 129)])
def test_cell_time_constant_follows_the_fitted_equation(binary, tmp_path, weight, code):
    values = ideal_parameters()
    values[f"tau_cell_{weight}"] = 80e-12
    write_parameters(tmp_path / "p.txt", values)
    path = run_codes(binary, tmp_path, "settle", [code, code], tmp_path / "p.txt", periods=3)
    _, columns = read_table(path)
    time, differential = columns["time"], columns["v(outp)"] - columns["v(outn)"]
    start = 4.0e-9 + 0.5e-9
    after = (time > start) & (time < start + 1e-9)
    expected = step_response(time[after], start, 50 * 2e-12, 80e-12)
    before, final = differential[np.searchsorted(time, start) - 1], differential[-1]
    assert (differential[after] - before) / (final - before) == pytest.approx(expected, abs=1e-6)
    pole_only = step_response(time[after], start, 50 * 2e-12, 0.0)
    assert np.max(np.abs(expected - pole_only)) > 0.2


def test_ideal_tone_at_quantization_limit(binary, tmp_path):
    sfdr, spur, _ = model_tone(binary, tmp_path, "ideal", 11)
    assert sfdr == pytest.approx(58.9, abs=0.1)
    assert spur < -100


def test_parameter_file_is_read(binary, tmp_path):
    values = ideal_parameters()
    write_parameters(tmp_path / "p.txt", values)
    sfdr, spur, _ = model_tone(binary, tmp_path, "read", 11, tmp_path / "p.txt")
    assert sfdr == pytest.approx(58.9, abs=0.1)
    assert spur < -100


def test_rail_delay_gives_third_harmonic(binary, tmp_path):
    # a delay that grows with the cells switching makes an error in step times step magnitude, so bin 33
    values = ideal_parameters()
    values["rail_delay_up"] = values["rail_delay_down"] = 1.6e-12
    write_parameters(tmp_path / "p.txt", values)
    _, spur, spur_bin = model_tone(binary, tmp_path, "rail", 11, tmp_path / "p.txt")
    assert spur_bin == 33
    assert -85 < spur < -65


@pytest.mark.parametrize("gain", [1e-4, -1e-4])
def test_rail_gain_gives_third_harmonic(binary, tmp_path, gain):
    # the rail scales every cell by the number switching: output times step magnitude, so bin 33 for either sign
    values = ideal_parameters()
    values["rail_origin"] = 0.7e-9
    for i, t in enumerate(RAIL_GRID):
        values[f"rail_{i:03d}"] = gain * np.exp(-t / 1e-9) if t > 0 else 0.0
    write_parameters(tmp_path / "p.txt", values)
    _, spur, spur_bin = model_tone(binary, tmp_path, "gain", 11, tmp_path / "p.txt")
    assert spur_bin == 33
    assert -100 < spur < -60
    for i, t in enumerate(RAIL_GRID):
        values[f"rail_{i:03d}"] *= 2
    write_parameters(tmp_path / "p.txt", values)
    _, doubled, _ = model_tone(binary, tmp_path, "gain2", 11, tmp_path / "p.txt")
    assert doubled - spur == pytest.approx(6.02, abs=0.3)


def test_one_late_cell_is_seen(binary, tmp_path):
    values = ideal_parameters()
    values["delay_up_t8"] += 20e-12
    values["delay_down_t8"] += 20e-12
    write_parameters(tmp_path / "p.txt", values)
    _, spur, _ = model_tone(binary, tmp_path, "late", 11, tmp_path / "p.txt")
    assert -90 < spur < -50


@pytest.mark.parametrize("text", ["", "r_term 50\n", "vddio 3.3 V\n", "nonsense\n"])
def test_garbled_parameter_file_stops(binary, tmp_path, text):
    (tmp_path / "p.txt").write_text(text)
    with pytest.raises(ModelError):
        run_codes(binary, tmp_path, "bad", [128], tmp_path / "p.txt", periods=4)


def test_missing_parameter_file_stops(binary, tmp_path):
    with pytest.raises(ModelError):
        run_codes(binary, tmp_path, "none", [128], tmp_path / "none.txt", periods=4)
