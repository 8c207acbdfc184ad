#!/usr/bin/env python3
"""Gradient INL, source-rail drop, outline and guard ring of the drawn cs_array, read from its Magic
extraction and its GDS."""

import argparse
import math
import struct
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

FULL_SCALE_A = 4.0e-3
LSB_PER_QUARTER = {"i_b1": 2, "i_b0": 1}
QUARTERS = dict({f"i_t{k}": 4 for k in range(1, 16)}, i_b3=2, i_b2=1, i_b1=1, i_b0=1)
THERMOMETER = [f"i_t{k}" for k in range(1, 16)]
BITS = ["i_b3", "i_b2", "i_b1", "i_b0"]

# sky130 sheet and via resistance, ohm per square and ohm per cut
MET2_OHM_SQ = 0.125
MET3_OHM_SQ = 0.047
VIA2_OHM = 4.5
MET2, VIA2, MET3, MET3_PIN = (69, 20), (69, 44), (70, 20), (70, 16)
DIFF, TAP = (65, 20), (65, 44)
LABEL_LAYERS = {(70, 5), (70, 16)}

LIMITS = dict({name: 0.1 for name in ("plane_x_inl_lsb", "plane_y_inl_lsb", "plane_diagonal_inl_lsb",
                                       "round_bowl_inl_lsb", "fixed_bowl_inl_lsb", "saddle_inl_lsb")},
              source_drop_mv=0.5, aspect=1.5)


class LayoutError(Exception):
    pass


def read_ext(path):
    """devices of a flat Magic .ext: (x, y) of the gate centre in um, gate net and both diffusion nets"""
    unit = None
    devices = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "scale":
            unit = float(fields[3]) / 1e8
        elif fields[0] == "device":
            if unit is None:
                raise LayoutError(f"{path}:{number}: device before the scale line")
            try:
                llx, lly = int(fields[3]), int(fields[4])
                sizes = dict(field.split("=") for field in fields[7:9])
                length, width = int(sizes["l"]), int(sizes["w"])
                nets = [field.strip('"') for field in fields if field.startswith('"')]
                gate, first, second = nets[1], nets[2], nets[3]
            except (ValueError, KeyError, IndexError) as error:
                raise LayoutError(f"{path}:{number}: unreadable device line ({error})") from None
            # the generator draws every gate vertically, so w runs along y
            devices.append({"x": (llx + length / 2) * unit, "y": (lly + width / 2) * unit,
                            "l": length * unit, "w": width * unit,
                            "gate": gate, "diffusion": (first, second)})
    if unit is None or not devices:
        raise LayoutError(f"{path}: no scale line or no device")
    return devices


def quarters(devices):
    """live current sources: position of the source device and the tail its cascode feeds"""
    cascodes = defaultdict(list)
    for device in devices:
        if device["gate"] == "vcasn":
            for near, far in (device["diffusion"], device["diffusion"][::-1]):
                cascodes[near].append(far)
    found = []
    for device in devices:
        if device["gate"] != "vbn" or "vss" not in device["diffusion"]:
            continue
        middle = [net for net in device["diffusion"] if net != "vss"]
        outputs = cascodes.get(middle[0], []) if len(middle) == 1 else []
        if len(outputs) != 1:
            raise LayoutError(f"source device at ({device['x']:.2f}, {device['y']:.2f}) um has {len(outputs)} cascodes")
        if outputs[0] == "vss":
            continue
        found.append({"x": device["x"], "y": device["y"], "tail": outputs[0],
                      "lsb": LSB_PER_QUARTER.get(outputs[0], 4)})
    counts = defaultdict(int)
    for quarter in found:
        counts[quarter["tail"]] += 1
    if dict(counts) != QUARTERS:
        raise LayoutError(f"quarters per tail {dict(sorted(counts.items()))} differ from the plan's {QUARTERS}")
    return found


