#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model_params import CELLS, NAMES, ideal_parameters, write_parameters
from model_tone import ModelError, compile_model, model_tone

TONE = 49
DELAY = 0.5e-9


def draw_delays(sigma, draws, seed, skew=0.0, pattern="binary"):
    """each cell's delay up and down, in seconds, about DELAY: a fixed-seed draw of sigma for every cell and
    direction, plus a nominal skew that makes the binary cells late, or every cell's turn-on late"""
    if sigma < 0 or skew < 0:
        raise ValueError("sigma and skew must not be negative")
    if pattern not in ("binary", "direction"):
        raise ValueError(f"unknown skew pattern {pattern}")
    rng = np.random.default_rng(seed)
    delays = DELAY + sigma * rng.standard_normal((draws, len(CELLS), 2))
    if pattern == "binary":
        delays[:, [weight < 16 for _, weight in CELLS], :] += skew
    else:
        delays[:, :, 0] += skew
    return delays


def worst_percentile(spurs, percent):
    """the spur that percent of the draws stay below, the nearer-rank of the sorted draws"""
    spurs = np.sort(np.asarray(spurs, dtype=float))
    if spurs.size == 0 or not np.all(np.isfinite(spurs)):
        raise ValueError("no finite spurs to rank")
    if not 0 < percent <= 100:
        raise ValueError("percent must lie in (0, 100]")
    rank = int(np.ceil(percent / 100 * spurs.size)) - 1
    return float(spurs[rank])


def spur_of_draw(binary, folder, index, delays):
    values = ideal_parameters(delay=DELAY)
    for name, (up, down) in zip(NAMES, delays):
        values[f"delay_up_{name}"] = float(up)
        values[f"delay_down_{name}"] = float(down)
    path = Path(folder) / f"draw{index}.txt"
    write_parameters(path, values)
    _, spur, _ = model_tone(binary, folder, f"draw{index}", TONE, path)
    return spur


def main(argv=None):
    parser = argparse.ArgumentParser(description="Circuit-only spur at 95.70 MHz of the model with random cell delays.")
    parser.add_argument("--sigma", type=float, nargs="+", required=True, help="sigma of each delay (ps)")
    parser.add_argument("--skew", type=float, default=0.0, help="nominal skew added (ps)")
    parser.add_argument("--pattern", choices=["binary", "direction"], default="binary",
                        help="the binary cells late, or every turn-on late, by the nominal skew")
    parser.add_argument("--draws", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--percent", type=float, default=99.0)
    parser.add_argument("--work", default="build/timing_budget", help="folder for the model runs")
    parser.add_argument("--parallel", type=int, default=3)
    args = parser.parse_args(argv)
    if args.draws < 1:
        parser.error("--draws must be at least 1")

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        binary = compile_model(work)
        for sigma in args.sigma:
            delays = draw_delays(sigma * 1e-12, args.draws, args.seed, args.skew * 1e-12, args.pattern)
            with ThreadPoolExecutor(args.parallel) as pool:
                spurs = list(pool.map(lambda item: spur_of_draw(binary, work, *item), enumerate(delays)))
            print(f"sigma {sigma:g} ps, skew {args.skew:g} ps ({args.pattern}): spur at the "
                  f"{args.percent:g}th percentile {worst_percentile(spurs, args.percent):.2f} dBc, "
                  f"worst {max(spurs):.2f} dBc, median {float(np.median(spurs)):.2f} dBc over {args.draws} draws")
    except (ModelError, ValueError) as error:
        print(f"timing_budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
