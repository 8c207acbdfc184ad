#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from linearity import inl_dnl, order_by_code
from noise import read_spectrum
from settling import settle_edge
from sfdr import LAST_BIN, PERIODS, POINTS_PER_PERIOD, resample
from sfdr import measure as measure_tone
from wrdata import DataError, read_differential, read_transient

CLOCK_HZ = 250e6
PERIOD = 1 / CLOCK_HZ
TONE_START = 36e-9
STEP_WINDOWS = ((15.9e-9, 27.9e-9), (27.9e-9, 39.9e-9))
TRIM_CODES = 32
IREF_UA = (45, 50, 55)
FS_LIMITS_MA = (3.96, 4.04)
SFDR_LIMIT_DBC = 46
SFDR_STRETCH_DBC = 55
MODEL_COLUMNS = ["frequency_mhz", "cycles", "sfdr_dbc", "circuit_spur_dbc"]
FIGURE_SIZE = (6, 3.5)
DPI = 100
CIRCUIT = "schematic blocks, extracted cs_array"


def bin_mhz(tone_bin):
    return tone_bin * CLOCK_HZ / PERIODS / 1e6


# spectrum
def spectrum_dbc(samples, tone_bin):
    """bins 1 to 64 in dB against the tone, and the largest other bin"""
    samples = np.asarray(samples, dtype=float)
    if samples.size <= 2 * LAST_BIN:
        raise DataError(f"record of {samples.size} points is too short for bin {LAST_BIN}")
    power = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.arange(1, LAST_BIN + 1)
    if power[tone_bin] == 0 or power[tone_bin] < np.max(power[bins]):
        raise DataError(f"tone bin {tone_bin} is not the largest of bins 1 to {LAST_BIN}")

    level = 10 * np.log10(np.maximum(power[bins], 1e-30 * power[tone_bin]) / power[tone_bin])
    others = bins != tone_bin
    spur_bin = int(bins[others][np.argmax(level[others])])
    return bins, level, spur_bin, float(level[spur_bin - 1])


def tone_samples(path, tone_start=TONE_START):
    time, value = read_transient(path)
    try:
        return resample(time, value, tone_start, PERIOD)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


# step
def step_trace(time, value, window):
    """time from the 50 % crossing, output in LSB from the start, error in LSB from the final value"""
    edge = settle_edge(time, value, *window)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= window[0]) & (time <= window[1])
    direction = math.copysign(1.0, edge.final - edge.initial)
    level = direction * (value[inside] - edge.initial) / edge.lsb
    error = direction * (value[inside] - edge.final) / edge.lsb
    return time[inside] - edge.crossing, level, error, edge.settle


# trim sweep
def trim_currents(text, source="run log"):
    found = {}
    for code, number in re.findall(r"(?m)^ifs_trim(\d+)_ma\s*=\s*(\S+)\s*$", text):
        try:
            value = float(number)
        except ValueError:
            raise DataError(f"{source}: ifs_trim{code}_ma is '{number}'") from None
        if not (math.isfinite(value) and value > 0):
            raise DataError(f"{source}: ifs_trim{code}_ma is {number}")
        found[int(code)] = value
    missing = sorted(set(range(TRIM_CODES)) - set(found))
    if missing:
        raise DataError(f"{source}: no current for {len(missing)} trim codes, first {missing[0]}")
    return np.array([found[code] for code in range(TRIM_CODES)])


def trim_log(runs, iref_ua):
    """command log of the trim_sweep run whose folder names this reference"""
    found = []
    for folder in (runs / "trim_sweep" / "spec" / "trim_sweep").glob("tt_iref_*"):
        try:
            iref = float(folder.name.removeprefix("tt_iref_"))
        except ValueError:
            continue
        if math.isclose(iref * 1e6, iref_ua, rel_tol=1e-6):
            found.append(folder)
    if len(found) != 1:
        raise DataError(f"expected one trim_sweep run at iref {iref_ua} uA under {runs}, found {len(found)}")
    path = found[0] / "command.log"
    try:
        return path.read_text(), path
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None


def trim_nonlinearity(current):
    """largest departure from the line through the two end codes, in steps of that line"""
    current = np.asarray(current, dtype=float)
    step = (current[-1] - current[0]) / (current.size - 1)
    if not step > 0:
        raise DataError("full-scale current does not rise with the trim code")
    line = current[0] + step * np.arange(current.size)
    return float(np.max(np.abs(current - line)) / step)


