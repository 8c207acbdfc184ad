import math
import struct
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import drawn_array  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "drawn_array.py"
PLAN_COUNTS = dict({f"i_t{k}": 4 for k in range(1, 16)}, i_b3=2, i_b2=1, i_b1=1, i_b0=1)


def centred(placed):
    """quarters of every tail at the origin unless placed elsewhere"""
    found = []
    for tail, count in PLAN_COUNTS.items():
        spots = placed.get(tail, [(0.0, 0.0)] * count)
        for x, y in spots:
            found.append({"x": x, "y": y, "tail": tail, "lsb": drawn_array.LSB_PER_QUARTER.get(tail, 4)})
    return found


def test_round_bowl_on_first_cell_known_answer():
    found = centred({"i_t1": [(-10, -10), (10, -10), (-10, 10), (10, 10)]})
    # t1 carries 16.16 lsb, so code 16 is off by 0.16 * 239 / 255.16
    assert drawn_array.round_bowl(found) == pytest.approx(0.16 * 239 / 255.16, abs=1e-6)
    assert drawn_array.round_bowl(found, percent=2.0) == pytest.approx(0.32 * 239 / 255.32, abs=1e-6)
    assert drawn_array.worst(drawn_array.plane_curve(found, 0.0)) == pytest.approx(0.0, abs=1e-12)


def test_fixed_bowl_does_not_scale_with_the_array():
    near = centred({"i_t1": [(-10, -10), (10, -10), (-10, 10), (10, 10)]})
    far = centred({"i_t1": [(-60, -80), (60, -80), (-60, 80), (60, 80)]})
    # 200 um2 of r squared is 0.02 % of a 1 % bowl at 100 um, 10 000 um2 the whole 1 %
    assert drawn_array.fixed_bowl(near) == pytest.approx(0.0032 * 239 / 255.0032, abs=1e-6)
    assert drawn_array.fixed_bowl(far) == pytest.approx(0.16 * 239 / 255.16, abs=1e-6)
    assert drawn_array.round_bowl(near) == pytest.approx(drawn_array.round_bowl(far), abs=1e-9)


def test_plane_known_answer_and_sign():
    found = centred({"i_t1": [(10, 10)] * 4, "i_t2": [(-10, -10)] * 4})
    assert drawn_array.plane_curve(found, math.pi / 4)[16] == pytest.approx(0.16, abs=1e-9)
    assert drawn_array.plane_curve(found, 5 * math.pi / 4)[16] == pytest.approx(-0.16, abs=1e-9)
    figures = drawn_array.gradient_figures(found)
    assert figures["plane_diagonal_inl_lsb"] == pytest.approx(0.16, abs=1e-9)
    assert figures["plane_x_inl_lsb"] == pytest.approx(0.16, abs=1e-9)
    assert figures["plane_y_inl_lsb"] == pytest.approx(0.16, abs=1e-9)


def test_diagonal_worst_in_either_order():
    first = centred({"i_t1": [(10, 10)] * 4, "i_t2": [(-10, -10)] * 4})
    second = centred({"i_t1": [(-10, 10)] * 4, "i_t2": [(10, -10)] * 4})
    assert drawn_array.gradient_figures(first)["plane_diagonal_inl_lsb"] == pytest.approx(0.16, abs=1e-9)
    assert drawn_array.gradient_figures(second)["plane_diagonal_inl_lsb"] == pytest.approx(0.16, abs=1e-9)


