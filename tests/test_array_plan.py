import pytest

import array_plan
from conftest import ROOT, run_script

NETLIST = ROOT / "spice" / "cs_array.sp"


def mutated(tmp_path, old, new, count=1):
    text = NETLIST.read_text()
    assert text.count(old) >= count
    path = tmp_path / "cs_array.sp"
    path.write_text(text.replace(old, new, count))
    return path


def test_committed_netlist_matches_the_map():
    assert array_plan.check_netlist(NETLIST, array_plan.read_map()) == []


def test_map_quarters_and_weights():
    found = array_plan.plan_quarters(array_plan.read_map())
    assert len(found) == 65
    assert sum(q["lsb"] for q in found) == 255
    assert sum(1 for q in found if q["tail"] == "i_t7") == 4


def test_map_with_two_slots_exchanged_is_refused():
    rows = [line.split() for line in array_plan.SLOT_MAP.strip().splitlines()]
    rows[0][0], rows[0][1] = rows[0][1], rows[0][0]
    with pytest.raises(array_plan.PlanError):
        array_plan.read_map("\n".join(" ".join(row) for row in rows))


def test_cell_with_two_quarters_in_one_quadrant_is_refused():
    rows = [line.split() for line in array_plan.SLOT_MAP.strip().splitlines()]
    # t9's pair at the left top and right bottom changes places with t2's pair at the left bottom and right top
    assert (rows[0][0], rows[3][15], rows[3][0], rows[0][15]) == ("t9", "t9", "t2", "t2")
    rows[0][0], rows[3][15], rows[3][0], rows[0][15] = "t2", "t2", "t9", "t9"
    with pytest.raises(array_plan.PlanError, match="quadrant"):
        array_plan.read_map("\n".join(" ".join(row) for row in rows))


def test_map_of_the_wrong_size_is_refused():
    rows = array_plan.SLOT_MAP.strip().splitlines()
    with pytest.raises(array_plan.PlanError):
        array_plan.read_map("\n".join(rows[:3]))


@pytest.mark.parametrize("old, new", [
    ("Xcas_t1_c4r1 i_t1 ", "Xcas_t1_c4r1 i_t2 "),
    ("Xcs_b1_c8r2 s_b1_c8r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=9.05",
     "Xcs_b1_c8r2 s_b1_c8r2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.74"),
    ("s_t3_c6r0", "s_t3_c5r0"),
    ("Xring_cas_b0 vss vss s_ring_b0", "Xring_cas_b0 vss vbn s_ring_b0"),
])
def test_netlist_off_the_map_is_refused(tmp_path, old, new):
    count = NETLIST.read_text().count(old)
    path = mutated(tmp_path, old, new, count)
    assert array_plan.check_netlist(path, array_plan.read_map())


def test_two_quarters_of_one_slot_are_refused(tmp_path):
    line = next(line for line in NETLIST.read_text().splitlines() if line.startswith("Xcs_t5_"))
    path = tmp_path / "cs_array.sp"
    path.write_text(NETLIST.read_text().replace(line, line + "\n" + line.replace("Xcs_", "Xcs_extra_", 1), 1))
    assert array_plan.check_netlist(path, array_plan.read_map())


@pytest.mark.parametrize("old, new", [
    (" ad=5.22 as=5.22 pd=36.58", " as=5.22 pd=36.58"),
    (" nf=1 ad=5.22", " nf=1 m=1 ad=5.22"),
    (" nf=1 ad=5.22", " nf=2 ad=5.22"),
])
def test_device_parameters_are_held(tmp_path, old, new):
    path = mutated(tmp_path, old, new)
    problems = array_plan.check_netlist(path, array_plan.read_map())
    assert len(problems) == 1


def test_port_order_is_held(tmp_path):
    path = mutated(tmp_path, "i_b1 i_b0\n", "i_b0 i_b1\n")
    assert any("ports" in problem for problem in array_plan.check_netlist(path, array_plan.read_map()))


def test_garbled_netlist_fails(tmp_path):
    path = mutated(tmp_path, " w=18 l=2.2", " w=eighteen l=2.2")
    with pytest.raises(array_plan.PlanError):
        array_plan.check_netlist(path, array_plan.read_map())


def test_netlist_without_ends_fails(tmp_path):
    path = mutated(tmp_path, ".ends", "")
    with pytest.raises(array_plan.PlanError):
        array_plan.check_netlist(path, array_plan.read_map())


def test_command_fails_on_a_missing_or_wrong_netlist(tmp_path):
    result = run_script("tools/array_plan.py", "--check", "--netlist", tmp_path / "none.sp")
    assert result.returncode != 0
    path = mutated(tmp_path, "Xcas_t1_c4r1 i_t1 ", "Xcas_t1_c4r1 i_t2 ")
    result = run_script("tools/array_plan.py", "--check", "--netlist", path)
    assert result.returncode != 0
    assert "i_t2" in result.stderr


def test_slot_file_holds_every_slot(tmp_path):
    result = run_script("tools/array_plan.py", "--check", "--slots", tmp_path / "cs_array.slots")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "cs_array.slots").read_text().splitlines()
    assert len(lines) == 64
    assert "8 2 b1b0d" in lines and "7 1 b2" in lines
