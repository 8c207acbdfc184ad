import math

import numpy as np
import pytest

from conftest import run_script, write_wrdata
from datasheet_plots import (Sources, linearity_curves, read_model_sweep, spectrum_dbc, step_trace, trim_currents,
                             trim_nonlinearity)
from wrdata import DataError

POINTS = 4096
SPUR_50DB = 10 ** (-50 / 20)
SPUR_60DB = 10 ** (-60 / 20)
MODEL_HEADER = "frequency_mhz,cycles,sfdr_dbc,circuit_spur_dbc"


def tones(*components):
    n = np.arange(POINTS)
    return sum(amplitude * np.sin(2 * np.pi * k * n / POINTS + 0.3 * k) for k, amplitude in components)


# spectrum
def test_tone_and_spur_levels():
    bins, level, spur_bin, spur = spectrum_dbc(tones((11, 1.0), (33, SPUR_50DB)), 11)
    assert bins[0] == 1 and bins[-1] == 64
    assert level[10] == pytest.approx(0.0, abs=1e-9)
    assert (spur_bin, spur) == (33, pytest.approx(-50.0, abs=1e-6))


@pytest.mark.parametrize("low, high", [(SPUR_60DB, SPUR_50DB), (SPUR_50DB, SPUR_60DB)])
def test_largest_spur_in_either_order(low, high):
    _, _, spur_bin, spur = spectrum_dbc(tones((49, 1.0), (5, low), (60, high)), 49)
    assert spur_bin == (60 if high > low else 5)
    assert spur == pytest.approx(-50.0, abs=1e-6)


def test_spectrum_without_tone():
    with pytest.raises(DataError):
        spectrum_dbc(tones((20, 1.0)), 11)


def test_spectrum_too_short():
    with pytest.raises(DataError):
        spectrum_dbc(np.ones(100), 11)


# step
def exponential_step(initial, final, tau=0.1e-9, start=16e-9):
    time = np.linspace(15.9e-9, 27.9e-9, 24001)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return time, initial + (final - initial) * rise


@pytest.mark.parametrize("initial, final", [(-0.2, 0.2), (0.2, -0.2)])
def test_step_of_known_time_constant(initial, final):
    time, value = exponential_step(initial, final)
    shift, level, error, settle = step_trace(time, value, (15.9e-9, 27.9e-9))
    assert settle == pytest.approx(0.1e-9 * math.log(255), rel=2e-3)
    assert np.interp(0.0, shift, level) == pytest.approx(127.5, abs=0.05)
    assert level[-1] == pytest.approx(255, abs=1e-3)
    assert error[0] == pytest.approx(-255, abs=1e-3)


def test_step_that_never_moves():
    time = np.linspace(15.9e-9, 27.9e-9, 1000)
    with pytest.raises(DataError):
        step_trace(time, np.full(time.size, 0.1), (15.9e-9, 27.9e-9))


# trim sweep
def trim_text(codes=range(32), value=lambda code: 3.36 + 0.04 * code):
    return "".join(f"ifs_trim{code}_ma = {value(code):.6f}\n" for code in codes)


def test_trim_currents_in_code_order():
    current = trim_currents("noise before\n" + trim_text(reversed(range(32))))
    assert current.size == 32
    assert current[0] == pytest.approx(3.36) and current[16] == pytest.approx(4.00) and current[31] == pytest.approx(4.60)


def test_trim_code_missing():
    with pytest.raises(DataError, match="first 7"):
        trim_currents(trim_text([code for code in range(32) if code != 7]))


@pytest.mark.parametrize("bad", ["nan", "-4.0", "4.0mA", "0"])
def test_trim_current_garbled(bad):
    text = trim_text().replace("ifs_trim3_ma = 3.480000", f"ifs_trim3_ma = {bad}")
    with pytest.raises(DataError):
        trim_currents(text)


