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

# where each record lies, in a signoff run of signoff/dac.toml and in the runs of make datasheet;
# the linearity record is the folder of the bench's runs at tt
RECORDS = {
    "sfdr": ("spec/sfdr/tt/sfdr.dat", "sfdr_tt/spec/sfdr/tt/sfdr.dat", "sfdr bench"),
    "sfdr49": ("spec/model/tt/sfdr49.dat", "sfdr49_tt/spec/sfdr49/tt/sfdr49.dat", "sfdr49 deck"),
    "linearity": ("spec/linearity", "linearity_tt/spec/linearity", "linearity bench"),
    "settle": ("spec/settle/tt/settle.dat", "settle_tt/spec/settle/tt/settle.dat", "settle bench"),
}
LINEARITY_PROBE = "tt_sample_1/linearity.dat"


class Sources:
    """each record from the sign-off run where it holds it, else from the runs of make datasheet"""

    def __init__(self, runs, source, signoff=None, signoff_source=None):
        self.runs, self.source = Path(runs), source
        self.signoff, self.signoff_source = (Path(signoff) if signoff else None), signoff_source

    def record(self, name):
        in_signoff, in_runs, bench = RECORDS[name]
        if self.signoff:
            path = self.signoff / in_signoff
            if (path / LINEARITY_PROBE if name == "linearity" else path).exists():
                return path, f"{'model bench' if name == 'sfdr49' else bench} in {self.signoff_source}"
        return self.runs / in_runs, f"{bench} in {self.source}"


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
    lines = textwrap.wrap(caption, 125)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.035 * len(lines) + 0.005, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": f"generated by tools/datasheet_plots.py, {caption}"})
    import matplotlib.pyplot as plt
    plt.close(figure)