def test_plane_along_x_misses_a_gradient_along_y():
    found = centred({"i_t1": [(0, 10)] * 4, "i_t2": [(0, -10)] * 4, "i_t3": [(10, 0), (-10, 0)] * 2})
    figures = drawn_array.gradient_figures(found)
    assert figures["plane_x_inl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert figures["plane_y_inl_lsb"] == pytest.approx(0.16, abs=1e-9)


def test_saddle_known_answer_in_either_order():
    for high, low in (("i_t1", "i_t2"), ("i_t2", "i_t1")):
        found = centred({high: [(10, 10), (-10, -10)] * 2, low: [(10, -10), (-10, 10)] * 2})
        assert drawn_array.saddle(found) == pytest.approx(0.16, abs=1e-9)


def device(x, y, gate, first, second):
    return {"x": x, "y": y, "l": 1, "w": 1, "gate": gate, "diffusion": (first, second)}


def stacks():
    devices = []
    for tail, count in PLAN_COUNTS.items():
        for k in range(count):
            node = f"s_{tail}_{k}"
            devices += [device(k, 0, "vbn", "vss", node), device(k, 1, "vcasn", tail, node)]
    devices += [device(9, 0, "vbn", "dummy", "vss"), device(9, 1, "vcasn", "dummy", "vss")]
    devices += [device(9, 5, "vss", "vss", "ring"), device(9, 6, "vss", "ring", "vss")]
    return devices


def test_quarters_follow_the_cascodes():
    found = drawn_array.quarters(stacks())
    assert len(found) == 65
    assert sum(q["lsb"] for q in found) == 255


def test_quarters_refuse_a_strap_on_the_wrong_tail():
    devices = stacks()
    for d in devices:
        if d["gate"] == "vcasn" and d["diffusion"][0] == "i_t1":
            d["diffusion"] = ("i_t2", d["diffusion"][1])
            break
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.quarters(devices)


def test_quarters_refuse_a_source_without_cascode():
    devices = [d for d in stacks() if not (d["gate"] == "vcasn" and d["diffusion"][0] == "i_b0")]
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.quarters(devices)


STRAP = (0.0, 0.0, 30.0, 2.0)
RAIL = (14.5, -10.0, 15.5, 12.0)
SPINES = [(-1.0, -10.0, 0.0, 12.0), (30.0, -10.0, 31.0, 12.0)]
MESH = [STRAP] + SPINES
ONE_RAIL = [(RAIL, [(0, 4)])]
# four cuts of 4.5 ohm, then two 15 um halves of a 2 um met3 strap in parallel
PINNED_SPINES = 4.0 * (4.5 / 4 + 0.047 * 15 / 2 / 2)


def test_drop_known_answer():
    assert drawn_array.source_drop(MESH, SPINES, ONE_RAIL, [(15.0, 1.0, 255)]) == pytest.approx(PINNED_SPINES, rel=1e-6)


def test_drop_through_spines_fed_at_their_tops():
    # each side adds 10.5 um of its 1 um spine, from the strap at y = 1 to the pin's middle at 11.5
    pins = [(-1.0, 11.0, 0.0, 12.0), (30.0, 11.0, 31.0, 12.0)]
    side = 0.047 * 15 / 2 + 0.047 * 10.5
    expected = 4.0 * (4.5 / 4 + side / 2)
    assert drawn_array.source_drop(MESH, pins, ONE_RAIL, [(15.0, 1.0, 255)]) == pytest.approx(expected, rel=1e-6)


def test_drop_worst_source_in_either_order():
    # the far source adds its own 10 um of 1 um met2
    near, far = (15.0, 1.0, 100), (15.0, -9.0, 155)
    expected = PINNED_SPINES + 4.0 * 155 / 255 * 0.125 * 10
    for sources in ([near, far], [far, near]):
        assert drawn_array.source_drop(MESH, SPINES, ONE_RAIL, sources) == pytest.approx(expected, rel=1e-6)


def test_drop_without_a_pin_on_the_mesh_fails():
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.source_drop(MESH, [(50.0, 50.0, 51.0, 51.0)], ONE_RAIL, [(15.0, 1.0, 255)])


def test_drop_with_a_piece_cut_off_from_the_pins_fails():
    island = (40.0, 0.0, 60.0, 2.0)
    rails = ONE_RAIL + [((49.5, -10.0, 50.5, 12.0), [(3, 4)])]
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.source_drop(MESH + [island], SPINES, rails, [(15.0, 1.0, 200), (50.0, 1.0, 55)])


def gds_real(value):
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def record(kind, datatype, body=b""):
    return struct.pack(">HBB", 4 + len(body), kind, datatype) + body


def write_gds(path, boxes, texts):
    data = record(0x00, 0x02, struct.pack(">h", 600)) + record(0x01, 0x02, bytes(24))
    data += record(0x02, 0x06, b"test") + record(0x03, 0x05, gds_real(1e-3) + gds_real(1e-9))
    data += record(0x05, 0x02, bytes(24)) + record(0x06, 0x06, b"cs_array")
    for (layer, kind), (x1, y1, x2, y2) in boxes:
        points = [(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]
        xy = b"".join(struct.pack(">ii", round(x * 1000), round(y * 1000)) for x, y in points)
        data += record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
        data += record(0x0E, 0x02, struct.pack(">h", kind)) + record(0x10, 0x03, xy) + record(0x11, 0x00)
    for text, (layer, kind), x, y in texts:
        data += record(0x0C, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
        data += record(0x16, 0x02, struct.pack(">h", kind))
        data += record(0x10, 0x03, struct.pack(">ii", round(x * 1000), round(y * 1000)))
        data += record(0x19, 0x06, text.encode() + b"\0" * (len(text) % 2)) + record(0x11, 0x00)
    data += record(0x07, 0x00) + record(0x04, 0x00)
    Path(path).write_bytes(data)


def small_mesh(path, pins=SPINES):
    cuts = [((69, 44), (14.6 + 0.4 * i, 0.6, 14.8 + 0.4 * i, 0.8)) for i in range(2)]
    cuts += [((69, 44), (14.6 + 0.4 * i, 1.2, 14.8 + 0.4 * i, 1.4)) for i in range(2)]
    shapes = [((70, 20), box) for box in MESH] + [((69, 20), RAIL)] + [((70, 16), pin) for pin in pins]
    texts = [("vss", (70, 5), (pin[0] + pin[2]) / 2, (pin[1] + pin[3]) / 2) for pin in pins]
    write_gds(path, shapes + cuts, texts)


def test_gds_mesh_known_answer(tmp_path):
    small_mesh(tmp_path / "mesh.gds")
    shapes, pins, rails = drawn_array.vss_mesh(*drawn_array.read_gds(tmp_path / "mesh.gds"))
    assert sorted(shapes) == sorted(MESH)
    assert sorted(pins) == sorted(SPINES)
    assert rails[0][1] == [(shapes.index(STRAP), 4)]
    assert drawn_array.source_drop(shapes, pins, rails, [(15.0, 1.0, 255)]) == pytest.approx(5.205, rel=1e-6)


def test_gds_without_vss_label_fails(tmp_path):
    write_gds(tmp_path / "bare.gds", [((70, 20), STRAP), ((69, 20), RAIL)], [])
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.vss_mesh(*drawn_array.read_gds(tmp_path / "bare.gds"))


def test_gds_with_a_label_but_no_pin_fails(tmp_path):
    write_gds(tmp_path / "label.gds", [((70, 20), box) for box in MESH] + [((69, 20), RAIL)], [("vss", (70, 5), -0.5, 0.0)])
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.vss_mesh(*drawn_array.read_gds(tmp_path / "label.gds"))


def ring_boxes(sides=(True, True, True, True)):
    taps = [(-3.0, -3.0, -2.0, 13.0), (12.0, -3.0, 13.0, 13.0), (-3.0, -3.0, 13.0, -2.0), (-3.0, 12.0, 13.0, 13.0)]
    return {(65, 20): [(0.0, 0.0, 10.0, 10.0)], (65, 44): [tap for tap, keep in zip(taps, sides) if keep]}


def test_guard_ring_needs_all_four_sides():
    assert drawn_array.guard_ring(ring_boxes())
    for missing in range(4):
        sides = [k != missing for k in range(4)]
        assert not drawn_array.guard_ring(ring_boxes(sides))


def test_outline_known_answer():
    boxes = ring_boxes()
    boxes[(70, 20)] = [(-5.0, -4.0, 15.0, 26.0)]
    assert drawn_array.outline(boxes) == pytest.approx((20.0, 30.0))


def test_truncated_gds_fails(tmp_path):
    small_mesh(tmp_path / "mesh.gds")
    data = (tmp_path / "mesh.gds").read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[:len(data) // 2 + 3])
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.read_gds(tmp_path / "cut.gds")


def test_garbled_ext_fails(tmp_path):
    path = tmp_path / "cs_array.ext"
    path.write_text("scale 1000 1 500000\ndevice msubckt sky130_fd_pr__nfet_01v8 12 x 13 1 l=100 w=3600 \"vss\"\n")
    with pytest.raises(drawn_array.LayoutError):
        drawn_array.read_ext(path)


def test_ext_position_is_the_gate_centre(tmp_path):
    path = tmp_path / "cs_array.ext"
    path.write_text("scale 1000 1 500000\n"
                    "device msubckt sky130_fd_pr__nfet_01v8 200 -400 201 -399 l=440 w=3600 "
                    "\"vss\" \"vbn\" 880 0 \"vss\" 3600 0 \"a_1#\" 3600 0\n")
    (only,) = drawn_array.read_ext(path)
    assert (only["x"], only["y"]) == pytest.approx((2.1, 7.0))
    assert only["gate"] == "vbn" and only["diffusion"] == ("vss", "a_1#")


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.ext"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