# model sweep
def read_model_sweep(path):
    path = Path(path)
    if not path.exists():
        raise DataError(f"{path} does not exist yet; `make model-sweep` writes it")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise DataError(f"{path}: needs a comment line, a header and at least one row")
    rows = list(csv.reader(lines[1:]))
    header = [name.strip() for name in rows[0]]
    if header != MODEL_COLUMNS:
        raise DataError(f"{path}: columns are {','.join(header)}, expected {','.join(MODEL_COLUMNS)}")

    table = []
    for number, row in enumerate(rows[1:], start=3):
        if not row:
            continue
        if len(row) != len(MODEL_COLUMNS):
            raise DataError(f"{path}:{number}: {len(row)} values, expected {len(MODEL_COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise DataError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: nan or inf value")
        table.append(values)
    if not table:
        raise DataError(f"{path}: no data rows")
    table = np.array(table)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(f"{path}: frequencies must rise")
    return lines[0].lstrip("#").strip(), {name: table[:, i] for i, name in enumerate(MODEL_COLUMNS)}


# drawing
def new_figure(columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)
    return figure, list(axes[0])


def save(figure, path, caption):
    lines = textwrap.wrap(caption, 140)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.035 * len(lines) + 0.005, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": f"generated by tools/datasheet_plots.py, {caption}"})
    import matplotlib.pyplot as plt
    plt.close(figure)


def plot_spectrum(runs, out, source):
    samples = tone_samples(runs / "sfdr_tt" / "spec" / "sfdr" / "tt" / "sfdr.dat")
    bins, level, spur_bin, spur = spectrum_dbc(samples, 11)
    figure, (axis,) = new_figure()
    frequency = bin_mhz(bins)
    axis.vlines(frequency, -120, level, linewidth=1.2)
    axis.plot(bin_mhz(11), 0, "o", color="tab:green", label=f"tone, {bin_mhz(11):.2f} MHz")
    axis.plot(bin_mhz(spur_bin), spur, "s", color="tab:red",
              label=f"largest spur, {bin_mhz(spur_bin):.2f} MHz, {spur:.1f} dBc")
    axis.set_xlim(0, CLOCK_HZ / 2e6)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.legend(loc="upper right")
    save(figure, out / "datasheet_spectrum.png", f"sfdr bench, tt, {source}, {CIRCUIT}")
    return f"spectrum: largest spur {spur:.2f} dBc in bin {spur_bin}"


def plot_linearity(runs, out, source):
    curves = []
    for label, folder in (("nominal", "linearity_tt/spec/linearity/tt"),
                          ("mismatch sample 1", "linearity_sample/spec/linearity/tt_sample_1")):
        path = runs / folder / "linearity.dat"
        codes, values = read_differential(path)
        try:
            curves.append((label, *inl_dnl(order_by_code(codes, values))))
        except DataError as error:
            raise DataError(f"{path}: {error}") from None

    figure, (inl_axis, dnl_axis) = new_figure(2)
    for label, inl, dnl in curves:
        inl_axis.plot(np.arange(inl.size), inl, linewidth=0.9, label=f"{label}, {np.max(np.abs(inl)):.3f} LSB")
        dnl_axis.plot(np.arange(1, dnl.size + 1), dnl, linewidth=0.9, label=f"{label}, {np.max(np.abs(dnl)):.3f} LSB")
    for axis, name in ((inl_axis, "INL"), (dnl_axis, "DNL")):
        axis.axhspan(-0.5, 0.5, color="tab:green", alpha=0.08)
        axis.set_ylim(-0.6, 0.6)
        axis.set_xlim(0, 255)
        axis.set_xlabel("code")
        axis.set_ylabel(f"{name} (LSB)")
        axis.legend(loc="lower right", fontsize=6)
    save(figure, out / "datasheet_linearity.png", f"linearity bench, tt, nominal and fixed-seed sample 1, {source}, {CIRCUIT}")
    return "linearity: " + ", ".join(f"{label} INL {np.max(np.abs(inl)):.4f} DNL {np.max(np.abs(dnl)):.4f}"
                                     for label, inl, dnl in curves)


def plot_step(runs, out, source):
    time, value = read_transient(runs / "settle_tt" / "spec" / "settle" / "tt" / "settle.dat")
    traces = [step_trace(time, value, window) for window in STEP_WINDOWS]
    figure, (step_axis, error_axis) = new_figure(2)
    for (t, level, error, settle), label in zip(traces, ("code 0 to 255", "code 255 to 0")):
        step_axis.plot(t * 1e9, level, linewidth=0.9, label=label)
        error_axis.plot(t * 1e9, error, linewidth=0.9, label=f"{label}, {settle * 1e9:.3f} ns")
    step_axis.set_xlim(-1, 4)
    step_axis.set_xlabel("time from the 50 % crossing (ns)")
    step_axis.set_ylabel("output (LSB from the start)")
    step_axis.legend(loc="lower right", fontsize=6)
    error_axis.axhspan(-0.5, 0.5, color="tab:green", alpha=0.15, label="0.5 LSB band")
    error_axis.axvline(2, color="tab:red", linewidth=0.8, linestyle="--")
    error_axis.set_xlim(-0.5, 4)
    error_axis.set_ylim(-3, 3)
    error_axis.set_xlabel("time from the 50 % crossing (ns)")
    error_axis.set_ylabel("error (LSB)")
    error_axis.legend(loc="upper right", fontsize=6)
    save(figure, out / "datasheet_step.png", f"settle bench, tt, {source}, {CIRCUIT}")
    return "step: " + ", ".join(f"{settle * 1e9:.4f} ns" for *_, settle in traces)


