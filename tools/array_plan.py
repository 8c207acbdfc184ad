#!/usr/bin/env python3
"""Slot map of cs_array: its gradient INL, the slot file for layout/cs_array.tcl, and a check of the
hand-written spice/cs_array.sp against it."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import drawn_array  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS, ROWS = 16, 4
PITCH_X, PITCH_Y = 5.2, 20.6

# every thermometer cell holds two slots of one column and their mirror images about the centre,
# and the order of the cells keeps the running sums of x*x and x*y near zero
SLOT_MAP = """
   t9   t14    t4    t6    t1   t10   t13    b3    t8    t3   t11    t7   t15    t5   t12    t2
   t2   t12    t5   t15    t7   t11    t3    t8 b1b0d   t13   t10    t1    t6    t4   t14    t9
   t9   t14    t4    t6    t1   t10   t13    b2    t8    t3   t11    t7   t15    t5   t12    t2
   t2   t12    t5   t15    t7   t11    t3    t8    b3   t13   t10    t1    t6    t4   t14    t9
"""

THERMOMETER = [f"t{k}" for k in range(1, 16)]
PORTS = ["vbn", "vcasn", "vss"] + [f"i_{name}" for name in THERMOMETER + ["b3", "b2", "b1", "b0"]]
QUARTER_W, SOURCE_L, CASCODE_L = 18.0, 2.2, 0.5
# the split slot's stacks: width and the centre of each stack above the slot centre, as drawn
SPLIT = {"b1": (9.05, 4.92), "b0": (4.74, -2.275), "dummy_b0": (4.5, -7.195)}
NFET = "sky130_fd_pr__nfet_01v8"


class PlanError(Exception):
    pass


def read_map(text=SLOT_MAP):
    """cell name of every slot, keyed by (column, row), row 0 at the bottom"""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != ROWS or any(len(line) != COLUMNS for line in lines):
        raise PlanError(f"the slot map must be {COLUMNS} columns by {ROWS} rows")
    slots = {(column, ROWS - 1 - row): name for row, line in enumerate(lines) for column, name in enumerate(line)}
    check_map(slots)
    return slots


def mirror(slot):
    return COLUMNS - 1 - slot[0], ROWS - 1 - slot[1]


def quadrant(slot):
    return slot[0] >= COLUMNS // 2, slot[1] >= ROWS // 2


def check_map(slots):
    cells = {}
    for slot, name in slots.items():
        cells.setdefault(name, []).append(slot)
    expected = dict({name: 4 for name in THERMOMETER}, b3=2, b2=1, b1b0d=1)
    counts = {name: len(places) for name, places in cells.items()}
    if counts != expected:
        raise PlanError(f"slots per cell {dict(sorted(counts.items()))} differ from {expected}")
    for name in THERMOMETER + ["b3"]:
        places = set(cells[name])
        if any(mirror(slot) not in places for slot in places):
            raise PlanError(f"{name} is not point-symmetric about the centre")
    for name in THERMOMETER:
        if len({quadrant(slot) for slot in cells[name]}) != 4:
            raise PlanError(f"{name} does not have one quarter in each quadrant")


def position(slot):
    return (slot[0] - (COLUMNS - 1) / 2) * PITCH_X, (slot[1] - (ROWS - 1) / 2) * PITCH_Y


def plan_quarters(slots):
    """the live quarters of the map in the form drawn_array reads from the extraction"""
    found = []
    for slot, name in slots.items():
        x, y = position(slot)
        if name == "b1b0d":
            for bit in ("b1", "b0"):
                found.append({"x": x, "y": y + SPLIT[bit][1], "tail": f"i_{bit}", "lsb": drawn_array.LSB_PER_QUARTER[f"i_{bit}"]})
        else:
            found.append({"x": x, "y": y, "tail": f"i_{name}", "lsb": 4})
    return found


def expected_devices(slots):
    """(drain, gate, source, width, length) of every device, keyed by the source's drain node"""
    devices = {}

    def stack(name, tail, slot, width, ring=False):
        node = f"s_{name}_c{slot[0]}r{slot[1]}" if not ring else f"s_ring_{name}"
        gate_source, gate_cascode = ("vss", "vss") if ring else ("vbn", "vcasn")
        devices[node] = [(node, gate_source, "vss", width, SOURCE_L), (tail, gate_cascode, node, width, CASCODE_L)]

    for slot, name in slots.items():
        if name == "b1b0d":
            for part, (width, _) in SPLIT.items():
                stack(part, "vss" if part.startswith("dummy") else f"i_{part}", slot, width)
        else:
            stack(name, f"i_{name}", slot, QUARTER_W)
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            if (column, row) not in slots:
                stack(ring_name(column, row), "vss", None, QUARTER_W, ring=True)
    return devices


