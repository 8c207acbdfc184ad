import re
import tomllib

import pytest

from conftest import ROOT
from stimulus import PERIOD_NS, RESET_CODE, RESET_PERIODS, function_codes

CELLS = [f"t{k}" for k in range(1, 16)] + ["b3", "b2", "b1", "b0"]


def lines(code):
    return {**{f"t{k}": int(code >> 4 >= k) for k in range(1, 16)},
            **{f"b{bit}": code >> bit & 1 for bit in range(4)}}


def changes(codes):
    """for each step of the checked sequence, the lines turned on and the lines turned off"""
    steps = []
    for before, after in zip(codes, codes[1:]):
        old, new = lines(before), lines(after)
        steps.append(({cell for cell in CELLS if new[cell] > old[cell]}, {cell for cell in CELLS if new[cell] < old[cell]}))
    return steps


@pytest.fixture
def sequence():
    inputs, expected = function_codes()
    return inputs, expected


def test_reset_code_overrides_the_first_inputs(sequence):
    inputs, expected = sequence
    assert expected[:RESET_PERIODS] == [RESET_CODE] * RESET_PERIODS
    assert all(code != RESET_CODE for code in inputs[:RESET_PERIODS])
    assert expected[RESET_PERIODS:] == inputs[RESET_PERIODS:]


def test_every_code_of_one_weight_and_every_thermometer_level(sequence):
    _, expected = sequence
    wanted = {0, 255, 127, 128, 1, 2, 4, 8, 15} | set(range(16, 256, 16))
    assert wanted <= set(expected[RESET_PERIODS:])


def test_each_thermometer_line_turns_on_alone(sequence):
    _, expected = sequence
    alone = {next(iter(on)) for on, off in changes(expected[RESET_PERIODS:]) if len(on) == 1 and not off}
    assert {f"t{k}" for k in range(1, 16)} <= alone


def test_every_line_turns_on_and_off(sequence):
    _, expected = sequence
    steps = changes(expected[RESET_PERIODS:])
    assert set(CELLS) == set().union(*(on for on, _ in steps))
    assert set(CELLS) == set().union(*(off for _, off in steps))


@pytest.mark.parametrize("before, after", [(0, 255), (255, 0), (127, 128), (128, 127)])
def test_full_scale_steps_and_carry_both_ways(sequence, before, after):
    _, expected = sequence
    assert (before, after) in zip(expected[RESET_PERIODS:], expected[RESET_PERIODS + 1:])


# the run ends within one period after the last sample, so the deck holds no code that is not checked
def test_function_deck_ends_after_the_last_sample(sequence):
    _, expected = sequence
    entries = tomllib.loads((ROOT / "signoff/dac.toml").read_text())["bench"]
    post = next(entry["post"] for entry in entries if entry["name"] == "function")
    first = float(re.search(r"--first (\S+)", post).group(1))
    stop = re.search(r"(?m)^tran \S+ (\S+)n ", (ROOT / "bench/function.sp").read_text())
    last = first + (len(expected) - 1) * PERIOD_NS * 1e-9
    assert last < float(stop.group(1)) * 1e-9 <= last + PERIOD_NS * 1e-9
