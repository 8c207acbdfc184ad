import importlib.util

import pytest

import shared_run
from conftest import ROOT

HEADER = """* tt
.param MC_MM_SWITCH=0
.option seed=1
.temp {temp}
.param vdd={vdd}
.param vddio={vddio}
.param iref={iref}
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text("* cells\n")
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def at_point(tmp_path, monkeypatch, name, temp=27, vdd=1.8, vddio=3.3, iref=5e-5):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER.format(temp=temp, vdd=vdd, vddio=vddio, iref=iref))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    for variable, value in (("TEMP", temp), ("VDD", vdd), ("VDDIO", vddio), ("IREF", iref)):
        monkeypatch.setenv(f"SIGNOFF_{variable}", str(value))
    return folder


def test_header_takes_the_given_temperature_and_supplies(bench, tmp_path, monkeypatch):
    at_point(tmp_path, monkeypatch, "hot", temp=85, vdd=1.98, vddio=3.63)
    text = bench.header(bench.NOMINAL)
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".param vddio=3.3\n" in text
    assert "85" not in text and "1.98" not in text and "3.63" not in text
    assert ".param iref=5e-05\n" in text
    assert bench.header(bench.conditions(nominal=False)) == HEADER.format(temp=85, vdd=1.98, vddio=3.63, iref=5e-05)


@pytest.mark.parametrize("drop, twice", [(".temp 85\n", None), (None, ".param vdd=1.98\n")])
def test_header_without_or_with_a_repeated_setting_fails(bench, tmp_path, monkeypatch, drop, twice):
    folder = at_point(tmp_path, monkeypatch, "hot", temp=85, vdd=1.98, vddio=3.63)
    text = (folder / "header.spice").read_text()
    text = text.replace(drop, "") if drop else text + twice
    (folder / "header.spice").write_text(text)
    with pytest.raises(bench.BenchError, match="times, not once"):
        bench.header(bench.NOMINAL)


# trim code 22 is 10110: trim4, trim2 and trim1 high
def test_trim_levels_and_in_place_changes(bench, tmp_path):
    assert bench.levels(22, 1.8) == [0, 1.8, 1.8, 0, 1.8]
    text = bench.deck([0, 22], bench.NOMINAL, tmp_path / "h.spice")
    assert "vtrim4 trimsource4 0 0\n" in text
    assert [line for line in text.splitlines() if line.startswith("alter")] == [
        "alter vtrim0 dc = 0", "alter vtrim1 dc = 1.8", "alter vtrim2 dc = 1.8", "alter vtrim3 dc = 0",
        "alter vtrim4 dc = 1.8"]
    assert text.index("print ifs_trim0_ma") < text.index("alter vtrim1") < text.index("print ifs_trim22_ma")
    assert "reset" not in text.split(".control")[1]


def key(bench, folder, trim_codes, nominal):
    values = bench.conditions(nominal)
    header_path = folder / "h.spice"
    header_path.write_text(bench.header(values))
    return shared_run.run_key(bench.deck(trim_codes, values, header_path), folder, [],
                              set_by_deck=bench.SET_BY_DECK)


# the nominal readings of every at-point with one reference are one run; the run's own condition is not
def test_at_points_share_nominal_decks_only(bench, tmp_path, monkeypatch):
    nominal = at_point(tmp_path, monkeypatch, "nominal")
    keys = {"nominal": key(bench, nominal, [0, 31], True), "nominal_run": key(bench, nominal, [0, 31], False)}
    hot = at_point(tmp_path, monkeypatch, "hot", temp=85, vdd=1.98, vddio=3.63)
    keys.update(hot=key(bench, hot, [0, 31], True), hot_run=key(bench, hot, [0, 31], False))
    low = at_point(tmp_path, monkeypatch, "low_reference", iref=4.5e-5)
    keys.update(low=key(bench, low, [0, 31], True))
    assert keys["nominal"] == keys["nominal_run"] == keys["hot"]
    assert keys["hot_run"] != keys["nominal"]
    assert keys["low"] != keys["nominal"]
