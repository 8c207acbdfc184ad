import math

import numpy as np
import pytest

from conftest import run_script
from mismatch import RecordError, gather, read_figures, spread


def sample_runs(folder, bench, corner, rows):
    for number, text in enumerate(rows, start=1):
        run = folder / "spec" / bench / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "post.log").write_text(text)
    return folder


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
