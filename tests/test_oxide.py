import numpy as np
import pytest

from conftest import run_script, write_wrdata
from oxide import measure
from wrdata import DataError

STEP = 1e-12
VDD = 1.98


def triangle(time, start, width, height):
    """a triangle of the given height whose base runs from start to start + width"""
    return np.interp(time, [start, start + width / 2, start + width], [0, height, 0], left=0, right=0)


def record(tmp_path, nodes, supply=VDD, name="oxide.dat"):
    time = np.arange(0, 2e-9 + STEP / 2, STEP)
    columns = {"v(vdd)": np.full(time.size, supply)}
    columns.update({key: make(time) for key, make in nodes.items()})
    return write_wrdata(tmp_path / name, ["time", *columns], time, *columns.values())


# a triangle of height h and base w stays above a level l for w (1 - l / h)
def over(height, width, level=0.02):
    return width * (1 - level / height) * 1e12


def test_overshoot_and_undershoot(tmp_path):
    path = record(tmp_path, {
        "v(high)": lambda t: VDD + triangle(t, 0.5e-9, 100e-12, 0.040),
        "v(low)": lambda t: -triangle(t, 1.0e-9, 160e-12, 0.060),
    })
    figures, peak_node, longest_node = measure(path)
    assert figures["oxide_peak_v"] == pytest.approx(VDD + 0.060, abs=1e-6)
    assert figures["oxide_time_ps"] == pytest.approx(over(0.060, 160e-12), abs=0.5)
    assert peak_node == "v(low)"
    assert longest_node == "v(low)"


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_unequal_nodes(tmp_path, swap):
    sizes = [(0.030, 300e-12), (0.045, 80e-12)]
    if swap:
        sizes.reverse()
    path = record(tmp_path, {
        "v(first)": lambda t: VDD + triangle(t, 0.4e-9, sizes[0][1], sizes[0][0]),
        "v(second)": lambda t: VDD + triangle(t, 1.2e-9, sizes[1][1], sizes[1][0]),
    })
    figures, _, _ = measure(path)
    assert figures["oxide_peak_v"] == pytest.approx(VDD + 0.045, abs=1e-6)
    assert figures["oxide_time_ps"] == pytest.approx(over(0.030, 300e-12), abs=0.5)


def test_longest_single_excursion_not_their_sum(tmp_path):
    path = record(tmp_path, {
        "v(node)": lambda t: VDD + triangle(t, 0.3e-9, 100e-12, 0.04) + triangle(t, 1.3e-9, 100e-12, 0.04),
    })
    figures, _, _ = measure(path)
    assert figures["oxide_time_ps"] == pytest.approx(over(0.04, 100e-12), abs=0.5)


def test_node_inside_the_rails(tmp_path):
    path = record(tmp_path, {"v(node)": lambda t: np.where(t < 1e-9, 0.0, VDD)})
    figures, _, longest_node = measure(path)
    assert figures["oxide_peak_v"] == pytest.approx(VDD, abs=1e-9)
    assert figures["oxide_time_ps"] == 0
    assert longest_node is None


def test_excursion_below_the_level_takes_no_time(tmp_path):
    path = record(tmp_path, {"v(node)": lambda t: VDD + triangle(t, 0.5e-9, 400e-12, 0.015)})
    figures, _, _ = measure(path)
    assert figures["oxide_peak_v"] == pytest.approx(VDD + 0.015, abs=1e-6)
    assert figures["oxide_time_ps"] == 0


def test_rails_taken_from_the_supply_column(tmp_path):
    # the same node is 30 mV over a 1.8 V supply; against 1.98 V it would be inside the rails
    path = record(tmp_path, {"v(node)": lambda t: 1.8 + triangle(t, 0.5e-9, 200e-12, 0.030)}, supply=1.8)
    figures, _, _ = measure(path)
    assert figures["oxide_peak_v"] == pytest.approx(1.83, abs=1e-6)
    assert figures["oxide_time_ps"] == pytest.approx(over(0.030, 200e-12), abs=0.5)


def test_command_prints_figures(tmp_path):
    path = record(tmp_path, {"v(node)": lambda t: VDD + triangle(t, 0.5e-9, 100e-12, 0.040)})
    result = run_script("tools/oxide.py", path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["oxide_peak_v"]) == pytest.approx(VDD + 0.040, abs=1e-4)
    assert float(printed["oxide_time_ps"]) == pytest.approx(over(0.04, 100e-12), abs=0.5)


# refusals
def test_missing_supply(tmp_path):
    time = np.arange(0, 1e-9, STEP)
    path = write_wrdata(tmp_path / "oxide.dat", ["time", "v(node)"], time, np.zeros(time.size))
    with pytest.raises(DataError, match="no column named v\\(vdd\\)"):
        measure(path)


def test_supply_only(tmp_path):
    with pytest.raises(DataError, match="no node columns"):
        measure(record(tmp_path, {}))


def test_dead_supply(tmp_path):
    with pytest.raises(DataError, match="supply falls"):
        measure(record(tmp_path, {"v(node)": lambda t: 0 * t}, supply=0.0))


def test_garbled_file(bad_file):
    result = run_script("tools/oxide.py", bad_file)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_file(tmp_path):
    result = run_script("tools/oxide.py", tmp_path / "absent.dat")
    assert result.returncode == 1
    assert result.stdout == ""