def ring_name(column, row):
    if row == -1:
        return f"b{column + 1}"
    if row == ROWS:
        return f"t{column + 1}"
    return f"{'l' if column < 0 else 'r'}{row}"


def read_netlist(path):
    """ports and devices of the cs_array subcircuit: (name, drain, gate, source, bulk, parameters)"""
    ports, devices, inside = None, [], False
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            if fields[1] != "cs_array":
                raise PlanError(f"{path}:{number}: subcircuit {fields[1]} is not cs_array")
            ports, inside = fields[2:], True
        elif word == ".ends":
            inside = False
        elif not inside:
            raise PlanError(f"{path}:{number}: line outside the subcircuit")
        elif word.startswith("x") and len(fields) >= 6 and fields[5] == NFET:
            try:
                parameters = dict(field.lower().split("=") for field in fields[6:])
                values = {key: float(value) for key, value in parameters.items()}
            except ValueError:
                raise PlanError(f"{path}:{number}: unreadable parameters") from None
            devices.append((fields[0], *fields[1:5], values))
        else:
            raise PlanError(f"{path}:{number}: not an {NFET} instance")
    if ports is None or inside:
        raise PlanError(f"{path}: no complete cs_array subcircuit")
    return ports, devices


def check_netlist(path, slots):
    """every difference between the netlist and the devices that the slot map asks for"""
    ports, devices = read_netlist(path)
    problems = []
    if ports != PORTS:
        problems.append(f"ports {' '.join(ports)} differ from {' '.join(PORTS)}")
    names = [device[0].lower() for device in devices]
    if len(set(names)) != len(names):
        problems.append("an instance name is used twice")
    for name, drain, gate, source, bulk, values in devices:
        missing = [key for key in ("w", "l", "nf", "ad", "as", "pd", "ps") if key not in values]
        if missing:
            problems.append(f"{name} lacks {', '.join(missing)}")
        if "m" in values:
            problems.append(f"{name} uses m, which shares one mismatch draw")
        if values.get("nf") != 1:
            problems.append(f"{name} is not a single finger")
        if bulk != "vss":
            problems.append(f"{name} has its bulk on {bulk}")

    drawn = {}
    for name, drain, gate, source, bulk, values in devices:
        key = (drain, gate, source, values.get("w"), values.get("l"))
        drawn.setdefault(key, []).append(name)
    for node, stack in expected_devices(slots).items():
        for drain, gate, source, width, length in stack:
            found = drawn.pop((drain, gate, source, width, length), [])
            if len(found) != 1:
                problems.append(f"{len(found)} devices from {source} to {drain} with gate {gate}, "
                                f"w = {width:g}, l = {length:g}, where the map has one")
    for key, found in drawn.items():
        problems.append(f"{', '.join(found)} ({key[0]} {key[1]} {key[2]}, w = {key[3]:g}, l = {key[4]:g}) is not in the map")
    return problems


def figures(slots):
    found = plan_quarters(slots)
    return drawn_array.gradient_figures(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "spice" / "cs_array.sp"))
    parser.add_argument("--check", action="store_true", help="fail when the netlist differs from the slot map")
    parser.add_argument("--slots", help="write the slot map for the layout script, one 'column row cell' a line")
    args = parser.parse_args()

    try:
        slots = read_map()
        for name, value in figures(slots).items():
            print(f"plan_{name} = {value:.4f}")
        if args.check:
            problems = check_netlist(args.netlist, slots)
            if problems:
                for problem in problems:
                    print(f"array_plan: {args.netlist}: {problem}", file=sys.stderr)
                return 1
            print(f"{args.netlist} matches the slot map")
    except (OSError, PlanError) as error:
        print(f"array_plan: {error}", file=sys.stderr)
        return 2
    if args.slots:
        Path(args.slots).write_text("".join(f"{c} {r} {slots[c, r]}\n" for c, r in sorted(slots)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
