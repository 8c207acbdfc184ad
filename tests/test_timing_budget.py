import shutil

import numpy as np
import pytest

from conftest import run_script
from model_params import CELLS
from timing_budget import DELAY, draw_delays, worst_percentile

BINARY = np.array([weight < 16 for _, weight in CELLS])


def test_draws_have_the_sigma_asked():
    delays = draw_delays(2e-12, 4000, seed=3)
    assert delays.shape == (4000, len(CELLS), 2)
    assert np.mean(delays) == pytest.approx(DELAY, abs=0.05e-12)
    assert np.std(delays) == pytest.approx(2e-12, rel=0.02)


def test_draws_repeat_with_the_seed():
    assert np.array_equal(draw_delays(1e-12, 5, seed=7), draw_delays(1e-12, 5, seed=7))
    assert not np.array_equal(draw_delays(1e-12, 5, seed=7), draw_delays(1e-12, 5, seed=8))


def test_binary_cells_late_by_the_skew():
    delays = draw_delays(0.0, 2, seed=1, skew=3e-12)
    assert np.allclose(delays[:, BINARY, :], DELAY + 3e-12)
    assert np.allclose(delays[:, ~BINARY, :], DELAY)


def test_turn_on_late_by_the_skew():
    delays = draw_delays(0.0, 2, seed=1, skew=3e-12, pattern="direction")
    assert np.allclose(delays[:, :, 0], DELAY + 3e-12)
    assert np.allclose(delays[:, :, 1], DELAY)


def test_refused_draws():
    with pytest.raises(ValueError):
        draw_delays(-1e-12, 2, seed=1)
    with pytest.raises(ValueError):
        draw_delays(1e-12, 2, seed=1, pattern="diagonal")


@pytest.mark.parametrize("reverse", [False, True])
def test_percentile_of_unequal_spurs(reverse):
    spurs = [-80.0 - k for k in range(100)]
    if reverse:
        spurs.reverse()
    assert worst_percentile(spurs, 99) == -81.0
    assert worst_percentile(spurs, 100) == -80.0
    assert worst_percentile(spurs, 50) == -130.0


@pytest.mark.parametrize("spurs", [[], [-70.0, float("nan")], [float("inf")]])
def test_percentile_refuses_missing_or_garbled_spurs(spurs):
    with pytest.raises(ValueError):
        worst_percentile(spurs, 99)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_command_with_no_spread_reads_the_ideal_spur(tmp_path):
    result = run_script("tools/timing_budget.py", "--sigma", "0", "--draws", "1", "--work", tmp_path)
    assert result.returncode == 0, result.stderr
    spur = float(result.stdout.split("percentile ")[1].split(" dBc")[0])
    assert spur < -100


def test_command_refuses_no_draws(tmp_path):
    result = run_script("tools/timing_budget.py", "--sigma", "1", "--draws", "0", "--work", tmp_path)
    assert result.returncode != 0
