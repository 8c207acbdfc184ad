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
