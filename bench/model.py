#!/usr/bin/env python3
"""Real-number model of the cells against the transistors, at one corner."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from model_params import (CELLS, FULL_SCALE_LSB, NAMES, RAIL_GRID, RAIL_POINTS, RAIL_SPACING,  # noqa: E402
                          SETTLING, WEIGHTS, area_start, cell_admittance, cell_currents, code_lines, fit_delays,
                          fit_rail_shape, fit_settling, normalized_step, switching_events, write_parameters)
from model_tone import ModelError, compile_model, model_tone, tone_figures  # noqa: E402
from shared_run import RunError, simulate, tone_deck  # noqa: E402
from wrdata import DataError, read_table  # noqa: E402

PERIOD = 4e-9
CLOCK_TO_LINE = 0.35e-9
OUTPUT_CELL = "sky130_fd_sc_hd__buf_6"
SLOT = 20e-9
R_TERM = 50.0
C_LOAD = 2e-12
LOW_FREQUENCY = 1e3
HIGH_FREQUENCY = 100e6
PARALLEL = 3

DEFAULTS = [".param vdd=1.8 vddio=3.3 iref=50u"]
BLOCKS = ["spice/dac_cell.sp", "spice/dac_core.sp", "bench/supplies.sp", "bench/trim16.sp"]
MACRO = ["xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0 clk iref",
         "+ trim4 trim3 trim2 trim1 trim0 outp outn vdd vddio 0 dac_core"]


class SimulationError(RuntimeError):
    pass


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def head(title):
    lines = [f"* {title}", *DEFAULTS, f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    return lines + [f".include {ROOT / name}" for name in BLOCKS]


def nodesets(code):
    lines = []
    for name, level in zip(NAMES, code_lines(code)):
        high, low = ("{vdd}", "0") if level else ("0", "{vdd}")
        lines.append(f".nodeset v(xdut.xcell_{name}.q)={high} v(xdut.xcell_{name}.qb)={low}"
                     f" v(xdut.xcell_{name}.xlatch.db)={low} v(xdut.xcell_{name}.xdriver.drive_p)={low}"
                     f" v(xdut.xcell_{name}.xdriver.drive_n)={high}")
    return lines


def pwl(levels, times, edge):
    """pwl text of a line that takes levels[i] (0 or 1, in units of vdd) from times[i]"""
    points = [f"0 {{vdd*{levels[0]}}}"]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            points.append(f"{times[i]:.6g} {{vdd*{levels[i - 1]}}} {times[i] + edge:.6g} {{vdd*{levels[i]}}}")
    return "pwl(" + " ".join(points) + ")"


# cell currents: the latches held open, codes 0 and each cell alone, one slot each

def currents_deck():
    patterns = [[0] * len(CELLS)] + [[int(j == i) for j in range(len(CELLS))] for i in range(len(CELLS))]
    times = [i * SLOT for i in range(len(patterns))]
    lines = head("model: cell currents, latches held open, code 0 and each cell alone")
    lines += ["", "* clock held low, so every latch is transparent", "vclk clk 0 0", "", "* lines"]
    for index, name in enumerate(NAMES):
        lines.append(f"vline_{name} line_{name} 0 {pwl([p[index] for p in patterns], times, 100e-12)}")
        lines.append(f"rline_{name} line_{name} {name} 50")
    lines += ["", "* the macro", *MACRO, "", "* terminations with current sensing",
              "vsensep vddio termp 0", "vsensen vddio termn 0", "rtermp termp outp 50", "rtermn termn outn 50",
              "", "* latch and driver states of code 0", *nodesets(0), "",
              ".options reltol=1e-6 abstol=1e-13", ".control", "set num_threads=1", "save i(vsensep) i(vsensen)",
              f"tran 0.5n {len(patterns) * SLOT:.6g} 0 0.5n", "set wr_singlescale", "set wr_vecnames",
              "wrdata currents.dat i(vsensep) i(vsensen)", ".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(path):
    names, columns = read_table(path)
    time = columns[names[0]]
    for name in ("i(vsensep)", "i(vsensen)"):
        if name not in columns:
            raise DataError(f"{path}: no column {name}")
    difference = columns["i(vsensep)"] - columns["i(vsensen)"]
    readings = [float(np.interp((i + 1) * SLOT - 1e-9, time, difference)) for i in range(len(CELLS) + 1)]
    if time[-1] < (len(CELLS) + 1) * SLOT - 1e-9:
        raise DataError(f"{path}: ends at {time[-1]:.4g} s, before the last slot")
    return cell_currents(readings[0], readings[1:])


# output admittance at code 255: outp with every cell on, outn with every cell off

def admittance_deck():
    lines = head("model: output admittance at code 255")
    lines += [f".include {ROOT / 'bench/static_lines.sp'}", "", "* the macro", *MACRO, "",
              "* terminations, pad loads and test currents", "rtermp vddio outp 50", "rtermn vddio outn 50",
              "cloadp outp 0 2p", "cloadn outn 0 2p", "iacp outp 0 dc 0 ac 0", "iacn outn 0 dc 0 ac 0", "",
              "* latch and driver states of code 255", *nodesets(255), "",
              ".options reltol=1e-7 abstol=1e-14 vntol=1e-9", ".control", "set num_threads=1",
              "* operating point by newton or gmin steps from the states above, never by a transient",
              "optran 1 1 0 0 1u 0", "op", "print v(outp) v(outn)"]
    for side in ("p", "n"):
        other = "n" if side == "p" else "p"
        lines += [f"alter @iac{side}[acmag] = 1", f"alter @iac{other}[acmag] = 0"]
        for band, frequency in (("low", LOW_FREQUENCY), ("high", HIGH_FREQUENCY)):
            lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                      f"let z_{side}_{band}_real = real(v(out{side}))", f"let z_{side}_{band}_imag = imag(v(out{side}))",
                      f"print z_{side}_{band}_real z_{side}_{band}_imag"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_admittance(log):
    level = re.search(r"(?m)^v\(outp\)\s*=\s*(\S+)", log), re.search(r"(?m)^v\(outn\)\s*=\s*(\S+)", log)
    if not all(level):
        raise DataError("admittance run printed no operating point")
    values = {}
    for side in ("p", "n"):
        parts = {}
        for band in ("low", "high"):
            for kind in ("real", "imag"):
                found = re.search(rf"(?m)^z_{side}_{band}_{kind}\s*=\s*(\S+)", log)
                if not found:
                    raise DataError(f"admittance run printed no z_{side}_{band}_{kind}")
                parts[band, kind] = float(found.group(1))
        # the test source draws its current out of the output, so the impedance is minus the voltage
        low = -complex(parts["low", "real"], parts["low", "imag"])
        high = -complex(parts["high", "real"], parts["high", "imag"])
        conductance, _ = cell_admittance(LOW_FREQUENCY, 1 / low, R_TERM, C_LOAD)
        _, capacitance = cell_admittance(HIGH_FREQUENCY, 1 / high, R_TERM, C_LOAD)
        values[side] = (conductance, capacitance)
    return {"level_on": float(level[0].group(1)), "level_off": float(level[1].group(1)),
            "g_cell_on": values["p"][0], "c_cell_on": values["p"][1],
            "g_cell_off": values["n"][0], "c_cell_off": values["n"][1]}


# switching: a few cells alone up and down, then steps of 255, 128 and 64 LSB, clocked as in the sfdr bench

# t1, t8, t15 and every binary cell; each other thermometer cell's delay comes from the steps, which
# separate it from the rail delay because t1 to t8 switch there in groups of 4, 8 and 19
ALONE = [0, 7, 14, 15, 16, 17, 18]
STEP_HOLD = 2


def step_patterns():
    zero = [0] * len(CELLS)
    patterns = [zero] * 2
    for index in ALONE:
        patterns += [[int(j == index) for j in range(len(CELLS))], zero]
    for code in (255, 128, 64):
        patterns += [code_lines(code)] * STEP_HOLD + [zero] * STEP_HOLD
    return patterns


def steps_deck(patterns):
    times = [2e-9 + i * PERIOD + CLOCK_TO_LINE for i in range(len(patterns))]
    lines = head("model: each cell alone up and down, then steps of 255, 128 and 64 LSB")
    lines += ["", "* clock", "vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)", "rclk clk_source clk 50",
              "", "* lines launched after the clock rise, through the decoder's own output cells"]
    for index, name in enumerate(NAMES):
        lines.append(f"vline_{name} line_{name} 0 {pwl([p[index] for p in patterns], times, 80e-12)}")
        lines.append(f"rline_{name} line_{name} drive_{name} 50")
        lines.append(f"xbuf_{name} drive_{name} 0 0 vdd vdd {name} {OUTPUT_CELL}")
    gates = " ".join(f"v(xdut.xcell_{name}.gp,xdut.xcell_{name}.gn)" for name in NAMES)
    lines += ["", "* the macro", *MACRO, "", "* terminations and pad load", "rtermp vddio outp 50",
              "rtermn vddio outn 50", "cloadp outp 0 2p", "cloadn outn 0 2p", "",
              "* latch and driver states of code 0", *nodesets(0), "",
              ".options reltol=1e-4 method=gear xtrtol=7 klu", ".control", "set num_threads=1",
              "save v(clk) v(outp) v(outn) " + " ".join(f"v(xdut.xcell_{n}.gp) v(xdut.xcell_{n}.gn)" for n in NAMES),
              f"tran 10p {len(patterns) * PERIOD + 6e-9:.6g} 0 20p", "set wr_singlescale", "set wr_vecnames",
              f"wrdata steps.dat v(clk) v(outp) v(outn) {gates}", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing_time(time, normalized):
    index = int(np.flatnonzero(normalized >= 0.5)[0])
    return float(time[index - 1] + (time[index] - time[index - 1]) * (0.5 - normalized[index - 1])
                 / (normalized[index] - normalized[index - 1]))


def read_steps(path, patterns, tau_output):
    """delays, settling of each weight class with its gate-to-current time, and the rail modulation"""
    names, columns = read_table(path)
    time = columns[names[0]]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time column does not increase")
    try:
        clock = columns["v(clk)"]
        gates = [columns[f"v(xdut.xcell_{n}.gp,xdut.xcell_{n}.gn)"] for n in NAMES]
        output = columns["v(outp)"] - columns["v(outn)"]
    except KeyError as error:
        raise DataError(f"{path}: no column {error}") from None
    events = switching_events(time, clock, gates)
    delays = fit_delays(events)
    falls = sorted({f for _, _, f, _ in events})

    def edge(index):
        """clock fall that takes pattern index, its gate crossings, and the step normalized up to the next change"""
        fall = min(falls, key=lambda f: abs(f - (index + 1) * PERIOD))
        if abs(fall - (index + 1) * PERIOD) > 0.5e-9:
            raise DataError(f"{path}: no switching at the clock fall near {(index + 1) * PERIOD:.4g} s")
        hold = next((j for j in range(index + 1, len(patterns)) if patterns[j] != patterns[index]), len(patterns)) - index
        end = min(fall + hold * PERIOD - 0.2e-9, float(time[-1]))
        crossings = {cell: t for cell, _, f, t in events if f == fall}
        return fall, crossings, normalized_step(time, output, fall, end)

    # rail modulation from every step of thermometer cells alone, timed from the clock fall to its crossing
    records, origins = [], []
    for index, pattern in enumerate(patterns[1:], start=1):
        previous = patterns[index - 1]
        count = sum(1 for a, b in zip(previous, pattern) if a != b)
        if count == 0 or any(a != b for a, b in zip(previous[15:], pattern[15:])):
            continue
        fall, _, (t, normalized) = edge(index)
        before = float(np.interp(fall, time, output))
        after = before + (float(np.interp(t[-1], time, output)) - before) / normalized[-1]
        crossing = crossing_time(t, normalized)
        records.append((t - crossing, normalized, before, after, count))
        origins.append(crossing - fall)
    _, shape = fit_rail_shape(records)
    rail = {"rail_origin": float(np.mean(origins))}
    rail.update({f"rail_{i:03d}": float(value) for i, value in enumerate(shape)})

    def cell_start(position, fitted, start):
        fall, _, (t, normalized) = edge(position)
        before = float(np.interp(fall, time, output))
        after = before + (float(np.interp(t[-1], time, output)) - before) / normalized[-1]
        count = sum(1 for a, b in zip(patterns[position - 1], patterns[position]) if a != b)
        level = before + (after - before) * normalized
        rail_part = count * level * np.interp(t - fall - rail["rail_origin"], RAIL_GRID, shape, left=0, right=0) / (after - before)
        return area_start(t, normalized, rail_part, start, tau_output, fitted)

    # the 16 LSB cells from the step to code 128, whose settled output is near zero, so the rail adds little
    half = next(i for i, p in enumerate(patterns) if p == code_lines(128))
    settling, gate_to_current = {}, {}
    fall, crossings, step = edge(half)
    fitted = fit_settling([step], tau_output)
    settling[16] = fitted
    start = cell_start(half, fitted, fitted["starts"][0])
    gate_to_current[16] = (start - float(np.mean(list(crossings.values()))),) * 2

    # each binary cell alone, up and down; small cells reach the output later, and not alike in the two directions
    for index in range(15, len(CELLS)):
        weight = int(WEIGHTS[index])
        alone = [int(j == index) for j in range(len(CELLS))]
        up = next(i for i, p in enumerate(patterns) if p == alone)
        steps, gates_crossing = [], []
        for position in (up, up + 1):
            fall, crossings, step = edge(position)
            if list(crossings) != [index]:
                raise DataError(f"{path}: cells {sorted(crossings)} cross where {NAMES[index]} alone should")
            steps.append(step)
            gates_crossing.append(crossings[index])
        fitted = fit_settling(steps, tau_output)
        settling[weight] = fitted
        starts = [cell_start(p, fitted, s) for p, s in zip((up, up + 1), fitted["starts"])]
        gate_to_current[weight] = tuple(s - g for s, g in zip(starts, gates_crossing))
    return delays, settling, gate_to_current, rail


# the transistors' own tones: the sfdr benches' decks; the 21.48 MHz one is the sfdr bench's own run

TONES = {11: "bench/sfdr.sp", 49: "bench/sfdr49.sp"}


def run_decks(decks):
    """the named decks with the files each writes, PARALLEL at a time in the order given; their logs by name.
    Each goes through tools/shared_run.py, which runs it once for every bench that asks at this corner."""
    def run(name, text, outputs):
        try:
            return simulate(name, text, folder(), outputs)
        except RunError as error:
            raise SimulationError(str(error)) from None

    with ThreadPoolExecutor(PARALLEL) as pool:
        runs = {name: pool.submit(run, name, text, outputs) for name, (text, outputs) in decks.items()}
        return {name: run.result() for name, run in runs.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", action="store_true",
                        help="also run the 21.48 and 95.70 MHz tones on transistors and compare the model with them")
    args = parser.parse_args(argv)
    if args.transistors and not (ROOT / "build/rtl/dac_decoder.vvp").exists():
        sys.exit("model: build/rtl/dac_decoder.vvp is missing, run make build")
    if "SIGNOFF_VDDIO" not in os.environ:
        sys.exit("model: SIGNOFF_VDDIO is not set, so the termination voltage of this corner is unknown")
    patterns = step_patterns()

    # the tones take longest, so they start first
    decks, tone_data = {}, {}
    try:
        if args.transistors:
            for cycles, source in TONES.items():
                text, tone_data[cycles] = tone_deck(source, folder())
                decks[f"tone{cycles}"] = text, [tone_data[cycles]]
        decks.update(steps=(steps_deck(patterns), ["steps.dat"]), currents=(currents_deck(), ["currents.dat"]),
                     admittance=(admittance_deck(), []))
        logs = run_decks(decks)
    except (SimulationError, RunError) as error:
        sys.exit(f"model: {error}")

    try:
        cell_current = read_currents(folder() / "currents.dat")
        admittance_values = read_admittance(logs["admittance"])
    except DataError as error:
        sys.exit(f"model: {error}")
    c_cells = FULL_SCALE_LSB * (admittance_values["c_cell_on"] + admittance_values["c_cell_off"]) / 2
    tau_output = R_TERM * (C_LOAD + c_cells)
    try:
        delays, settling, gate_to_current, rail = read_steps(folder() / "steps.dat", patterns, tau_output)
    except DataError as error:
        sys.exit(f"model: {error}")

    # a cell's current starts a fixed time after its gates cross, taken per weight from the steps
    values = {"vddio": float(os.environ["SIGNOFF_VDDIO"]), "r_term": R_TERM, "c_load": C_LOAD,
              "rail_delay_up": delays["rail_up"], "rail_delay_down": delays["rail_down"], **rail}
    values.update({k: admittance_values[k] for k in ("g_cell_on", "g_cell_off", "c_cell_on", "c_cell_off")})
    for weight, fitted in settling.items():
        values.update({f"{kind}_{weight}": fitted[kind] for kind in SETTLING})
    for index, name in enumerate(NAMES):
        values[f"current_{name}"] = float(cell_current[index])
        values[f"delay_up_{name}"] = float(delays["up"][index]) + gate_to_current[int(WEIGHTS[index])][0]
        values[f"delay_down_{name}"] = float(delays["down"][index]) + gate_to_current[int(WEIGHTS[index])][1]
    parameters = folder() / "model_parameters.txt"
    write_parameters(parameters, values)

    try:
        binary = compile_model(folder())
        with ThreadPoolExecutor(PARALLEL) as pool:
            runs = {"model11": pool.submit(model_tone, binary, folder(), "model_tone11", 11, parameters),
                    "model49": pool.submit(model_tone, binary, folder(), "model_tone49", 49, parameters),
                    "ideal11": pool.submit(model_tone, binary, folder(), "ideal_tone11", 11)}
            model = {name: run.result() for name, run in runs.items()}
        transistor = {cycles: tone_figures(folder() / data, cycles) for cycles, data in tone_data.items()}
    except (ModelError, DataError) as error:
        sys.exit(f"model: {error}")

    print(f"full_scale_ma = {1e3 * float(cell_current.sum()):.5f}")
    print(f"rail_delay_up_fs = {1e15 * delays['rail_up']:.3f}")
    print(f"rail_delay_down_fs = {1e15 * delays['rail_down']:.3f}")
    print(f"delay_spread_ps = {1e12 * float(np.ptp(np.concatenate([delays['up'], delays['down']]))):.3f}")
    for weight, fitted in settling.items():
        print(f"tau_cell_{weight}_ps = {1e12 * fitted['tau_cell']:.3f}")
    shape = np.array([rail[f"rail_{i:03d}"] for i in range(RAIL_POINTS)])
    print(f"rail_peak_ppm = {1e6 * float(shape[np.argmax(np.abs(shape))]):.3f}")
    print(f"rail_area_fs = {1e15 * float(np.sum(shape)) * RAIL_SPACING:.4f}")
    print(f"cell_capacitance_ff = {1e15 * c_cells:.3f}")

    model_sfdr, model_spur, model_bin = model["model11"]
    hf_sfdr, hf_spur, hf_bin = model["model49"]
    ideal_sfdr, ideal_spur, _ = model["ideal11"]
    print(f"model_sfdr_dbc = {model_sfdr:.2f}")
    print(f"model_spur_dbc = {model_spur:.2f}")
    print(f"model_spur_bin = {model_bin}")
    print(f"sfdr_hf_dbc = {hf_sfdr:.2f}")
    print(f"model_spur49_dbc = {hf_spur:.2f}")
    print(f"model_spur49_bin = {hf_bin}")
    print(f"ideal_sfdr_dbc = {ideal_sfdr:.2f}")
    print(f"ideal_spur_dbc = {ideal_spur:.2f}")
    if args.transistors:
        transistor_sfdr, transistor_spur, transistor_bin = transistor[11]
        transistor_sfdr49, transistor_spur49, transistor_bin49 = transistor[49]
        print(f"transistor_sfdr_dbc = {transistor_sfdr:.2f}")
        print(f"transistor_spur_dbc = {transistor_spur:.2f}")
        print(f"transistor_spur_bin = {transistor_bin}")
        print(f"sfdr_gap_db = {abs(model_sfdr - transistor_sfdr):.2f}")
        print(f"spur_gap_db = {abs(model_spur - transistor_spur):.2f}")
        print(f"transistor_sfdr49_dbc = {transistor_sfdr49:.2f}")
        print(f"transistor_spur49_dbc = {transistor_spur49:.2f}")
        print(f"transistor_spur49_bin = {transistor_bin49}")
        print(f"sfdr49_gap_db = {abs(hf_sfdr - transistor_sfdr49):.2f}")
        print(f"spur49_gap_db = {abs(hf_spur - transistor_spur49):.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
