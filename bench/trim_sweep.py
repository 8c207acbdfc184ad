#!/usr/bin/env python3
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
