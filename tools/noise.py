#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from wrdata import DataError, read_table

TERMINATION_OHM = 50.0
# the two integrals differ by their rules alone unless a device gave negative noise
AGREEMENT = 0.02


def band_power(frequency, density):
    """integral of density squared, each segment taken as a power law as ngspice does"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2:
        raise DataError("need at least two frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise DataError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise DataError("negative noise density")

    power = density ** 2
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        if s1 == 0 or s2 == 0:
            total += (f2 - f1) * (s1 + s2) / 2
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def density_at(frequency, density, at):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:.6g} Hz is outside the sweep, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.asarray(density, dtype=float)))))


def snr_db(full_scale_v, noise_rms_v):
    """full-scale sine, peak to peak equal to the differential full scale, over the noise"""
    if not noise_rms_v > 0:
        raise DataError("noise must be positive")
    return 20 * math.log10(full_scale_v / (2 * math.sqrt(2)) / noise_rms_v)


def read_spectrum(path):
    names, columns = read_table(path)
    if len(names) != 2 or names[1] != "onoise_spectrum":
        raise DataError(f"{path}: expected frequency and onoise_spectrum, found {' '.join(names)}")
    return columns[names[0]], columns["onoise_spectrum"]


def read_total(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    found = re.findall(r"(?m)^onoise_total\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise DataError(f"{path}: expected one onoise_total line, found {len(found)}")
    try:
        total = float(found[0])
    except ValueError:
        raise DataError(f"{path}: onoise_total is not a number") from None
    if not (math.isfinite(total) and total > 0):
        raise DataError(f"{path}: onoise_total is {found[0]}")
    return total


def measure(spectrum_path, parts_path, band_end, spot, full_scale_v):
    frequency, density = read_spectrum(spectrum_path)
    if not math.isclose(frequency[-1], band_end, rel_tol=1e-6):
        raise DataError(f"{spectrum_path}: sweep ends at {frequency[-1]:.6g} Hz, not at {band_end:.6g} Hz")
    rms = math.sqrt(band_power(frequency, density))

    # a negative density lowers the summed spectrum but not ngspice's total of the parts
    total = read_total(parts_path)
    if abs(rms / total - 1) > AGREEMENT:
        raise DataError(f"integrated spectrum {rms:.4g} V and ngspice's total {total:.4g} V differ by more than "
                        f"{100 * AGREEMENT:.0f} %, so some device gives negative noise")

    spot_density = density_at(frequency, density, spot)
    bandwidth = frequency[-1] - frequency[0]
    return {
        "noise_rms_uv": rms * 1e6,
        "noise_average_nv": rms / math.sqrt(bandwidth) * 1e9,
        "noise_spot_nv": spot_density * 1e9,
        "noise_spot_pa": spot_density / TERMINATION_OHM * 1e12,
        "snr_db": snr_db(full_scale_v, rms),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise over a band from an ngspice .noise sweep.")
    parser.add_argument("file", help="wrdata output with frequency and onoise_spectrum")
    parser.add_argument("--parts", required=True, help="print all of the noise2 plot, with onoise_total")
    parser.add_argument("--band-end", type=float, default=125e6, help="last frequency of the sweep (Hz)")
    parser.add_argument("--spot", type=float, default=100e6, help="frequency of the spot density (Hz)")
    parser.add_argument("--full-scale", type=float, default=0.4,
                        help="differential output from code 0 to code 255, peak to peak (V)")
    parser.add_argument("--prefix", default="", help="put before every printed name")
    args = parser.parse_args(argv)

    for name, value in (("--band-end", args.band_end), ("--spot", args.spot), ("--full-scale", args.full_scale)):
        if not (math.isfinite(value) and value > 0):
            parser.error(f"{name} must be positive")

    try:
        figures = measure(args.file, args.parts, args.band_end, args.spot, args.full_scale)
    except DataError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
