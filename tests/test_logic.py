import pytest

from conftest import ROOT, run_script
from logic_figures import LogicError, failure_lines, parse

CLEAN = "checks = 777\nfailures = 0\nreset_unknowns = 0\n"


def test_counts_are_read():
    text = "fail: 13.980 ns, code 0 steered\nfailures = 726\nreset_unknowns = 4\n"
    assert parse(text) == {"failures": 726, "reset_unknowns": 4}
    assert failure_lines(text) == ["fail: 13.980 ns, code 0 steered"]


def test_clean_run():
    assert parse(CLEAN) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\n",
    "reset_unknowns = 0\n",
    "failures = 0\nreset_unknowns = x\n",
    "failures = -1\nreset_unknowns = 0\n",
    "failures = 2.5\nreset_unknowns = 0\n",
    "failures =\nreset_unknowns = 0\n",
    "failures = 0\nfailures = 3\nreset_unknowns = 0\n",
])
def test_missing_or_garbled_counts_fail(text):
    with pytest.raises(LogicError):
        parse(text)


def test_bench_refuses_a_missing_source(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["logic.py"])
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    bench.SOURCES = bench.SOURCES + ["model/absent.sv"]
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert "compile failed" in str(stop.value)


# the decoder with its registered thermometer lines rearranged at the output
def rearranged_decoder(folder, order):
    text = (ROOT / "rtl" / "dac_decoder.sv").read_text()
    assert text.count("therm <= ") == 2
    text = text.replace("therm <= ", "therm_register <= ")
    text = text.replace("  logic [14:0] therm_next;", "  logic [14:0] therm_next;\n  logic [14:0] therm_register;")
    pins = ", ".join(f"therm_register[{index}]" for index in order)
    text = text.replace("endmodule", f"  assign therm = {{{pins}}};\n\nendmodule")
    path = folder / "dac_decoder.sv"
    path.write_text(text)
    return path


def run_bench(folder, decoder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    bench.SOURCES = [str(decoder) if source == "rtl/dac_decoder.sv" else source for source in bench.SOURCES]
    bench.main()
    return parse(capsys.readouterr().out)


# the concatenation lists therm[14] first, so the identity order is 14 down to 0
IDENTITY = list(range(14, -1, -1))


def test_unchanged_decoder_passes(tmp_path, monkeypatch, capsys):
    decoder = rearranged_decoder(tmp_path, IDENTITY)
    assert run_bench(tmp_path, decoder, monkeypatch, capsys) == {"failures": 0, "reset_unknowns": 0}


@pytest.mark.parametrize("order", [
    list(range(15)),
    IDENTITY[:13] + [0, 1],
], ids=["lines_reversed", "t1_t2_swapped"])
def test_rearranged_lines_fail(tmp_path, monkeypatch, capsys, order):
    decoder = rearranged_decoder(tmp_path, order)
    assert run_bench(tmp_path, decoder, monkeypatch, capsys)["failures"] > 0
    log = (tmp_path / "logic.log").read_text()
    assert "line t1 is" in log and "line t2 is" in log
