#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from linearity import order_by_code
from wrdata import DataError, read_differential

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


class RecordError(ValueError):
    pass


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: not a 'name = number' line: '{line.strip()}'")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise RecordError(f"{path}:{number}: {name} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise RecordError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def gather(folder, bench, corner, names, count=None):
    """figures of the mismatch samples that signoff sim left in folder, in sample order, all of them or the first count"""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise RecordError(f"{runs}: no runs of bench {bench}")

    samples = {}
    for run in runs.iterdir():
        match = SAMPLE.match(run.name)
        if run.is_dir() and match and match.group(1) == corner:
            samples[int(match.group(2))] = run
    if not samples:
        raise RecordError(f"{runs}: no mismatch samples at {corner}")
    last = count or max(samples)
    missing = sorted(set(range(1, last + 1)) - set(samples))
    if missing:
        raise RecordError(f"{runs}: sample {missing[0]} at {corner} is missing")

    values = {name: [] for name in names}
    for number in range(1, last + 1):
        figures = read_figures(samples[number] / "post.log")
        for name in names:
            if name not in figures:
                raise RecordError(f"{samples[number] / 'post.log'}: no {name}")
            values[name].append(figures[name])
    return {name: np.array(found) for name, found in values.items()}


# each cell's step as (code with it on, code with it off, weight in LSB), binary cells off
CELLS = [(f"t{k}", 16 * k, 16 * (k - 1), 16) for k in range(1, 16)]
CELLS += [("b3", 8, 0, 8), ("b2", 4, 0, 4), ("b1", 2, 0, 2), ("b0", 1, 0, 1)]


def cell_errors(levels):
    """relative error of each cell's step against its weight, with the LSB taken from the end points"""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (256,):
        raise RecordError(f"need 256 levels, got {levels.size}")
    lsb = (levels[255] - levels[0]) / 255
    if lsb == 0:
        raise RecordError("output at code 255 equals output at code 0")
    return np.array([(levels[on] - levels[off]) / (weight * lsb) - 1 for _, on, off, weight in CELLS])


def cell_spread(errors):
    """relative sigma of each weight over the samples, each cell about its own mean, and the
    unit sigma it implies (a cell of w units spreads as the unit over the square root of w)"""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != len(CELLS) or errors.shape[0] < 2:
        raise RecordError("need the cell errors of two samples or more")
    deviations = errors - errors.mean(axis=0)
    found = {}
    for weight in sorted({weight for *_, weight in CELLS}, reverse=True):
        columns = [index for index, (*_, cell_weight) in enumerate(CELLS) if cell_weight == weight]
        sigma = float(np.sqrt(np.sum(deviations[:, columns] ** 2) / (len(columns) * (errors.shape[0] - 1))))
        found[weight] = {"cells": len(columns), "sigma": sigma, "unit": sigma * math.sqrt(weight)}
    return found


def gather_cells(folder, corner, count=None):
    """cell errors of every linearity sample, read from the levels each run left"""
    runs = Path(folder) / "spec" / "linearity"
    samples = sorted((int(SAMPLE.match(run.name).group(2)), run) for run in runs.iterdir()
                     if run.is_dir() and SAMPLE.match(run.name) and SAMPLE.match(run.name).group(1) == corner)
    if count:
        samples = samples[:count]
    errors = []
    for _, run in samples:
        try:
            codes, values = read_differential(run / "linearity.dat")
            errors.append(cell_errors(order_by_code(codes, values)))
        except (DataError, OSError) as error:
            raise RecordError(f"{run}: {error}") from None
    return np.array(errors)


def spread(values):
    values = np.asarray(values, dtype=float)
    sigma = float(np.std(values, ddof=1)) if values.size > 1 else math.nan
    return {"count": int(values.size), "least": float(values.min()), "greatest": float(values.max()),
            "mean": float(values.mean()), "sigma": sigma}


def number(value, digits):
    return "n/a" if math.isnan(value) else f"{value:.{digits}f}"


