#!/usr/bin/env python3
"""Full-scale trim as on the tester: readings at trim codes 0 and 31 at 27 C and nominal supplies,
the trim script's choice, then the chosen code at 27 C and nominal supplies and at the run's own
temperature and supplies."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
from fstrim import TrimError, choose_code  # noqa: E402

# the last .param and .temp win, so these follow the header
NOMINAL = [".param vdd=1.8 vddio=3.3", ".temp 27"]

# every op starts from these states, and optran with a zero step keeps ngspice from falling back to a transient op
CELLS = [f"t{k}" for k in range(1, 16)] + ["b3", "b2", "b1", "b0"]
NODESETS = [f".nodeset v(xdut.xcell_{cell}.q)={{vdd}} v(xdut.xcell_{cell}.qb)=0 v(xdut.xcell_{cell}.xlatch.db)=0"
            f" v(xdut.xcell_{cell}.xdriver.drive_p)=0 v(xdut.xcell_{cell}.xdriver.drive_n)={{vdd}}" for cell in CELLS]


def deck(trim_codes, nominal):
    lines = [f"* full-scale current at trim codes {' '.join(map(str, trim_codes))}",
             f".param trimcode={trim_codes[0]}",
             f".include {os.environ['SIGNOFF_HEADER']}", *(NOMINAL if nominal else []),
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT}/{name}" for name in
              ("spice/dac_cell.sp", "spice/dac_core.sp", "bench/supplies.sp", "bench/static_lines.sp")]
    lines += ["", "* trim code, static"]
    for bit in range(5):
        lines.append(f"vtrim{bit} trimsource{bit} 0 {{vdd*(floor(trimcode/{2 ** bit}) - 2*floor(trimcode/{2 ** (bit + 1)}))}}")
        lines.append(f"rtrim{bit} trimsource{bit} trim{bit} 50")
    lines += ["", "* the macro at code 255",
              "xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref",
              "+ trim4 trim3 trim2 trim1 trim0 outp outn vdd vddio 0 dac_core", "",
              "* terminations with current sensing", "vsensep vddio termp 0", "vsensen vddio termn 0",
              "rtermp termp outp 50", "rtermn termn outn 50", "",
              "* latch and driver states of code 255", *NODESETS, "",
              ".options reltol=1e-6 abstol=1e-13", ".control"]
    for index, code in enumerate(trim_codes):
        if index:
            lines += [f"alterparam trimcode={code}", "reset"]
        lines += ["optran 1 1 0 0 1u 0", "op", f"let ifs_trim{code}_ma = (i(vsensep) - i(vsensen))*1e3", f"print ifs_trim{code}_ma"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def currents(name, trim_codes, nominal):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(deck(trim_codes, nominal))
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        sys.exit(f"trim: ngspice failed in {name}, see {folder / name}.log")
    found = {int(code): float(value) for code, value in re.findall(r"(?m)^ifs_trim(\d+)_ma\s*=\s*(\S+)", log)}
    if sorted(found) != sorted(set(trim_codes)):
        sys.exit(f"trim: {name} printed no current for every trim code, see {folder / name}.log")
    return found


def main():
    readings = currents("readings", [0, 31], nominal=True)
    print(f"reading_code0_ma = {readings[0]:.6f}")
    print(f"reading_code31_ma = {readings[31]:.6f}")
    try:
        code = choose_code(0, readings[0], 31, readings[31])
    except TrimError as error:
        sys.exit(f"trim: the trim script refused the readings: {error}")
    print(f"trim_code = {code}")

    nominal = currents("chosen_nominal", [code], nominal=True)[code]
    here = currents("chosen_run", [code], nominal=False)[code]
    print(f"ifs_ma = {nominal:.6f}")
    print(f"ifs_run_ma = {here:.6f}")
    print(f"drift_pct = {100 * (here / nominal - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
