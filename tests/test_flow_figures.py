import pytest

from flow_figures import (CORNERS, DESIGN, HIGH_TIMES, FlowError, clock_to_output, compare, line_delays, read_corner,
                          read_reports, read_timing_deck, route_violations, timing_deck, worst_slack)
from conftest import run_script

PORTS = [f"therm[{k}]" for k in range(15)] + [f"bin[{k}]" for k in range(4)]


# line k arrives k ps after the first and the last rises at the latest, each fall 20 ps before its rise
def arrivals(port, late, early):
    k = PORTS.index(port) * 1e-3
    return f"line {port} {late - 0.018 + k:.4f} {late - 0.038 + k:.4f} {early + k:.4f} {early + k:.4f}"


def corner_text(setup, hold, late, early, cell="sky130_fd_sc_hd__buf_6", ports=PORTS, line_ports=None):
    lines = [f"setup_slack_ns = {setup}", f"hold_slack_ns = {hold}",
             f"clock_to_output_late_ns = {late}", f"clock_to_output_early_ns = {early}"]
    lines += [f"output_cell {port} {cell}" for port in ports]
    lines += [arrivals(port, late, early) for port in (ports if line_ports is None else line_ports)]
    return "\n".join(lines) + "\n"


# a report per corner and clk high time; a corner given as one text has it at both high times
def write_run(folder, corners, violations=0, listed=None, deck=None):
    for corner, text in corners.items():
        texts = text if isinstance(text, dict) else {high: text for high in HIGH_TIMES}
        for high, report in texts.items():
            (folder / f"{corner}_{high}.txt").write_text(report)
    (folder / "logs" / DESIGN).mkdir(parents=True)
    (folder / "reports" / DESIGN).mkdir(parents=True)
    (folder / "logs" / DESIGN / "5_2_route.log").write_text(
        "[INFO DRT-0199]   Number of violations = 12.\n"
        f"[INFO DRT-0199]   Number of violations = {violations}.\n")
    count = violations if listed is None else listed
    (folder / "reports" / DESIGN / "5_route_drc.rpt").write_text("violation type: Short\n  bbox\n" * count)
    if deck is not None:
        (folder / "decoder_timing.sp").write_text(deck)
    return folder


GOOD = {
    "slow": corner_text(-0.25, 0.31, 1.42, 1.10),
    "fast": corner_text(0.90, 0.04, 0.52, 0.38),
    "typical": corner_text(0.60, 0.20, 0.75, 0.61),
}


def test_corner_figures(tmp_path):
    path = tmp_path / "slow.txt"
    path.write_text(GOOD["slow"])
    figures = read_corner(path)
    lines = figures.pop("lines")
    assert figures == pytest.approx({"setup_slack_ns": -0.25, "hold_slack_ns": 0.31,
                                     "clock_to_output_late_ns": 1.42, "clock_to_output_early_ns": 1.10})
    assert lines["t1"]["late"] == pytest.approx((1.402, 1.382))
    assert lines["t1"]["early"] == pytest.approx((1.10, 1.10))
    assert lines["b0"]["late"] == pytest.approx((1.417, 1.397))
    assert lines["t15"]["early"] == pytest.approx((1.114, 1.114))


# the deck takes each line's latest edges at slow and typical and its earliest at fast
def test_line_delays_pick_the_bound_of_each_corner(tmp_path):
    corners = {}
    for corner in CORNERS:
        (tmp_path / corner).write_text(GOOD[corner])
        corners[corner] = read_corner(tmp_path / corner)
    values = line_delays(corners)
    assert len(values) == 3 * 19 * 2
    assert values["slow_t1_rise"] == pytest.approx(1.402)
    assert values["slow_t1_fall"] == pytest.approx(1.382)
    assert values["fast_b3_rise"] == pytest.approx(0.398)
    assert values["typical_t15_fall"] == pytest.approx(0.726)


def test_testbench_values_take_latest_at_slow_and_earliest_at_fast(tmp_path):
    corners = {}
    for corner in CORNERS:
        (tmp_path / corner).write_text(GOOD[corner])
        corners[corner] = read_corner(tmp_path / corner)
    assert clock_to_output(corners) == pytest.approx({"slow": 1.42, "fast": 0.38, "typical": 0.75})