def table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def render(linearity, sfdr, source, cells=()):
    lines = ["Mismatch record", "===============", ""]
    lines += ["This file is written by tools/mismatch.py. Every figure comes from fixed-seed mismatch",
              f"samples: {source}.", "",
              "INL and DNL are the largest magnitudes over the 256 codes of a sample. The worst is the",
              "largest of the samples, and sigma is the spread of that figure across the samples.", ""]

    rows = []
    for corner, figures in linearity:
        inl, dnl = spread(figures["inl_lsb"]), spread(figures["dnl_lsb"])
        rows.append([corner, str(inl["count"]), number(inl["greatest"], 4), number(inl["mean"], 4),
                     number(inl["sigma"], 4), number(dnl["greatest"], 4), number(dnl["mean"], 4),
                     number(dnl["sigma"], 4)])
    lines += ["Static linearity", "----------------", ""]
    lines += table(["Corner", "Samples", "Worst INL", "Mean INL", "INL sigma", "Worst DNL", "Mean DNL",
                    "DNL sigma"], rows)
    lines += ["", "All figures are in LSB.", ""]

    if cells:
        lines += ["Cell currents", "-------------", ""]
        lines += ["Each cell's step is read from the static levels of every sample (the code with the cell on",
                  "less the code with it off, binary cells off), against its weight. Sigma is taken about each",
                  "cell's own mean over the samples, so that the systematic part is left out. The unit sigma is",
                  "that of one LSB of current, as the square root of the weight times the cell's sigma.", ""]
        rows = []
        for corner, found in cells:
            for weight, figures in found.items():
                rows.append([corner, str(weight), str(figures["cells"]), number(100 * figures["sigma"], 3),
                             number(100 * figures["unit"], 3)])
        lines += table(["Corner", "Weight (LSB)", "Cells", "Cell sigma (%)", "Unit sigma (%)"], rows)
        corner, found = next(((corner, found) for corner, found in cells if corner == "tt"), cells[0])
        lines += ["", f"The unit sigma of the 16 LSB cells at {corner} is the one the model's mismatch draws take.", "",
                  f"Unit current sigma: {100 * found[16]['unit']:.3f} %", ""]

    if sfdr:
        lines += ["Spectrum at 21.48 MHz", "---------------------", ""]
        rows = []
        for corner, figures in sfdr:
            tone = spread(figures["sfdr_dbc"])
            spur = spread(figures["circuit_spur_dbc"])
            rows.append([corner, str(tone["count"]), number(tone["least"], 2), number(tone["greatest"], 2),
                         number(spur["least"], 2), number(spur["greatest"], 2), number(spur["sigma"], 2)])
        lines += table(["Corner", "Samples", "Worst SFDR", "Best SFDR", "Least spur", "Greatest spur",
                        "Spur sigma"], rows)
        lines += ["", "SFDR and the circuit-only spur (the output less its fitted ideal zero-order hold) are in dBc.", ""]
    return "\n".join(lines)


def run_folder(text):
    corner, _, folder = text.partition("=")
    folder, _, count = folder.partition(":")
    if not corner or not folder or count and not (count.isdigit() and int(count) > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=FOLDER or CORNER=FOLDER:COUNT")
    return corner, folder, int(count) if count else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst figures and spread of the mismatch samples of signoff sim runs.")
    parser.add_argument("--linearity", type=run_folder, action="append", default=[], metavar="CORNER=FOLDER[:COUNT]",
                        help="--out folder of a linearity run with --samples, and the number of its first samples to take")
    parser.add_argument("--sfdr", type=run_folder, action="append", default=[], metavar="CORNER=FOLDER[:COUNT]",
                        help="--out folder of an sfdr run with --samples")
    parser.add_argument("--source", required=True, help="what was run, for the record's first paragraph")
    parser.add_argument("--output", required=True, help="reStructuredText file to write")
    args = parser.parse_args(argv)
    if not args.linearity:
        parser.error("give at least one --linearity run")

    try:
        linearity = [(corner, gather(folder, "linearity", corner, ["inl_lsb", "dnl_lsb"], count))
                     for corner, folder, count in args.linearity]
        sfdr = [(corner, gather(folder, "sfdr", corner, ["sfdr_dbc", "circuit_spur_dbc"], count))
                for corner, folder, count in args.sfdr]
        cells = [(corner, cell_spread(gather_cells(folder, corner, count)))
                 for corner, folder, count in args.linearity]
    except RecordError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(render(linearity, sfdr, args.source, cells))
    for corner, figures in linearity:
        print(f"{corner}: {figures['inl_lsb'].size} samples, worst inl {figures['inl_lsb'].max():.4f} lsb, "
              f"worst dnl {figures['dnl_lsb'].max():.4f} lsb")
    return 0


if __name__ == "__main__":
    sys.exit(main())
