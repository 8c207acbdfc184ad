#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast", "typical")
TIMED = ("slow", "fast")
HIGH_TIMES = ("1.8", "2.2")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "clock_to_output_late_ns", "clock_to_output_early_ns")
OUTPUT_CELL = "sky130_fd_sc_hd__buf_6"
OUTPUTS = 19
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DESIGN = "sky130hd/dac_decoder/base"
PARAM = re.compile(r"tclkq_(\w+)=([-+0-9.eE]+)n\b")
EDGES = ("rise", "fall")


class FlowError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: cannot read ({error.strerror})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: not finite: {text!r}")
    return value


# port name to the line it drives: therm[k] is t(k+1), bin[n] is bn
def line_name(port, where):
    match = re.fullmatch(r"(therm|bin)\[(\d+)\]", port)
    if not match:
        raise FlowError(f"{where}: unknown output {port!r}")
    index = int(match.group(2))
    return f"t{index + 1}" if match.group(1) == "therm" else f"b{index}"


# one corner's report from flow/report.tcl: its figures, and each line's latest rise and fall
# and earliest rise and fall at the output cell's input
def read_corner(path):
    figures, cells, lines = {}, {}, {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in CORNER_FIGURES:
            if fields[0] in figures:
                raise FlowError(f"{path}: {fields[0]} given twice")
            figures[fields[0]] = number(fields[2], path)
        elif fields[:1] == ["output_cell"]:
            if len(fields) != 3:
                raise FlowError(f"{path}: unparsed line {line!r}")
            cells[fields[1]] = fields[2]
        elif fields[:1] == ["line"]:
            if len(fields) != 6:
                raise FlowError(f"{path}: unparsed line {line!r}")
            name = line_name(fields[1], path)
            if name in lines:
                raise FlowError(f"{path}: line {fields[1]} given twice")
            late_rise, late_fall, early_rise, early_fall = (number(field, path) for field in fields[2:])
            if early_rise > late_rise or early_fall > late_fall:
                raise FlowError(f"{path}: line {fields[1]} arrives earliest after its latest")
            lines[name] = {"late": (late_rise, late_fall), "early": (early_rise, early_fall)}
    missing = [name for name in CORNER_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    if len(cells) != OUTPUTS:
        raise FlowError(f"{path}: {len(cells)} output cells, not {OUTPUTS}")
    other = sorted(port for port, cell in cells.items() if cell != OUTPUT_CELL)
    if other:
        raise FlowError(f"{path}: outputs {', '.join(other)} are not driven by {OUTPUT_CELL}")
    if figures["clock_to_output_early_ns"] > figures["clock_to_output_late_ns"]:
        raise FlowError(f"{path}: earliest clock-to-output after the latest")
    if len(lines) != OUTPUTS or set(lines) != set(cells_to_lines(cells, path)):
        raise FlowError(f"{path}: {len(lines)} lines with arrivals, not the {OUTPUTS} output cells")
    figures["lines"] = lines
    return figures


def cells_to_lines(cells, where):
    return [line_name(port, where) for port in cells]


# every corner at every clk high time; a line's arrival counts from the clk rise, so it must not move
def read_reports(run):
    reports = {(corner, high): read_corner(Path(run) / f"{corner}_{high}.txt") for corner in CORNERS for high in HIGH_TIMES}
    for corner in CORNERS:
        first = reports[corner, HIGH_TIMES[0]]["lines"]
        for high in HIGH_TIMES[1:]:
            if reports[corner, high]["lines"] != first:
                raise FlowError(f"{run}: line arrivals at {corner} differ between clk high times of "
                                f"{HIGH_TIMES[0]} and {high} ns")
    return reports


# the worst of the slow and fast corners over both clk high times
def worst_slack(reports, figure):
    return min(reports[corner, high][figure] for corner in TIMED for high in HIGH_TIMES)


# the detailed router's last count, checked against the violations it lists
def route_violations(log_path, drc_path):
    counts = VIOLATIONS.findall(read_text(log_path))
    if not counts:
        raise FlowError(f"{log_path}: no violation count from the detailed router")
    listed = read_text(drc_path).count("violation type:")
    count = int(counts[-1])
    if listed != count:
        raise FlowError(f"{drc_path}: lists {listed} violations, the router counted {count}")
    return count


# the value each testbench corner takes: latest where setup binds, earliest at the fast corner for hold
def clock_to_output(corners):
    return {
        "slow": corners["slow"]["clock_to_output_late_ns"],
        "fast": corners["fast"]["clock_to_output_early_ns"],
        "typical": corners["typical"]["clock_to_output_late_ns"],
    }


# each line's rise and fall, latest at slow and typical, earliest at fast, keyed as in the deck
def line_delays(corners):
    bound = {"slow": "late", "fast": "early", "typical": "late"}
    values = {}
    for corner in CORNERS:
        for name, arrivals in corners[corner]["lines"].items():
            for edge, value in zip(EDGES, arrivals[bound[corner]]):
                values[f"{corner}_{name}_{edge}"] = value
    return values


def line_order(values):
    names = {key.split("_")[1] for key in values if key.count("_") == 2}
    return sorted(names, key=lambda name: (name[0] != "t", -int(name[1:]) if name[0] == "b" else int(name[1:])))


def timing_deck(values):
    params = " ".join(f"tclkq_{corner}={values[corner]:.3f}n" for corner in CORNERS)
    lines = ["* generated by flow/run.sh from the routed decoder, do not edit",
             "* clk pin to the output cells' inputs: latest at slow and typical, earliest at fast",
             f".param {params}"]
    names = line_order(values)
    if names:
        lines.append("* each line and edge, and the value the deck's supply picks")
        for corner in CORNERS:
            for name in names:
                lines.append(".param " + " ".join(f"tclkq_{corner}_{name}_{edge}={values[f'{corner}_{name}_{edge}']:.3f}n"
                                                  for edge in EDGES))
        for name in names:
            for edge in EDGES:
                lines.append(f".param tclkq_{name}_{edge}={{vdd < 1.7 ? tclkq_slow_{name}_{edge} : "
                             f"vdd > 1.9 ? tclkq_fast_{name}_{edge} : tclkq_typical_{name}_{edge}}}")
    return "\n".join(lines) + "\n"


def read_timing_deck(path):
    values = {}
    for corner, value in PARAM.findall(read_text(path)):
        if corner in values:
            raise FlowError(f"{path}: tclkq_{corner} given twice")
        values[corner] = number(value, path)
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise FlowError(f"{path}: no tclkq_{', tclkq_'.join(missing)}")
    return values


# committed values within the printed rounding of this run's; one the deck lacks differs
def compare(committed, measured):
    return [key for key in measured if key not in committed or abs(committed[key] - measured[key]) > 0.0005 + 1e-9]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder holding slow_1.8.txt to typical_2.2.txt and the flow's logs and reports")
    parser.add_argument("--timing", default="bench/decoder_timing.sp")
    parser.add_argument("--write", action="store_true", help="write the timing deck instead of comparing")
    args = parser.parse_args()
    run = Path(args.run)

    try:
        reports = read_reports(run)
        corners = {corner: reports[corner, HIGH_TIMES[0]] for corner in CORNERS}
        violations = route_violations(run / "logs" / DESIGN / "5_2_route.log", run / "reports" / DESIGN / "5_route_drc.rpt")
        measured = {key: round(value, 3) for key, value in {**clock_to_output(corners), **line_delays(corners)}.items()}
        deck = timing_deck(measured)
        (run / "decoder_timing.sp").write_text(deck)
        if args.write:
            Path(args.timing).write_text(deck)
        else:
            differing = compare(read_timing_deck(args.timing), measured)
            if differing:
                raise FlowError(f"{args.timing} differs from this run at {', '.join(differing[:6])}: "
                                f"compare {run / 'decoder_timing.sp'}")
    except FlowError as error:
        sys.exit(f"flow: {error}")

    for corner in TIMED:
        for high in HIGH_TIMES:
            print(f"{corner}, clk high {high} ns: setup slack {reports[corner, high]['setup_slack_ns']:.3f} ns, "
                  f"hold slack {reports[corner, high]['hold_slack_ns']:.3f} ns")
    for corner in CORNERS:
        delays = [value for key, value in measured.items() if key.startswith(f"{corner}_")]
        print(f"{corner}: clock to output cell {measured[corner]:.3f} ns, lines {min(delays):.3f} to {max(delays):.3f} ns")
    print(f"setup_slack_ns = {worst_slack(reports, 'setup_slack_ns'):.3f}")
    print(f"hold_slack_ns = {worst_slack(reports, 'hold_slack_ns'):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
