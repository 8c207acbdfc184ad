#!/usr/bin/env python3
"""SFDR, circuit-only spur and power of the 21.48 MHz full-scale tone on the transistors.

The deck is bench/sfdr.sp, run through tools/shared_run.py, so the model bench at the same corner
reads this run instead of simulating the tone again."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from sfdr import measure  # noqa: E402
from shared_run import RunError, simulate, tone_deck  # noqa: E402
from wrdata import DataError  # noqa: E402

SOURCE = "bench/sfdr.sp"
TONE_BIN = 11
TONE_START = 36e-9
PERIOD = 4e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        text, data = tone_deck(SOURCE, folder)
        log = simulate("tone11", text, folder, [data])
    except RunError as error:
        sys.exit(f"sfdr: {error}")
    power = {}
    for name in ("power_w", "power_mw"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            sys.exit(f"sfdr: the run printed {len(found)} {name} lines, not one; see {folder / 'tone11.log'}")
        power[name] = found[0]
    try:
        sfdr, (spur, spur_bin) = measure(folder / data, TONE_START, PERIOD, TONE_BIN)
    except DataError as error:
        sys.exit(f"sfdr: {error}")
    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"circuit_spur_dbc = {spur:.2f}")
    print(f"circuit_spur_bin = {spur_bin}")
    print(f"power_w = {power['power_w']}")
    print(f"power_mw = {power['power_mw']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