@pytest.mark.parametrize("text", [
    "",
    corner_text(-0.25, 0.31, 1.42, 1.10).replace("hold_slack_ns", "hold_slack"),
    corner_text(-0.25, "nan", 1.42, 1.10),
    corner_text(-0.25, "x", 1.42, 1.10),
    corner_text(-0.25, 0.31, 1.42, 1.10, cell="sky130_fd_sc_hd__buf_2"),
    corner_text(-0.25, 0.31, 1.42, 1.10, ports=PORTS[:-1]),
    corner_text(-0.25, 0.31, 1.10, 1.42),
    corner_text(-0.25, 0.31, 1.42, 1.10) + "setup_slack_ns = 1.0\n",
    corner_text(-0.25, 0.31, 1.42, 1.10, line_ports=PORTS[:-1]),
    corner_text(-0.25, 0.31, 1.42, 1.10) + "line therm[0] 1.0 1.0 1.0\n",
    corner_text(-0.25, 0.31, 1.42, 1.10, line_ports=PORTS[1:]) + "line therm[1] 1.0 1.0 1.0 1.0\n",
    corner_text(-0.25, 0.31, 1.42, 1.10, line_ports=PORTS[1:]) + "line therm[0] 1.0 1.0 1.1 1.0\n",
    corner_text(-0.25, 0.31, 1.42, 1.10, line_ports=PORTS[1:]) + "line out[0] 1.0 1.0 1.0 1.0\n",
])
def test_bad_corner_reports_fail(tmp_path, text):
    path = tmp_path / "slow.txt"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_corner(path)


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(FlowError):
        read_corner(tmp_path / "slow.txt")


def test_route_violations_take_the_last_count(tmp_path):
    run = write_run(tmp_path, GOOD, violations=3)
    assert route_violations(run / "logs" / DESIGN / "5_2_route.log", run / "reports" / DESIGN / "5_route_drc.rpt") == 3


def test_route_count_must_match_the_listed_violations(tmp_path):
    run = write_run(tmp_path, GOOD, violations=0, listed=2)
    with pytest.raises(FlowError):
        route_violations(run / "logs" / DESIGN / "5_2_route.log", run / "reports" / DESIGN / "5_route_drc.rpt")


def test_missing_drc_report_fails(tmp_path):
    run = write_run(tmp_path, GOOD)
    (run / "reports" / DESIGN / "5_route_drc.rpt").unlink()
    with pytest.raises(FlowError):
        route_violations(run / "logs" / DESIGN / "5_2_route.log", run / "reports" / DESIGN / "5_route_drc.rpt")


def test_timing_deck_round_trip(tmp_path):
    values = {"slow": 1.511, "fast": 0.378, "typical": 0.749}
    values |= {f"{corner}_{name}_{edge}": 0.5 + k * 0.01 for corner in CORNERS
               for k, name in enumerate(["t1", "t2", "b0"]) for edge in ("rise", "fall")}
    path = tmp_path / "decoder_timing.sp"
    path.write_text(timing_deck(values))
    assert read_timing_deck(path) == pytest.approx(values)
    assert compare(values, values) == []
    assert ".param tclkq_b0_fall={vdd < 1.7 ? tclkq_slow_b0_fall : vdd > 1.9 ? tclkq_fast_b0_fall : " \
           "tclkq_typical_b0_fall}" in path.read_text()


def test_a_line_missing_from_the_deck_differs():
    measured = {"slow": 1.511, "fast": 0.378, "typical": 0.749, "slow_t1_rise": 1.2}
    assert compare({"slow": 1.511, "fast": 0.378, "typical": 0.749}, measured) == ["slow_t1_rise"]
    assert compare({**measured, "slow_t1_rise": 1.202}, measured) == ["slow_t1_rise"]


def test_differences_beyond_rounding_are_named_either_way():
    measured = {"slow": 1.511, "fast": 0.378, "typical": 0.749}
    assert compare({**measured, "fast": 0.379}, measured) == ["fast"]
    assert compare({**measured, "slow": 1.510}, measured) == ["slow"]
    assert compare({**measured, "typical": 0.7494}, measured) == []


