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


# the transistor tones: the header goes ahead of the decoder delay, every include is absolute
@pytest.mark.parametrize("cycles, data", [(11, "sfdr.dat"), (49, "sfdr49.dat")])
def test_tone_decks_of_both_tones(bench, tmp_path, cycles, data):
    text, written = bench.tone_deck(bench.TONES[cycles])
    assert written == data
    lines = text.splitlines()
    header = lines.index(".include /run/header.spice")
    assert lines[header + 1] == ".include /run/cells.spice"
    assert lines[header + 2].startswith(".param tclkq")
    assert lines.index(".param vdd=1.8 vddio=3.3 iref=50u") < header
    includes = [line.split()[1] for line in lines if line.startswith(".include ")]
    assert all(path.startswith("/") for path in includes)
    assert str(tmp_path / "decoder_front.sp") in includes
    assert str(ROOT / f"bench/stimulus/tone{cycles}.sp") in includes
    assert "$ROOT" not in (tmp_path / "decoder_front.sp").read_text()


def test_tone_deck_without_decoder_delay_refused(bench, tmp_path, monkeypatch):
    deck = tmp_path / "bench" / "tone.sp"
    deck.parent.mkdir()
    deck.write_text("* tone\n.include bench/supplies.sp\nwrdata tone.dat v(outp) v(outn)\n")
    (tmp_path / "bench" / "decoder_front.sp").write_text("* front\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.SimulationError, match="no .param tclkq"):
        bench.tone_deck("bench/tone.sp")


def test_tone_deck_writing_two_files_refused(bench, tmp_path, monkeypatch):
    deck = tmp_path / "bench" / "tone.sp"
    deck.parent.mkdir()
    deck.write_text("* tone\n.param tclkq=1n\nwrdata a.dat v(outp)\nwrdata b.dat v(outn)\n")
    (tmp_path / "bench" / "decoder_front.sp").write_text("* front\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.SimulationError, match="2 wrdata files"):
        bench.tone_deck("bench/tone.sp")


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