def inl_curve(found, error_of):
    """INL in LSB at each of the 256 codes when each quarter's current is off by error_of(dx, dy)"""
    weight = defaultdict(float)
    for q, (dx, dy) in zip(found, centre_offsets(found)):
        weight[q["tail"]] += q["lsb"] * (1 + error_of(dx, dy))
    levels = []
    for code in range(256):
        level = sum(weight[tail] for tail in THERMOMETER[:code >> 4])
        level += sum(weight[BITS[3 - b]] for b in range(4) if code >> b & 1)
        levels.append(level)
    lsb = (levels[255] - levels[0]) / 255
    return [(level - levels[0]) / lsb - code for code, level in enumerate(levels)]


def centre_offsets(found):
    xs = [q["x"] for q in found]
    ys = [q["y"] for q in found]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return [(q["x"] - centre[0], q["y"] - centre[1]) for q in found]


def worst(curve):
    return max(abs(v) for v in curve)


def plane_curve(found, angle, percent=1.0):
    """a plane reaching percent at the farthest quarter in its direction"""
    ux, uy = math.cos(angle), math.sin(angle)
    reach = max(dx * ux + dy * uy for dx, dy in centre_offsets(found)) or 1.0
    return inl_curve(found, lambda dx, dy: percent / 100 * (dx * ux + dy * uy) / reach)


def round_bowl(found, percent=1.0):
    """a bowl reaching percent at the quarter farthest from the centre"""
    reach = max(dx * dx + dy * dy for dx, dy in centre_offsets(found)) or 1.0
    return worst(inl_curve(found, lambda dx, dy: percent / 100 * (dx * dx + dy * dy) / reach))


def fixed_bowl(found, percent=1.0, radius_um=100.0):
    """a bowl of fixed curvature, percent at radius_um from the centre whatever the array's size"""
    return worst(inl_curve(found, lambda dx, dy: percent / 100 * (dx * dx + dy * dy) / radius_um ** 2))


def saddle(found, percent=1.0):
    """x times y, reaching percent at the quarter where it is largest"""
    reach = max(abs(dx * dy) for dx, dy in centre_offsets(found)) or 1.0
    return worst(inl_curve(found, lambda dx, dy: percent / 100 * dx * dy / reach))


def gradient_figures(found):
    return {
        "plane_x_inl_lsb": worst(plane_curve(found, 0.0)),
        "plane_y_inl_lsb": worst(plane_curve(found, math.pi / 2)),
        "plane_diagonal_inl_lsb": max(worst(plane_curve(found, math.pi / 4)), worst(plane_curve(found, 3 * math.pi / 4))),
        "round_bowl_inl_lsb": round_bowl(found),
        "fixed_bowl_inl_lsb": fixed_bowl(found),
        "saddle_inl_lsb": saddle(found),
    }


def read_gds(path):
    """rectangles by (layer, datatype) in um, and texts as (string, layer, x, y), all cells flattened unplaced"""
    data = Path(path).read_bytes()
    boxes, texts = defaultdict(list), []
    unit = None
    element, layer, kind, points, string = None, None, None, None, None
    position, ended = 0, False
    while position + 4 <= len(data):
        size, record, datatype = struct.unpack(">HBB", data[position:position + 4])
        if size < 4 or position + size > len(data):
            raise LayoutError(f"{path}: broken record at byte {position}")
        body = data[position + 4:position + size]
        position += size
        if record == 0x03:
            unit = gds_real(body[8:16]) * 1e6
        elif record in (0x08, 0x0C):
            element, layer, kind, points, string = record, None, 0, None, None
        elif record == 0x0D:
            layer = struct.unpack(">h", body[:2])[0]
        elif record in (0x0E, 0x16):
            kind = struct.unpack(">h", body[:2])[0]
        elif record == 0x10:
            values = struct.unpack(f">{len(body) // 4}i", body)
            points = list(zip(values[0::2], values[1::2]))
        elif record == 0x19:
            string = body.rstrip(b"\0").decode()
        elif record == 0x11:
            if unit is None:
                raise LayoutError(f"{path}: element before the units record")
            if element == 0x08:
                xs = sorted({p[0] for p in points})
                ys = sorted({p[1] for p in points})
                if len(points) != 5 or len(xs) != 2 or len(ys) != 2:
                    raise LayoutError(f"{path}: a boundary on {layer}/{kind} is not a rectangle")
                boxes[layer, kind].append((xs[0] * unit, ys[0] * unit, xs[1] * unit, ys[1] * unit))
            elif element == 0x0C:
                texts.append((string, (layer, kind), points[0][0] * unit, points[0][1] * unit))
            element = None
        elif record == 0x04:
            ended = True
            break
    if unit is None or not ended:
        raise LayoutError(f"{path}: no units record or no end of library")
    return boxes, texts


