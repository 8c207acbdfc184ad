import numpy as np
import pytest

from conftest import CASES, write_wrdata
from wrdata import DataError, read_differential, read_transient


def test_ngspice_layout():
    time, value = read_transient(CASES / "tran_format.txt")
    assert list(time) == [0.0, 2e-13, 4e-13]
    assert value == pytest.approx([0.2, 0.19992, 0.19984], abs=1e-12)


def test_errors_name_the_line():
    with pytest.raises(DataError, match=r"bad_non_numeric.txt:3: non-numeric"):
        read_differential(CASES / "bad_non_numeric.txt")
    with pytest.raises(DataError, match=r"bad_short_row.txt:3: 2 values, header has 3 columns"):
        read_differential(CASES / "bad_short_row.txt")


@pytest.mark.parametrize("names, message", [
    (["time", "v(outp)", "v(outp)"], "repeated column"),
    (["v(outp)", "time", "v(outn)"], "first column must be the scale"),
    (["time", "V(OUTP)", "v(outn)"], r"no column named v\(outp\)"),
])
def test_header_refused(tmp_path, names, message):
    path = write_wrdata(tmp_path / "data.txt", names, [0.0, 1e-9], [3.3, 3.2], [3.1, 3.2])
    with pytest.raises(DataError, match=message):
        read_differential(path)


def test_time_must_not_decrease(tmp_path):
    path = write_wrdata(tmp_path / "data.txt", ["time", "v(outp)", "v(outn)"], [0.0, 2e-9, 1e-9], *np.ones((2, 3)))
    with pytest.raises(DataError, match="time column decreases"):
        read_transient(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_value_refused(tmp_path, bad):
    outp = np.full(300, 3.2)
    outp[150] = bad
    path = write_wrdata(tmp_path / "data.txt", ["time", "v(outp)", "v(outn)"], np.arange(300) * 1e-11, outp, np.full(300, 3.1))
    with pytest.raises(DataError, match=r"data.txt:152: nan or inf value"):
        read_transient(path)