def plot_spectrum(sources, out, name="sfdr", tone_bin=11, file_name="datasheet_spectrum.png"):
    path, origin = sources.record(name)
    samples = tone_samples(path)
    bins, level, spur_bin, spur = spectrum_dbc(samples, tone_bin)
    figure, (axis,) = new_figure()
    frequency = bin_mhz(bins)
    axis.vlines(frequency, -120, level, linewidth=1.2)
    axis.plot(bin_mhz(tone_bin), 0, "o", color="tab:green", label=f"tone, {bin_mhz(tone_bin):.2f} MHz")
    axis.plot(bin_mhz(spur_bin), spur, "s", color="tab:red",
              label=f"largest spur, {bin_mhz(spur_bin):.2f} MHz, {spur:.1f} dBc")
    axis.set_xlim(0, CLOCK_HZ / 2e6)
    axis.set_ylim(-110, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.legend(loc="upper right" if bin_mhz(tone_bin) < CLOCK_HZ / 4e6 else "upper left")
    save(figure, out / file_name, f"{origin}, tt, {CIRCUIT}")
    return f"spectrum at bin {tone_bin}: largest spur {spur:.2f} dBc in bin {spur_bin}, from {path}"


def plot_spectrum49(sources, out):
    return plot_spectrum(sources, out, "sfdr49", 49, "datasheet_spectrum49.png")


def linearity_curves(folder):
    """INL and DNL of the nominal run, where there is one, and of every mismatch sample at tt, in sample order"""
    runs = [("nominal", folder / "tt" / "linearity.dat")] if (folder / "tt" / "linearity.dat").exists() else []
    samples = []
    for path in folder.glob("tt_sample_*/linearity.dat"):
        number = path.parent.name.removeprefix("tt_sample_")
        if not number.isdigit():
            raise DataError(f"{path.parent}: not a numbered sample")
        samples.append((int(number), path))
    runs += [(f"sample {number}", path) for number, path in sorted(samples)]
    if not samples:
        raise DataError(f"no mismatch sample at tt under {folder}")

    curves = []
    for label, path in runs:
        codes, values = read_differential(path)
        try:
            curves.append((label, *inl_dnl(order_by_code(codes, values))))
        except DataError as error:
            raise DataError(f"{path}: {error}") from None
    return curves


def plot_linearity(sources, out):
    folder, origin = sources.record("linearity")
    curves = linearity_curves(folder)
    samples = [curve for curve in curves if curve[0] != "nominal"]
    worst_inl = max(samples, key=lambda curve: np.max(np.abs(curve[1])))
    worst_dnl = max(samples, key=lambda curve: np.max(np.abs(curve[2])))

    # every sample in grey, the nominal circuit and the worst sample in colour
    figure, (inl_axis, dnl_axis) = new_figure(2)
    for axis, index, worst in ((inl_axis, 1, worst_inl), (dnl_axis, 2, worst_dnl)):
        codes = np.arange(curves[0][index].size) + index - 1
        for label, *values in curves:
            largest = np.max(np.abs(values[index - 1]))
            if label == "nominal":
                axis.plot(codes, values[index - 1], color="tab:blue", linewidth=0.9, label=f"nominal, {largest:.3f} LSB")
            elif label == worst[0]:
                axis.plot(codes, values[index - 1], color="tab:red", linewidth=0.9, label=f"{label}, {largest:.3f} LSB")
            else:
                axis.plot(codes, values[index - 1], color="0.7", linewidth=0.6)
    for axis, name in ((inl_axis, "INL"), (dnl_axis, "DNL")):
        axis.axhspan(-0.5, 0.5, color="tab:green", alpha=0.08)
        axis.set_ylim(-0.6, 0.6)
        axis.set_xlim(0, 255)
        axis.set_xlabel("code")
        axis.set_ylabel(f"{name} (LSB)")
        axis.legend(loc="lower right", fontsize=6)
    save(figure, out / "datasheet_linearity.png", f"{origin}, tt, {len(samples)} fixed-seed mismatch samples, {CIRCUIT}")
    return "linearity: " + ", ".join(f"{label} INL {np.max(np.abs(inl)):.4f} DNL {np.max(np.abs(dnl)):.4f}"
                                     for label, inl, dnl in curves)


def plot_step(sources, out):
    path, origin = sources.record("settle")
    time, value = read_transient(path)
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
    save(figure, out / "datasheet_step.png", f"{origin}, tt, {CIRCUIT}")
    return "step: " + ", ".join(f"{settle * 1e9:.4f} ns" for *_, settle in traces)


def plot_trim(sources, out):
    sweeps = []
    for iref in IREF_UA:
        text, path = trim_log(sources.runs, iref)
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
    save(figure, out / "datasheet_trim.png", f"trim_sweep bench in {sources.source}, tt, 27 C, nominal supplies, {CIRCUIT}")
    return "trim: " + ", ".join(f"{iref} uA {current[0]:.4f} to {current[-1]:.4f} mA, "
                                f"{trim_nonlinearity(current):.3f} step from the end-point line" for iref, current in sweeps)


def plot_noise(sources, out):
    folder = sources.runs / "noise_tt" / "spec" / "noise" / "tt"
    curves = [(code, *read_spectrum(folder / name)) for code, name in (("255", "noise.dat"), ("128", "noise_mid.dat"))]
    figure, (axis,) = new_figure()
    for code, frequency, density in curves:
        axis.loglog(frequency, density * 1e9, linewidth=1.0, label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output noise (nV/sqrt(Hz))")
    axis.legend(loc="upper right")
    save(figure, out / "datasheet_noise.png", f"noise bench (.noise estimate) in {sources.source}, tt, {CIRCUIT}")
    return "noise: " + ", ".join(f"code {code} {density[-1] * 1e9:.3f} nV/sqrt(Hz) at {frequency[-1] / 1e6:.1f} MHz"
                                 for code, frequency, density in curves)


def transistor_points(sources):
    points, origins = [], []
    for name, tone_bin in (("sfdr", 11), ("sfdr49", 49)):
        path, origin = sources.record(name)
        sfdr, _ = measure_tone(path, TONE_START, PERIOD, tone_bin)
        points.append((bin_mhz(tone_bin), sfdr))
        origins.append(origin)
    return points, origins


def plot_sfdr_frequency(sources, out, model_path):
    comment, model = read_model_sweep(model_path)
    points, origins = transistor_points(sources)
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
         f"model: {model_path} ({comment}); transistors, tt: {'; '.join(origins)}, {CIRCUIT}")
    return "sfdr against frequency: transistors " + ", ".join(f"{mhz:.2f} MHz {sfdr:.2f} dBc" for mhz, sfdr in points)


PLOTS = {
    "spectrum": plot_spectrum,
    "spectrum49": plot_spectrum49,
    "linearity": plot_linearity,
    "step": plot_step,
    "trim": plot_trim,
    "noise": plot_noise,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's curves from a sign-off run and the runs of make datasheet.")
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"), help="folder of the signoff sim runs")
    parser.add_argument("--signoff", type=Path, help="run folder of signoff/dac.toml whose tones, linearity and step are used")
    parser.add_argument("--signoff-source", help="the sign-off run named under each plot, such as a commit")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNG files")
    parser.add_argument("--model-sweep", type=Path, default=Path("doc/model_sweep.csv"))
    parser.add_argument("--source", required=True, help="the run named under each plot, such as a commit")
    args = parser.parse_args(argv)
    if args.signoff and not args.signoff_source:
        parser.error("--signoff needs --signoff-source")
    sources = Sources(args.runs, args.source, args.signoff, args.signoff_source)

    failed = []
    for name, plot in [*PLOTS.items(), ("sfdr_frequency", None)]:
        try:
            if plot is None:
                print(plot_sfdr_frequency(sources, args.out, args.model_sweep))
            else:
                print(plot(sources, args.out))
        except (DataError, ValueError) as error:
            print(f"datasheet_plots: error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"datasheet_plots: {len(failed)} of {len(PLOTS) + 1} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