def test_trim_line_exact():
    assert trim_nonlinearity(3.36 + 0.04 * np.arange(32)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("code, shift", [(10, 0.5), (20, -0.25)])
def test_trim_bent_code(code, shift):
    current = 3.36 + 0.04 * np.arange(32)
    current[code] += 0.04 * shift
    assert trim_nonlinearity(current) == pytest.approx(abs(shift), rel=1e-9)


def test_trim_falling_current():
    with pytest.raises(DataError):
        trim_nonlinearity(4.6 - 0.04 * np.arange(32))


def test_trim_empty_log():
    with pytest.raises(DataError):
        trim_currents("")


# model sweep
def model_file(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_model_sweep_read(tmp_path):
    path = model_file(tmp_path / "sweep.csv", ["# model sweep, tt", MODEL_HEADER,
                                               "21.484375,11,58.8,-77.9", "95.703125,49,56.1,-66.0"])
    comment, table = read_model_sweep(path)
    assert comment == "model sweep, tt"
    assert list(table["cycles"]) == [11, 49]
    assert table["circuit_spur_dbc"][1] == pytest.approx(-66.0)


def test_model_sweep_missing(tmp_path):
    with pytest.raises(DataError, match="model-sweep"):
        read_model_sweep(tmp_path / "absent.csv")


@pytest.mark.parametrize("lines", [
    [MODEL_HEADER, "21.484375,11,58.8,-77.9"],
    ["# no rows", MODEL_HEADER],
    ["# columns swapped", "frequency_mhz,cycles,circuit_spur_dbc,sfdr_dbc", "21.484375,11,-77.9,58.8"],
    ["# short row", MODEL_HEADER, "21.484375,11,58.8"],
    ["# garbled", MODEL_HEADER, "21.484375,11,fifty,-77.9"],
    ["# nan", MODEL_HEADER, "21.484375,11,nan,-77.9"],
    ["# falling", MODEL_HEADER, "95.703125,49,56.1,-66.0", "21.484375,11,58.8,-77.9"],
], ids=["no_comment", "no_rows", "columns_swapped", "short_row", "garbled", "nan", "falling"])
def test_model_sweep_bad(tmp_path, lines):
    with pytest.raises(DataError):
        read_model_sweep(model_file(tmp_path / "sweep.csv", lines))


# the script
def test_script_makes_what_it_can(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    out.mkdir()
    folder = runs / "settle_tt" / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    tau = 0.1e-9
    time = np.linspace(15.9e-9, 39.9e-9, 48001)
    rising = np.where(time > 16e-9, 1 - np.exp(-(time - 16e-9) / tau), 0.0)
    falling = np.where(time > 28e-9, 1 - np.exp(-(time - 28e-9) / tau), 0.0)
    value = -0.2 + 0.4 * rising - 0.4 * falling
    write_wrdata(folder / "settle.dat", ["time", "v(outp)", "v(outn)"], time, 3.3 + value / 2, 3.3 - value / 2)

    done = run_script("tools/datasheet_plots.py", "--runs", runs, "--out", out,
                      "--model-sweep", tmp_path / "absent.csv", "--source", "commit test")
    assert done.returncode == 1
    assert (out / "datasheet_step.png").stat().st_size < 100_000
    assert "sfdr_frequency" in done.stderr and "make model-sweep" in done.stderr
    assert "6 of 7 plots not made" in done.stderr
    settles = [float(figure.split()[0]) for figure in done.stdout.split("step: ")[1].splitlines()[0].split(", ")]
    assert settles == [pytest.approx(0.1 * math.log(255), rel=2e-3)] * 2


def test_script_needs_source(tmp_path):
    done = run_script("tools/datasheet_plots.py", "--runs", tmp_path)
    assert done.returncode == 2


def test_trim_log_by_reference(tmp_path):
    from datasheet_plots import trim_log

    base = tmp_path / "trim_sweep" / "spec" / "trim_sweep"
    for iref in ("4.5e-05", "5e-05", "5.5e-05"):
        (base / f"tt_iref_{iref}").mkdir(parents=True)
        (base / f"tt_iref_{iref}" / "command.log").write_text(iref)
    assert trim_log(tmp_path, 45)[0] == "4.5e-05"
    assert trim_log(tmp_path, 55)[0] == "5.5e-05"
    with pytest.raises(DataError):
        trim_log(tmp_path, 60)


# sign-off run first
def settle_record(folder, tau):
    folder.mkdir(parents=True)
    time = np.linspace(15.9e-9, 39.9e-9, 48001)
    rising = np.where(time > 16e-9, 1 - np.exp(-(time - 16e-9) / tau), 0.0)
    falling = np.where(time > 28e-9, 1 - np.exp(-(time - 28e-9) / tau), 0.0)
    value = -0.2 + 0.4 * rising - 0.4 * falling
    write_wrdata(folder / "settle.dat", ["time", "v(outp)", "v(outn)"], time, 3.3 + value / 2, 3.3 - value / 2)


def test_record_from_signoff_run_where_it_exists(tmp_path):
    (tmp_path / "signoff" / "spec" / "sfdr" / "tt").mkdir(parents=True)
    (tmp_path / "signoff" / "spec" / "sfdr" / "tt" / "sfdr.dat").write_text("")
    sources = Sources(tmp_path / "runs", "commit own", tmp_path / "signoff", "CI run at commit ci")
    path, origin = sources.record("sfdr")
    assert path == tmp_path / "signoff" / "spec" / "sfdr" / "tt" / "sfdr.dat"
    assert origin == "sfdr bench in CI run at commit ci"
    path, origin = sources.record("settle")
    assert path == tmp_path / "runs" / "settle_tt" / "spec" / "settle" / "tt" / "settle.dat"
    assert origin == "settle bench in commit own"


def test_high_tone_from_model_bench(tmp_path):
    (tmp_path / "signoff" / "spec" / "model" / "tt").mkdir(parents=True)
    (tmp_path / "signoff" / "spec" / "model" / "tt" / "sfdr49.dat").write_text("")
    path, origin = Sources(tmp_path / "runs", "own", tmp_path / "signoff", "CI").record("sfdr49")
    assert path.parent == tmp_path / "signoff" / "spec" / "model" / "tt"
    assert origin.startswith("model bench")


def test_linearity_needs_a_sample_in_signoff_run(tmp_path):
    (tmp_path / "signoff" / "spec" / "linearity" / "tt").mkdir(parents=True)
    path, _ = Sources(tmp_path / "runs", "own", tmp_path / "signoff", "CI").record("linearity")
    assert path == tmp_path / "runs" / "linearity_tt" / "spec" / "linearity"


@pytest.mark.parametrize("signoff_tau, own_tau", [(0.1e-9, 0.2e-9), (0.2e-9, 0.1e-9)])
def test_script_takes_step_from_signoff_run(tmp_path, signoff_tau, own_tau):
    settle_record(tmp_path / "signoff" / "spec" / "settle" / "tt", signoff_tau)
    settle_record(tmp_path / "runs" / "settle_tt" / "spec" / "settle" / "tt", own_tau)
    (tmp_path / "out").mkdir()
    done = run_script("tools/datasheet_plots.py", "--runs", tmp_path / "runs", "--out", tmp_path / "out",
                      "--signoff", tmp_path / "signoff", "--signoff-source", "CI run", "--source", "own",
                      "--model-sweep", tmp_path / "absent.csv")
    settles = [float(figure.split()[0]) for figure in done.stdout.split("step: ")[1].splitlines()[0].split(", ")]
    assert settles == [pytest.approx(signoff_tau * 1e9 * math.log(255), rel=2e-3)] * 2


def test_signoff_run_needs_its_source(tmp_path):
    done = run_script("tools/datasheet_plots.py", "--runs", tmp_path, "--signoff", tmp_path, "--source", "own")
    assert done.returncode == 2


# linearity samples
def linearity_record(path, errors):
    path.parent.mkdir(parents=True)
    codes = np.arange(256)
    level = -0.2 + 0.4 * (codes + errors) / 255
    write_wrdata(path, ["code", "v(outp)", "v(outn)"], codes, 3.3 - level / 2, 3.3 + level / 2)


def test_linearity_samples_in_number_order(tmp_path):
    for number, bump in ((10, 0.3), (2, 0.1), (1, 0.2)):
        errors = np.zeros(256)
        errors[100] = bump
        linearity_record(tmp_path / f"tt_sample_{number}" / "linearity.dat", errors)
    curves = linearity_curves(tmp_path)
    assert [curve[0] for curve in curves] == ["sample 1", "sample 2", "sample 10"]
    assert [round(float(np.max(np.abs(curve[2]))), 3) for curve in curves] == [0.2, 0.1, 0.3]


def test_linearity_without_samples(tmp_path):
    linearity_record(tmp_path / "tt" / "linearity.dat", np.zeros(256))
    with pytest.raises(DataError, match="no mismatch sample"):
        linearity_curves(tmp_path)
