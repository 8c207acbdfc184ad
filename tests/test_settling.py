import math

import numpy as np
import pytest

from conftest import run_script, write_wrdata
from settling import settle_edge
from wrdata import DataError

FIRST_STEP = 5e-9
SECOND_STEP = 15e-9
EDGES = ["--edge", FIRST_STEP - 0.1e-9, FIRST_STEP + 8e-9, "--edge", SECOND_STEP - 0.1e-9, SECOND_STEP + 8e-9]


def time_axis(end=25e-9):
    return np.cumsum(np.tile([0.7e-12, 1.9e-12], int(end / 2.6e-12)))


def exponential_steps(time, first_tau, second_tau):
    # code fraction: 0 to 1 at the first step, back to 0 at the second
    rise = 1 - np.exp(-np.clip(time - FIRST_STEP, 0, None) / first_tau)
    fall = np.exp(-np.clip(time - SECOND_STEP, 0, None) / second_tau)
    return np.where(time < SECOND_STEP, rise, rise * fall)


def step_file(path, fraction, time=None, sign=1):
    time = time_axis() if time is None else time
    swing = 0.2 * sign * fraction
    return write_wrdata(path, ["time", "v(outp)", "v(outn)"], time, 3.3 - swing, 3.1 + swing)


# known answers
@pytest.mark.parametrize("tau", [100e-12, 250e-12])
def test_exponential_step(tau):
    # 50 % at tau ln 2, band exit at tau ln 510
    time = time_axis()
    edge = settle_edge(time, 0.4 * exponential_steps(time, tau, tau), FIRST_STEP - 0.1e-9, FIRST_STEP + 8e-9)
    assert edge.crossing == pytest.approx(FIRST_STEP + tau * math.log(2), abs=1e-14)
    assert edge.settle == pytest.approx(tau * math.log(255), abs=2e-14)
    assert edge.lsb == pytest.approx(0.4 / 255, rel=1e-9)


def test_last_exit_after_glitch():
    # ramp over 100 ps, then a 2 LSB glitch peaking 1.6 ns after the step
    lsb = 1e-3
    time = np.array([0, 1, 1.1, 2.5, 2.6, 2.7, 6]) * 1e-9
    value = np.array([0, 0, 255, 255, 257, 255, 255]) * lsb
    edge = settle_edge(time, value, 0.5e-9, 6e-9)
    assert edge.crossing == pytest.approx(1.05e-9, abs=1e-18)
    assert edge.exit == pytest.approx(2.675e-9, abs=1e-18)
    assert edge.settle == pytest.approx(1.625e-9, abs=1e-18)


@pytest.mark.parametrize("first_tau, second_tau, lines", [
    (250e-12, 100e-12, ["settle_edge1_ns = 1.3853", "settle_edge2_ns = 0.5541", "settle_ns = 1.3853"]),
    (100e-12, 250e-12, ["settle_edge1_ns = 0.5541", "settle_edge2_ns = 1.3853", "settle_ns = 1.3853"]),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_command_reports_worst_edge(tmp_path, first_tau, second_tau, lines, sign):
    path = step_file(tmp_path / "step.txt", exponential_steps(time_axis(), first_tau, second_tau), sign=sign)
    result = run_script("tools/settling.py", path, *EDGES)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == lines


# refusals
def test_not_settled_at_end_of_window():
    time = time_axis()
    with pytest.raises(DataError, match="not settled"):
        settle_edge(time, exponential_steps(time, 250e-12, 250e-12), FIRST_STEP - 0.1e-9, FIRST_STEP + 1e-9)


@pytest.mark.parametrize("level", [0.0, 0.1])
def test_flat_window(level):
    time = time_axis()
    with pytest.raises(DataError, match="does not step|never crosses 50 %"):
        settle_edge(time, np.full(time.size, level), 1e-9, 4e-9)


def test_window_not_covered():
    time = time_axis()
    with pytest.raises(DataError, match="not covered"):
        settle_edge(time, exponential_steps(time, 250e-12, 250e-12), SECOND_STEP, 30e-9)


def test_window_shorter_than_average():
    time = time_axis()
    with pytest.raises(DataError, match="not longer than"):
        settle_edge(time, exponential_steps(time, 250e-12, 250e-12), FIRST_STEP, FIRST_STEP + 0.4e-9)


def test_command_refuses_same_edge_twice(tmp_path):
    path = step_file(tmp_path / "step.txt", exponential_steps(time_axis(), 250e-12, 250e-12))
    result = run_script("tools/settling.py", path, *EDGES[:3], *EDGES[:3])
    assert result.returncode != 0 and result.stdout == ""
    assert "same direction" in result.stderr


def test_command_refuses_one_edge(tmp_path):
    path = step_file(tmp_path / "step.txt", exponential_steps(time_axis(), 250e-12, 250e-12))
    result = run_script("tools/settling.py", path, *EDGES[:3])
    assert result.returncode != 0 and "exactly twice" in result.stderr


def test_command_refuses_unsettled_edge(tmp_path):
    path = step_file(tmp_path / "step.txt", exponential_steps(time_axis(), 250e-12, 250e-12))
    result = run_script("tools/settling.py", path, *EDGES[:3], "--edge", SECOND_STEP - 0.1e-9, SECOND_STEP + 1e-9)
    assert result.returncode != 0 and result.stdout == ""
    assert "not settled" in result.stderr


def test_missing_file(tmp_path):
    result = run_script("tools/settling.py", tmp_path / "absent.txt", *EDGES)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_bad_file(bad_file):
    result = run_script("tools/settling.py", bad_file, *EDGES)
    assert result.returncode != 0 and result.stdout == ""
    assert bad_file.name in result.stderr