def good_values(tmp_path):
    corners = {}
    for corner in CORNERS:
        (tmp_path / f"{corner}.report").write_text(GOOD[corner])
        corners[corner] = read_corner(tmp_path / f"{corner}.report")
    return {key: round(value, 3) for key, value in {**clock_to_output(corners), **line_delays(corners)}.items()}


def test_script_prints_the_worst_of_both_corners(tmp_path):
    run = write_run(tmp_path, GOOD)
    deck = tmp_path / "committed.sp"
    deck.write_text(timing_deck(good_values(tmp_path)))
    result = run_script("tools/flow_figures.py", run, "--timing", deck)
    assert result.returncode == 0, result.stderr
    assert "setup_slack_ns = -0.250" in result.stdout
    assert "hold_slack_ns = 0.040" in result.stdout
    assert "route_violations = 0" in result.stdout


def test_script_fails_on_a_stale_timing_deck(tmp_path):
    run = write_run(tmp_path, GOOD)
    deck = tmp_path / "committed.sp"
    deck.write_text(timing_deck({**good_values(tmp_path), "slow": 1.20}))
    result = run_script("tools/flow_figures.py", run, "--timing", deck)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout


@pytest.mark.parametrize("report", ["typical_1.8.txt", "slow_2.2.txt"])
def test_script_fails_without_a_report(tmp_path, report):
    run = write_run(tmp_path, GOOD)
    (run / report).unlink()
    deck = tmp_path / "committed.sp"
    deck.write_text(timing_deck(good_values(tmp_path)))
    result = run_script("tools/flow_figures.py", run, "--timing", deck)
    assert result.returncode != 0


# the shorter high time moves the setup end at the slow corner, and hold binds at the fast corner
def shifted(setup_short, setup_long, hold_short, hold_long, corner="slow"):
    late, early = (1.42, 1.10) if corner == "slow" else (0.52, 0.38)
    return {"1.8": corner_text(setup_short, hold_short, late, early),
            "2.2": corner_text(setup_long, hold_long, late, early)}


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (shifted(-0.19, 0.21, 0.31, 0.33), shifted(0.90, 1.30, 0.05, 0.04, "fast"), -0.19, 0.04),
    (shifted(0.21, -0.19, 0.33, 0.31), shifted(1.30, 0.90, 0.04, 0.05, "fast"), -0.19, 0.04),
    (shifted(0.30, 0.70, 0.02, 0.31), shifted(0.25, 0.65, 0.05, 0.06, "fast"), 0.25, 0.02),
], ids=["short_high_worse", "long_high_worse", "fast_setup_and_slow_hold"])
def test_worst_slack_over_corners_and_high_times(tmp_path, slow, fast, setup, hold):
    run = write_run(tmp_path, {**GOOD, "slow": slow, "fast": fast})
    reports = read_reports(run)
    assert worst_slack(reports, "setup_slack_ns") == pytest.approx(setup)
    assert worst_slack(reports, "hold_slack_ns") == pytest.approx(hold)
    deck = tmp_path / "committed.sp"
    deck.write_text(timing_deck(good_values(tmp_path)))
    result = run_script("tools/flow_figures.py", run, "--timing", deck)
    assert result.returncode == 0, result.stderr
    assert f"setup_slack_ns = {setup:.3f}" in result.stdout
    assert f"hold_slack_ns = {hold:.3f}" in result.stdout


def test_typical_slack_is_not_taken(tmp_path):
    run = write_run(tmp_path, {**GOOD, "typical": corner_text(-0.90, -0.80, 0.75, 0.61)})
    reports = read_reports(run)
    assert worst_slack(reports, "setup_slack_ns") == pytest.approx(-0.25)
    assert worst_slack(reports, "hold_slack_ns") == pytest.approx(0.04)


def test_line_arrivals_must_agree_between_high_times(tmp_path):
    moved = corner_text(-0.25, 0.31, 1.43, 1.10)
    run = write_run(tmp_path, {**GOOD, "slow": {"1.8": GOOD["slow"], "2.2": moved}})
    with pytest.raises(FlowError, match="differ between clk high times"):
        read_reports(run)
