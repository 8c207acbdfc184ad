import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from model_params import fit_delays, switching_events
from test_model_params import gate_bench


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the shortened step sequence still separates every cell's delay from the rail delay
def test_step_sequence_separates_cell_and_rail_delays(bench):
    patterns = bench.step_patterns()
    rng = np.random.default_rng(5)
    up = 0.40e-9 + 3e-12 * rng.random(19)
    down = 0.43e-9 + 3e-12 * rng.random(19)
    time, clock, gates = gate_bench(up, down, 45e-15, 30e-15, patterns)
    found = fit_delays(switching_events(time, clock, gates))
    assert found["up"] == pytest.approx(up, abs=0.05e-12)
    assert found["down"] == pytest.approx(down, abs=0.05e-12)
    assert found["rail_up"] == pytest.approx(45e-15, rel=0.02)
    assert found["rail_down"] == pytest.approx(30e-15, rel=0.02)


def test_step_sequence_holds_each_binary_cell_alone(bench):
    patterns = bench.step_patterns()
    zero = [0] * 19
    for index in range(15, 19):
        alone = [int(j == index) for j in range(19)]
        position = patterns.index(alone)
        assert patterns[position - 1] == zero and patterns[position + 1] == zero


def test_steps_deck_drives_each_line_through_an_output_cell(bench):
    text = bench.steps_deck(bench.step_patterns())
    assert not [line for line in text.splitlines() if line.startswith("cwire_")]
    assert text.count(f" {bench.OUTPUT_CELL}") == 19
