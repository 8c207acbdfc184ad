#!/usr/bin/env python3
"""Gradient INL and source-rail drop of the drawn cs_array, read from its Magic extraction and its GDS."""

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
MET2, VIA2, MET3 = (69, 20), (69, 44), (70, 20)
LABEL_LAYERS = {(70, 5), (70, 16)}

INL_LIMIT_LSB = 0.1
DROP_LIMIT_MV = 0.5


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


def quadratic_inl(found, percent=1.0):
    """a bowl reaching percent at the quarter farthest from the centre"""
    reach = max(dx * dx + dy * dy for dx, dy in centre_offsets(found))
    curve = inl_curve(found, lambda dx, dy: percent / 100 * (dx * dx + dy * dy) / reach)
    return max(abs(v) for v in curve)


def linear_curve(found, angle, percent=1.0):
    ux, uy = math.cos(angle), math.sin(angle)
    reach = max(dx * ux + dy * uy for dx, dy in centre_offsets(found))
    return inl_curve(found, lambda dx, dy: percent / 100 * (dx * ux + dy * uy) / reach)


def linear_inl(found, percent=1.0, steps=24):
    """a plane reaching percent at the farthest quarter, worst over directions 15 degrees apart"""
    return max(max(abs(v) for v in linear_curve(found, 2 * math.pi * k / steps, percent)) for k in range(steps))


def read_gds(path):
    """rectangles by (layer, datatype) in um, and texts as (string, layer, x, y), all cells flattened unplaced"""
    data = Path(path).read_bytes()
    boxes, texts = defaultdict(list), []
    unit = None
    element, layer, kind, points, string = None, None, None, None, None
    position = 0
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
            break
    if unit is None:
        raise LayoutError(f"{path}: no units record")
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
    """met3 straps and met2 rails of vss, with the via2 cuts of each crossing"""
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
    straps = [metal3[i] for i in net if (metal3[i][2] - metal3[i][0]) > 10 * (metal3[i][3] - metal3[i][1])]
    if not straps:
        raise LayoutError("no horizontal met3 strap on vss")
    cuts = boxes.get(VIA2, [])
    rails = []
    for rail in boxes.get(MET2, []):
        if (rail[3] - rail[1]) < 10 * (rail[2] - rail[0]):
            continue
        crossings = []
        for j, strap in enumerate(straps):
            if touches(rail, strap):
                area = overlap(rail, strap)
                count = sum(1 for cut in cuts if touches(cut, area) and inside(area, (cut[0] + cut[2]) / 2, (cut[1] + cut[3]) / 2))
                if count:
                    crossings.append((j, count))
        if crossings:
            rails.append((rail, crossings))
    if not rails:
        raise LayoutError("no met2 rail joins the vss straps")
    return straps, rails


def source_drop(straps, rails, sources, current=FULL_SCALE_A):
    """highest source voltage in mV, each strap fed at both ends, sources as (x, y, lsb) on their nearest rail"""
    nodes = {}

    def node(key):
        return nodes.setdefault(key, len(nodes))

    resistors = []
    injections = defaultdict(float)
    total_lsb = sum(lsb for _, _, lsb in sources)
    on_rail = defaultdict(list)
    for x, y, lsb in sources:
        index = min(range(len(rails)), key=lambda i: abs((rails[i][0][0] + rails[i][0][2]) / 2 - x))
        on_rail[index].append((y, lsb))

    for i, (rail, crossings) in enumerate(rails):
        width = rail[2] - rail[0]
        points = []
        for j, count in crossings:
            strap = straps[j]
            y = (strap[1] + strap[3]) / 2
            points.append((y, ("cross", i, j)))
            resistors.append((("cross", i, j), ("strap", j, (rail[0] + rail[2]) / 2), VIA2_OHM / count))
        for k, (y, lsb) in enumerate(on_rail[i]):
            points.append((y, ("source", i, k)))
            injections["source", i, k] += current * lsb / total_lsb
        points.sort()
        for (y1, a), (y2, b) in zip(points, points[1:]):
            resistors.append((a, b, MET2_OHM_SQ * (y2 - y1) / width if y2 > y1 else 1e-9))

    for j, strap in enumerate(straps):
        height = strap[3] - strap[1]
        xs = sorted({(rail[0] + rail[2]) / 2 for i, (rail, crossings) in enumerate(rails) if any(c[0] == j for c in crossings)})
        points = [(strap[0], "feed")] + [(x, ("strap", j, x)) for x in xs] + [(strap[2], "feed")]
        for (x1, a), (x2, b) in zip(points, points[1:]):
            resistors.append((a, b, MET3_OHM_SQ * (x2 - x1) / height if x2 > x1 else 1e-9))

    for a, b, _ in resistors:
        node(a), node(b)
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        i, j = nodes[a], nodes[b]
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm
    feed = nodes["feed"]
    keep = [k for k in range(size) if k != feed]
    injected = np.zeros(size)
    for key, amps in injections.items():
        injected[nodes[key]] += amps
    volts = np.linalg.solve(conductance[np.ix_(keep, keep)], injected[keep])
    by_node = dict(zip(keep, volts))
    return 1e3 * max(by_node[nodes[key]] for key in injections)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ext", help="flat Magic extraction of cs_array")
    parser.add_argument("gds", help="GDS of cs_array")
    parser.add_argument("--check", action="store_true", help="fail when a figure exceeds its limit")
    args = parser.parse_args()
    try:
        found = quarters(read_ext(args.ext))
        straps, rails = vss_mesh(*read_gds(args.gds))
        figures = {
            "quadratic_inl_lsb": quadratic_inl(found),
            "linear_inl_lsb": linear_inl(found),
            "source_drop_mv": source_drop(straps, rails, [(q["x"], q["y"], q["lsb"]) for q in found]),
        }
    except (OSError, LayoutError) as error:
        print(f"drawn_array: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    limits = {"quadratic_inl_lsb": INL_LIMIT_LSB, "linear_inl_lsb": INL_LIMIT_LSB, "source_drop_mv": DROP_LIMIT_MV}
    over = [name for name, value in figures.items() if not value <= limits[name]]
    if args.check and over:
        print(f"drawn_array: over the limit: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
