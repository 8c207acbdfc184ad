#!/usr/bin/env python3
"""Full-scale trim as on the tester: readings at trim codes 0 and 31 at 27 C and nominal supplies,
the trim script's choice, then the chosen code at 27 C and nominal supplies and at the run's own
temperature and supplies."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "tools"))
from fstrim import TrimError, choose_code  # noqa: E402
from shared_run import RunError, simulate  # noqa: E402

NOMINAL = {"temp": 27.0, "vdd": 1.8, "vddio": 3.3}
SETTINGS = {"temp": r"(?m)^\.temp\s+\S+[ \t]*$", "vdd": r"(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$",
            "vddio": r"(?m)^\.param\s+vddio\s*=\s*\S+[ \t]*$"}
# each deck writes its temperature and supplies into its own header, so every at-point of a corner
# shares the nominal readings
SET_BY_DECK = ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDIO")

# every op is reached by gmin stepping from these states or fails. optran skips the direct Newton
# iteration, which failed from them in every run at tt and ss_cold and took 7 of an op's 10 s, allows
# no source stepping, and its zero step keeps ngspice from falling back to a transient op
CELLS = [f"t{k}" for k in range(1, 16)] + ["b3", "b2", "b1", "b0"]
NODESETS = [f".nodeset v(xdut.xcell_{cell}.q)={{vdd}} v(xdut.xcell_{cell}.qb)=0 v(xdut.xcell_{cell}.xlatch.db)=0"
            f" v(xdut.xcell_{cell}.xdriver.drive_p)=0 v(xdut.xcell_{cell}.xdriver.drive_n)={{vdd}}" for cell in CELLS]


class BenchError(RuntimeError):
    pass


def conditions(nominal):
    if nominal:
        return NOMINAL
    try:
        return {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vddio": float(os.environ["SIGNOFF_VDDIO"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"the run's temperature and supplies are not set: {error}") from None


def header(values):
    """the run's header with its temperature and supplies set to values"""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    lines = {"temp": f".temp {values['temp']:g}", "vdd": f".param vdd={values['vdd']:g}",
             "vddio": f".param vddio={values['vddio']:g}"}
    for name, pattern in SETTINGS.items():
        text, count = re.subn(pattern, lines[name], text)
        if count != 1:
            raise BenchError(f"the header sets {name} {count} times, not once")
    return text


def levels(code, vdd):
    return [vdd * (code >> bit & 1) for bit in range(5)]


def deck(trim_codes, values, header_path):
    lines = [f"* full-scale current at trim codes {' '.join(map(str, trim_codes))}",
             f".include {header_path}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT}/{name}" for name in
              ("spice/dac_cell.sp", "spice/dac_core.sp", "bench/supplies.sp", "bench/static_lines.sp")]
    lines += ["", "* trim code, static"]
    for bit, level in enumerate(levels(trim_codes[0], values["vdd"])):
        lines.append(f"vtrim{bit} trimsource{bit} 0 {level:g}")
        lines.append(f"rtrim{bit} trimsource{bit} trim{bit} 50")
    lines += ["", "* the macro at code 255",
              "xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref",
              "+ trim4 trim3 trim2 trim1 trim0 outp outn vdd vddio 0 dac_core", "",
              "* terminations with current sensing", "vsensep vddio termp 0", "vsensen vddio termn 0",
              "rtermp termp outp 50", "rtermn termn outn 50", "",
              "* latch and driver states of code 255", *NODESETS, "",
              ".options reltol=1e-6 abstol=1e-13", ".control", "optran 0 1 0 0 1u 0"]
    for index, code in enumerate(trim_codes):
        # the trim sources change in place, so the circuit is read once for every code
        if index:
            lines += [f"alter vtrim{bit} dc = {level:g}" for bit, level in enumerate(levels(code, values["vdd"]))]
        lines += ["op", f"let ifs_trim{code}_ma = (i(vsensep) - i(vsensen))*1e3", f"print ifs_trim{code}_ma"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def currents(name, trim_codes, nominal):
    folder = Path(os.environ["SIGNOFF_DIR"])
    values = conditions(nominal)
    header_path = folder / f"{name}_header.spice"
    header_path.write_text(header(values))
    try:
        log = simulate(name, deck(trim_codes, values, header_path), folder, set_by_deck=SET_BY_DECK)
    except RunError as error:
        raise BenchError(str(error)) from None
    found = {int(code): float(value) for code, value in re.findall(r"(?m)^ifs_trim(\d+)_ma\s*=\s*(\S+)", log)}
    if sorted(found) != sorted(set(trim_codes)):
        raise BenchError(f"{name} printed no current for every trim code, see {folder / name}.log")
    return found


def main():
    try:
        readings = currents("readings", [0, 31], nominal=True)
    except BenchError as error:
        sys.exit(f"trim: {error}")
    print(f"reading_code0_ma = {readings[0]:.6f}")
    print(f"reading_code31_ma = {readings[31]:.6f}")
    try:
        code = choose_code(0, readings[0], 31, readings[31])
    except TrimError as error:
        sys.exit(f"trim: the trim script refused the readings: {error}")
    print(f"trim_code = {code}")

    try:
        nominal = currents("chosen_nominal", [code], nominal=True)[code]
        here = currents("chosen_run", [code], nominal=False)[code]
    except BenchError as error:
        sys.exit(f"trim: {error}")
    print(f"ifs_ma = {nominal:.6f}")
    print(f"ifs_run_ma = {here:.6f}")
    print(f"drift_pct = {100 * (here / nominal - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
