import numpy as np
import pytest

from conftest import run_script, write_wrdata
from linearity import inl_dnl, order_by_code
from wrdata import DataError

CODES = np.arange(256)
LSB_VOLTS = 50 * 4.0e-3 / 255


def sweep_file(path, levels, codes=CODES, name="v(code)"):
    # outp sinks the level, outn the rest, so the differential output falls with the code
    outp = 3.3 - LSB_VOLTS * np.asarray(levels)
    outn = 3.3 - LSB_VOLTS * (255 - np.asarray(levels))
    return write_wrdata(path, [name, "v(outp)", "v(outn)"], codes, outp, outn)


def figures(levels):
    inl, dnl = inl_dnl(levels)
    return np.max(np.abs(inl)), np.max(np.abs(dnl))


def stepped(changes):
    steps = np.ones(255)
    for code, change in changes.items():
        steps[code - 1] += change
    return np.concatenate(([0.0], np.cumsum(steps)))


# known answers
def test_bowed_transfer():
    bow = 0.3 * 4 * CODES * (255 - CODES) / 255**2
    inl, dnl = figures(CODES + bow)
    assert inl == pytest.approx(0.3 * 4 * 127 * 128 / 255**2, abs=1e-9)
    assert dnl == pytest.approx(0.3 * 4 * 254 / 255**2, abs=1e-9)


def test_gain_and_offset_do_not_matter():
    bow = 0.3 * 4 * CODES * (255 - CODES) / 255**2
    assert figures(7.0 + 1.7 * (CODES + bow)) == pytest.approx(figures(CODES + bow), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_single_code_steps(sign):
    levels = stepped({100: 0.3 * sign, 150: -0.2 * sign, 200: -0.1 * sign})
    inl, dnl = inl_dnl(levels)
    assert inl[100] == pytest.approx(0.3 * sign) and inl[150] == pytest.approx(0.1 * sign)
    assert dnl[99] == pytest.approx(0.3 * sign) and dnl[149] == pytest.approx(-0.2 * sign)
    assert figures(levels) == pytest.approx((0.3, 0.3), abs=1e-9)


def test_sign_flipped_output():
    levels = stepped({64: 0.25, 128: -0.4, 192: 0.15})
    assert figures(-levels) == pytest.approx(figures(levels), abs=1e-12)
    assert figures(-levels) == pytest.approx((0.25, 0.4), abs=1e-9)


def test_command_on_shuffled_rows(tmp_path):
    order = np.random.default_rng(5).permutation(256)
    levels = stepped({100: 0.3, 150: -0.2, 200: -0.1})
    path = sweep_file(tmp_path / "sweep.txt", levels[order], CODES[order] + 4e-7)
    result = run_script("tools/linearity.py", path)
    assert result.returncode == 0
    assert result.stdout == "inl_lsb = 0.3000\ndnl_lsb = 0.3000\n"


# code checks
def test_code_off_grid():
    with pytest.raises(DataError, match="not an integer"):
        order_by_code(np.where(CODES == 17, 17 + 2e-6, CODES), CODES)


@pytest.mark.parametrize("codes, message", [
    (np.where(CODES == 17, 18, CODES), "code 18 appears 2 times"),
    (CODES[1:], "1 codes missing, first 0"),
    (np.where(CODES == 255, 256, CODES), "outside 0 to 255"),
    (np.where(CODES == 0, -1, CODES), "outside 0 to 255"),
])
def test_codes_not_each_once(codes, message):
    with pytest.raises(DataError, match=message):
        order_by_code(codes, np.zeros(codes.size))


def test_flat_output():
    with pytest.raises(DataError, match="equals output at code 0"):
        inl_dnl(np.ones(256))


# command line refusals
def test_command_refuses_repeated_code(tmp_path):
    path = sweep_file(tmp_path / "sweep.txt", CODES, np.where(CODES == 3, 4, CODES), name="code")
    result = run_script("tools/linearity.py", path)
    assert result.returncode != 0 and result.stdout == ""
    assert "code 4 appears 2 times" in result.stderr


def test_missing_file(tmp_path):
    result = run_script("tools/linearity.py", tmp_path / "absent.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_bad_file(bad_file):
    result = run_script("tools/linearity.py", bad_file)
    assert result.returncode != 0 and result.stdout == ""
    assert bad_file.name in result.stderr


@pytest.mark.parametrize("first, second", [((60, -0.4), (190, 0.25)), ((60, 0.25), (190, -0.4))])
def test_command_picks_largest_magnitude(tmp_path, first, second):
    # inl of -0.4 and +0.25 in either order, and a dnl of -0.35 beside +0.2
    levels = stepped({first[0]: first[1], first[0] + 1: -first[1], second[0]: second[1], second[0] + 1: -second[1],
                      30: -0.35, 31: 0.35, 220: 0.2, 221: -0.2})
    result = run_script("tools/linearity.py", sweep_file(tmp_path / "sweep.txt", levels))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "inl_lsb = 0.4000\ndnl_lsb = 0.4000\n"


def test_command_refuses_nan_level(tmp_path):
    levels = CODES.astype(float)
    levels[77] = np.nan
    result = run_script("tools/linearity.py", sweep_file(tmp_path / "sweep.txt", levels))
    assert result.returncode != 0 and result.stdout == ""
    assert "nan or inf" in result.stderr