def plot_trim(runs, out, source):
    sweeps = []
    for iref in IREF_UA:
        text, path = trim_log(runs, iref)
        sweeps.append((iref, trim_currents(text, path)))
    figure, (axis,) = new_figure()
    codes = np.arange(TRIM_CODES)
    for iref, current in sweeps:
        axis.plot(codes, current, "o-", markersize=2.5, linewidth=0.9, label=f"iref {iref} uA")
    axis.axhspan(*FS_LIMITS_MA, color="tab:green", alpha=0.15, label="4.00 mA +-1 %")
    axis.set_xlim(0, TRIM_CODES - 1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("full-scale current (mA)")
    axis.legend(loc="upper left")
    save(figure, out / "datasheet_trim.png", f"trim_sweep bench, tt, 27 C, nominal supplies, {source}, {CIRCUIT}")
    return "trim: " + ", ".join(f"{iref} uA {current[0]:.4f} to {current[-1]:.4f} mA, "
                                f"{trim_nonlinearity(current):.3f} step from the end-point line" for iref, current in sweeps)


def plot_noise(runs, out, source):
    folder = runs / "noise_tt" / "spec" / "noise" / "tt"
    curves = [(code, *read_spectrum(folder / name)) for code, name in (("255", "noise.dat"), ("128", "noise_mid.dat"))]
    figure, (axis,) = new_figure()
    for code, frequency, density in curves:
        axis.loglog(frequency, density * 1e9, linewidth=1.0, label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output noise (nV/sqrt(Hz))")
    axis.legend(loc="upper right")
    save(figure, out / "datasheet_noise.png", f"noise bench (.noise estimate), tt, {source}, {CIRCUIT}")
    return "noise: " + ", ".join(f"code {code} {density[-1] * 1e9:.3f} nV/sqrt(Hz) at {frequency[-1] / 1e6:.1f} MHz"
                                 for code, frequency, density in curves)


def transistor_points(runs):
    points = []
    for folder, name, tone_bin in (("sfdr_tt", "sfdr", 11), ("sfdr49_tt", "sfdr49", 49)):
        path = runs / folder / "spec" / name / "tt" / f"{name}.dat"
        sfdr, _ = measure_tone(path, TONE_START, PERIOD, tone_bin)
        points.append((bin_mhz(tone_bin), sfdr))
    return points


def plot_sfdr_frequency(runs, out, source, model_path):
    comment, model = read_model_sweep(model_path)
    points = transistor_points(runs)
    figure, (axis,) = new_figure()
    axis.plot(model["frequency_mhz"], model["sfdr_dbc"], "o-", markersize=3, linewidth=0.9, label="SFDR, model")
    axis.plot(model["frequency_mhz"], -model["circuit_spur_dbc"], "^--", markersize=3, linewidth=0.8,
              label="circuit-only spur below the tone, model")
    axis.plot(*zip(*points), "s", color="tab:red", markersize=5, label="SFDR, transistors")
    axis.axhline(SFDR_LIMIT_DBC, color="tab:red", linewidth=0.7, linestyle=":")
    axis.plot(bin_mhz(49), SFDR_STRETCH_DBC, "_", color="tab:purple", markersize=14, label="stretch row at 95.70 MHz")
    axis.set_xlim(0, CLOCK_HZ / 2e6)
    axis.set_xlabel("output frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.legend(loc="lower left", fontsize=6)
    save(figure, out / "datasheet_sfdr_frequency.png",
         f"model: {model_path} ({comment}); transistors: sfdr and sfdr49 benches, tt, {source}, {CIRCUIT}")
    return "sfdr against frequency: transistors " + ", ".join(f"{mhz:.2f} MHz {sfdr:.2f} dBc" for mhz, sfdr in points)


PLOTS = {
    "spectrum": plot_spectrum,
    "linearity": plot_linearity,
    "step": plot_step,
    "trim": plot_trim,
    "noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves from the runs of make datasheet.")
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"), help="folder of the signoff sim runs")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--model-sweep", type=Path, default=Path("doc/model_sweep.csv"))
    parser.add_argument("--source", required=True, help="the run named under each plot, such as a commit")
    args = parser.parse_args(argv)

    failed = []
    for name, plot in [*PLOTS.items(), ("sfdr_frequency", None)]:
        try:
            if plot is None:
                print(plot_sfdr_frequency(args.runs, args.out, args.source, args.model_sweep))
            else:
                print(plot(args.runs, args.out, args.source))
        except (DataError, ValueError) as error:
            print(f"datasheet_plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: {len(failed)} of {len(PLOTS) + 1} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
