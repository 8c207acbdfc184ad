#!/usr/bin/env python3
"""Full-scale current at every trim code, 27 C and nominal supplies, the run's reference."""

import sys

from trim import currents

CODES = list(range(32))


def main():
    found = currents("sweep", CODES, nominal=True)
    for code in CODES:
        print(f"ifs_trim{code}_ma = {found[code]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