def gds_real(raw):
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:8], "big") / 2 ** 56
    return sign * mantissa * 16 ** exponent


def touches(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


def inside(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def vss_mesh(boxes, texts):
    """met3 shapes of vss, the vss pins on met3, and the met2 rails with the via2 cuts of each crossing"""
    seeds = [(x, y) for string, layer, x, y in texts if string == "vss" and layer in LABEL_LAYERS]
    if not seeds:
        raise LayoutError("no vss label on met3")
    metal3 = boxes.get(MET3, [])
    net = {i for i, box in enumerate(metal3) if any(inside(box, x, y) for x, y in seeds)}
    grown = True
    while grown:
        grown = False
        for i, box in enumerate(metal3):
            if i not in net and any(touches(box, metal3[j]) for j in net):
                net.add(i)
                grown = True
    shapes = [metal3[i] for i in sorted(net)]
    pins = [box for box in boxes.get(MET3_PIN, []) if any(inside(box, x, y) for x, y in seeds)]
    if not pins:
        raise LayoutError("no vss pin on met3")
    cuts = boxes.get(VIA2, [])
    rails = []
    for rail in boxes.get(MET2, []):
        if (rail[3] - rail[1]) < 10 * (rail[2] - rail[0]):
            continue
        crossings = []
        for j, shape in enumerate(shapes):
            if is_vertical(shape) or not touches(rail, shape):
                continue
            area = overlap(rail, shape)
            count = sum(1 for cut in cuts if inside(area, (cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2))
            if count:
                crossings.append((j, count))
        if crossings:
            rails.append((rail, crossings))
    if not rails:
        raise LayoutError("no met2 rail joins the vss met3")
    return shapes, pins, rails


def is_vertical(box):
    return box[3] - box[1] > box[2] - box[0]


def source_drop(shapes, pins, rails, sources, current=FULL_SCALE_A):
    """highest source voltage in mV above the vss pins, which alone are held at 0 V; sources as
    (x, y, lsb) enter the nearest rail at their height"""
    resistors = []
    injections = defaultdict(float)
    stations = defaultdict(list)

    # a point inside a pin is fed by the ring that the level above lays on it
    def station(j, x, y, key):
        along = y if is_vertical(shapes[j]) else x
        if any(inside(pin, x, y) for pin in pins):
            fed.add(key)
        stations[j].append((along, key))

    fed = set()

    # joints between met3 shapes and the pins' feed points
    for j, shape in enumerate(shapes):
        for k in range(j + 1, len(shapes)):
            if touches(shape, shapes[k]):
                area = overlap(shape, shapes[k])
                point = ((area[0] + area[2]) / 2, (area[1] + area[3]) / 2)
                station(j, *point, ("joint", j, k))
                station(k, *point, ("joint", j, k))
        for pin in pins:
            if touches(shape, pin):
                area = overlap(shape, pin)
                station(j, (area[0] + area[2]) / 2, (area[1] + area[3]) / 2, "feed")

    # rails: via2 crossings and the sources along each
    total_lsb = sum(lsb for _, _, lsb in sources)
    on_rail = defaultdict(list)
    for x, y, lsb in sources:
        index = min(range(len(rails)), key=lambda i: abs((rails[i][0][0] + rails[i][0][2]) / 2 - x))
        on_rail[index].append((y, lsb))
    for i, (rail, crossings) in enumerate(rails):
        width = rail[2] - rail[0]
        middle = (rail[0] + rail[2]) / 2
        points = []
        for j, count in crossings:
            y = (shapes[j][1] + shapes[j][3]) / 2
            points.append((y, ("cross", i, j)))
            station(j, middle, y, ("on", i, j))
            resistors.append((("cross", i, j), ("on", i, j), VIA2_OHM / count))
        for k, (y, lsb) in enumerate(on_rail[i]):
            points.append((y, ("source", i, k)))
            injections["source", i, k] += current * lsb / total_lsb
        points.sort()
        for (y1, a), (y2, b) in zip(points, points[1:]):
            resistors.append((a, b, MET2_OHM_SQ * (y2 - y1) / width))

    # met3 shapes as chains between their stations
    for j, shape in enumerate(shapes):
        across = (shape[2] - shape[0]) if is_vertical(shape) else (shape[3] - shape[1])
        chain = sorted(stations[j], key=lambda item: item[0])
        for (p1, a), (p2, b) in zip(chain, chain[1:]):
            resistors.append((a, b, MET3_OHM_SQ * (p2 - p1) / across))

    resistors = [("feed" if a in fed else a, "feed" if b in fed else b, ohm) for a, b, ohm in resistors]
    nodes = {}
    for a, b, _ in resistors:
        nodes.setdefault(a, len(nodes))
        nodes.setdefault(b, len(nodes))
    if "feed" not in nodes:
        raise LayoutError("no vss pin touches the vss met3")
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in resistors:
        i, j = nodes[a], nodes[b]
        siemens = 1 / max(ohm, 1e-9)
        conductance[i, i] += siemens
        conductance[j, j] += siemens
        conductance[i, j] -= siemens
        conductance[j, i] -= siemens
    keep = [k for k in range(len(nodes)) if k != nodes["feed"]]
    injected = np.zeros(len(nodes))
    for key, amps in injections.items():
        injected[nodes[key]] += amps
    reduced = conductance[np.ix_(keep, keep)]
    if np.linalg.matrix_rank(reduced) < len(keep):
        raise LayoutError("part of the vss mesh reaches no vss pin")
    volts = dict(zip(keep, np.linalg.solve(reduced, injected[keep])))
    return 1e3 * max(volts[nodes[key]] for key in injections)


def outline(boxes):
    """width and height in um of the bounding box of every drawn shape"""
    every = [box for layer, found in boxes.items() if layer[1] in (20, 44) for box in found]
    if not every:
        raise LayoutError("no drawn shape")
    return (max(b[2] for b in every) - min(b[0] for b in every), max(b[3] for b in every) - min(b[1] for b in every))


def guard_ring(boxes):
    """True when tap shapes run along all four sides outside every diffusion"""
    diffusion = boxes.get(DIFF, [])
    taps = boxes.get(TAP, [])
    if not diffusion:
        raise LayoutError("no diffusion")
    left, bottom = min(b[0] for b in diffusion), min(b[1] for b in diffusion)
    right, top = max(b[2] for b in diffusion), max(b[3] for b in diffusion)
    sides = [
        any(b[2] < left and b[1] <= bottom and b[3] >= top for b in taps),
        any(b[0] > right and b[1] <= bottom and b[3] >= top for b in taps),
        any(b[3] < bottom and b[0] <= left and b[2] >= right for b in taps),
        any(b[1] > top and b[0] <= left and b[2] >= right for b in taps),
    ]
    return all(sides)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ext", help="flat Magic extraction of cs_array")
    parser.add_argument("gds", help="GDS of cs_array")
    parser.add_argument("--check", action="store_true", help="fail when a figure exceeds its limit")
    args = parser.parse_args()
    try:
        found = quarters(read_ext(args.ext))
        boxes, texts = read_gds(args.gds)
        shapes, pins, rails = vss_mesh(boxes, texts)
        width, height = outline(boxes)
        figures = dict(gradient_figures(found))
        figures["source_drop_mv"] = source_drop(shapes, pins, rails, [(q["x"], q["y"], q["lsb"]) for q in found])
        figures["width_um"], figures["height_um"], figures["area_um2"] = width, height, width * height
        figures["aspect"] = max(width, height) / min(width, height)
        figures["guard_ring"] = 1.0 if guard_ring(boxes) else 0.0
    except (OSError, LayoutError) as error:
        print(f"drawn_array: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    over = [name for name, limit in LIMITS.items() if not figures[name] <= limit]
    if figures["guard_ring"] != 1.0:
        over.append("guard_ring")
    if args.check and over:
        print(f"drawn_array: over the limit: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
