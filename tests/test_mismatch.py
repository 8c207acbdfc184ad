import math

import numpy as np
import pytest

from conftest import run_script
from mismatch import CELLS, RecordError, cell_errors, cell_spread, gather, gather_cells, read_figures, spread


def sample_runs(folder, bench, corner, rows):
    for number, text in enumerate(rows, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "post.log").write_text(text)
    return folder


def levels_of(errors, lsb=-1.5e-3):
    """static levels of cells with the given relative errors, binary cells filling each segment"""
    steps = {name: weight * (1 + error) for (name, *_, weight), error in zip(CELLS, errors)}
    codes = np.arange(256)
    units = np.array([sum(steps[f"t{k}"] for k in range(1, code // 16 + 1))
                      + sum(steps[f"b{bit}"] for bit in range(4) if code >> bit & 1) for code in codes])
    return 3.3 + lsb * units


def write_levels(run, levels, order=1):
    codes = np.arange(256)[::order]
    lines = [" code              v(outp)           v(outn)"]
    lines += [f" {code:.10e}  {3.3 + level / 2:.10e}  {3.3 - level / 2:.10e}" for code, level in zip(codes, levels[codes] - 3.3)]
    (run / "linearity.dat").write_text("\n".join(lines) + "\n")


def linearity_rows(pairs):
    return [f"inl_lsb = {inl}\ndnl_lsb = {dnl}\n" for inl, dnl in pairs]


# known answers
def test_spread_of_known_samples():
    found = spread([0.1, 0.3, 0.2, 0.6])
    assert found["greatest"] == pytest.approx(0.6) and found["least"] == pytest.approx(0.1)
    assert found["mean"] == pytest.approx(0.3)
    assert found["sigma"] == pytest.approx(math.sqrt(0.14 / 3))


def test_single_sample_has_no_sigma():
    assert math.isnan(spread([0.2])["sigma"])


@pytest.mark.parametrize("pairs", [[(0.10, 0.40), (0.25, 0.05)], [(0.25, 0.05), (0.10, 0.40)]])
def test_worst_in_either_order(tmp_path, pairs):
    figures = gather(sample_runs(tmp_path, "linearity", "tt", linearity_rows(pairs)), "linearity", "tt",
                     ["inl_lsb", "dnl_lsb"])
    assert figures["inl_lsb"].max() == pytest.approx(0.25)
    assert figures["dnl_lsb"].max() == pytest.approx(0.40)
    assert list(figures["inl_lsb"]) == [inl for inl, _ in pairs]


def test_other_corner_and_bench_ignored(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", linearity_rows([(0.1, 0.2)]))
    sample_runs(tmp_path, "linearity", "ff_hot", linearity_rows([(0.9, 0.9)]))
    sample_runs(tmp_path, "sfdr", "tt", ["sfdr_dbc = 58.9\n"])
    figures = gather(tmp_path, "linearity", "tt", ["inl_lsb", "dnl_lsb"])
    assert list(figures["inl_lsb"]) == [0.1]


@pytest.mark.parametrize("order", [1, -1])
def test_record_written(tmp_path, order):
    linearity = sample_runs(tmp_path / "lin", "linearity", "tt", linearity_rows([(0.12, 0.08), (0.18, 0.30)][::order]))
    for number, sign in ((1, 1), (2, -1)):
        # t1 and t2 apart by 2 %, so the gain is unchanged
        write_levels(linearity / "spec" / "linearity" / f"tt_sample_{number}", levels_of([sign * 0.01, -sign * 0.01] + [0] * 17))
    sfdr = sample_runs(tmp_path / "sfdr", "sfdr", "tt", [
        "sfdr_dbc = 58.80\ncircuit_spur_dbc = -80.00\ncircuit_spur_bin = 33\n",
        "sfdr_dbc = 58.60\ncircuit_spur_dbc = -76.00\ncircuit_spur_bin = 22\n"][::order])
    output = tmp_path / "record.rst"
    result = run_script("tools/mismatch.py", "--linearity", f"tt={linearity}", "--sfdr", f"tt={sfdr}",
                        "--source", "a test", "--output", output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    row = next(line for line in text.splitlines() if line.startswith("tt ") and "0.1800" in line)
    assert row.split()[:3] == ["tt", "2", "0.1800"] and row.split()[5] == "0.3000"
    spur = next(line for line in text.splitlines() if line.startswith("tt ") and "58.60" in line)
    assert spur.split() == ["tt", "2", "58.60", "58.80", "-80.00", "-76.00", f"{math.sqrt(8):.2f}"]
    assert f"Unit current sigma: {100 * 4 * 0.01 * math.sqrt(4 / 15):.3f} %" in text


# cell currents, known answers
@pytest.mark.parametrize("order", [1, -1])
def test_cell_errors_read_back(order, tmp_path):
    errors = np.linspace(-0.02, 0.03, 19)
    write_levels(tmp_path, levels_of(errors), order)
    from wrdata import read_differential
    from linearity import order_by_code
    found = cell_errors(order_by_code(*read_differential(tmp_path / "linearity.dat")))

    # the end points take out the mean error, weighted by the cells' currents
    weights = np.array([weight for *_, weight in CELLS])
    gain = 1 + np.sum(weights * errors) / 255
    assert found == pytest.approx((1 + errors) / gain - 1, abs=1e-6)


def test_unit_sigma_of_sixteen_lsb_cells():
    # two samples of +-1 % on every 16 LSB cell and +-4 % on the 1 LSB cell, about a systematic offset
    offset = np.full(19, 0.005)
    sample = np.array([0.01] * 15 + [0.0, 0.0, 0.0, 0.04])
    found = cell_spread([offset + sample, offset - sample])
    assert found[16]["sigma"] == pytest.approx(0.01 * math.sqrt(2))
    assert found[16]["unit"] == pytest.approx(0.04 * math.sqrt(2))
    assert found[1]["unit"] == pytest.approx(0.04 * math.sqrt(2))
    assert found[8]["sigma"] == 0


def test_cells_from_run_folders_in_sample_order(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", linearity_rows([(0.1, 0.1)] * 2))
    for number, error in ((1, 0.02), (2, -0.01)):
        write_levels(tmp_path / "spec" / "linearity" / f"tt_sample_{number}", levels_of([error] + [0] * 18))
    errors = gather_cells(tmp_path, "tt")
    assert errors[0, 0] > 0 > errors[1, 0]


def test_cells_missing_levels(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", linearity_rows([(0.1, 0.1)]))
    with pytest.raises(RecordError, match="tt_sample_1"):
        gather_cells(tmp_path, "tt")


def test_cells_need_two_samples():
    with pytest.raises(RecordError, match="two samples"):
        cell_spread([np.zeros(19)])


def test_cells_need_every_level():
    with pytest.raises(RecordError, match="256 levels"):
        cell_errors(np.zeros(255))


# refusals
def test_missing_post_log(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", linearity_rows([(0.1, 0.2)]) + [None])
    with pytest.raises(RecordError, match="cannot read"):
        gather(tmp_path, "linearity", "tt", ["inl_lsb", "dnl_lsb"])


def test_missing_sample_number(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", linearity_rows([(0.1, 0.2)] * 3))
    (tmp_path / "spec" / "linearity" / "tt_sample_2" / "post.log").unlink()
    (tmp_path / "spec" / "linearity" / "tt_sample_2").rmdir()
    with pytest.raises(RecordError, match="sample 2 at tt is missing"):
        gather(tmp_path, "linearity", "tt", ["inl_lsb"])


def test_first_samples_only(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", linearity_rows([(0.1, 0.2), (0.3, 0.1)]) + [None])
    figures = gather(tmp_path, "linearity", "tt", ["inl_lsb", "dnl_lsb"], count=2)
    assert list(figures["inl_lsb"]) == [0.1, 0.3]
    with pytest.raises(RecordError, match="sample 4 at tt is missing"):
        gather(tmp_path, "linearity", "tt", ["inl_lsb"], count=4)


def test_count_must_be_positive(tmp_path):
    result = run_script("tools/mismatch.py", "--linearity", f"tt={tmp_path}:0", "--source", "a test",
                        "--output", tmp_path / "record.rst")
    assert result.returncode != 0 and "CORNER=FOLDER:COUNT" in result.stderr


def test_no_samples(tmp_path):
    sample_runs(tmp_path, "linearity", "ss_cold", linearity_rows([(0.1, 0.2)]))
    with pytest.raises(RecordError, match="no mismatch samples at tt"):
        gather(tmp_path, "linearity", "tt", ["inl_lsb"])
    with pytest.raises(RecordError, match="no runs of bench sfdr"):
        gather(tmp_path, "sfdr", "tt", ["sfdr_dbc"])


def test_figure_absent(tmp_path):
    sample_runs(tmp_path, "sfdr", "tt", ["sfdr_dbc = 58.8\n"])
    with pytest.raises(RecordError, match="no circuit_spur_dbc"):
        gather(tmp_path, "sfdr", "tt", ["sfdr_dbc", "circuit_spur_dbc"])


@pytest.mark.parametrize("text, message", [
    ("inl_lsb = 0.1\nlinearity: error: no data\n", "not a 'name = number' line"),
    ("inl_lsb = abc\n", "not a number"),
    ("inl_lsb = nan\n", "not finite"),
    ("inl_lsb = 0.1\ninl_lsb = 0.2\n", "printed twice"),
])
def test_garbled_post_log(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_figures(path)


def test_command_fails_without_writing(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", ["inl_lsb = 0.1\n"])
    output = tmp_path / "record.rst"
    result = run_script("tools/mismatch.py", "--linearity", f"tt={tmp_path}", "--source", "a test",
                        "--output", output)
    assert result.returncode != 0 and "no dnl_lsb" in result.stderr
    assert not output.exists()


def test_figures_kept_as_printed(tmp_path):
    sample_runs(tmp_path, "linearity", "tt", linearity_rows([(0.1234, 0.5)]))
    figures = gather(tmp_path, "linearity", "tt", ["inl_lsb", "dnl_lsb"])
    assert np.array_equal(figures["inl_lsb"], [0.1234])
