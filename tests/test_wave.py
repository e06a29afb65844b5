from pathlib import Path

import numpy as np
import pytest

from measure.wave import read_wrdata, value_at

CASES = Path(__file__).parent / "cases"
TIME = [0.0, 1e-12, 2.5e-12, 4e-12]
A = [0.0, 0.1, 0.35, 0.5]
B = [0.7, 0.6, 0.45, 0.2]


@pytest.mark.parametrize("name", ["wrdata_pairs.txt", "wrdata_pairs_names.txt",
                                  "wrdata_single.txt", "wrdata_single_names.txt"])
def test_read_all_layouts(name):
    data = read_wrdata(CASES / name, ["v(a)", "v(b)"])
    assert sorted(data) == ["time", "v(a)", "v(b)"]
    assert np.array_equal(data["time"], TIME)
    assert np.array_equal(data["v(a)"], A)
    assert np.array_equal(data["v(b)"], B)


def test_read_single_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0e+00  1.5e-01 \n 2.0e-12 -2.5e-01 \n")
    data = read_wrdata(path, ["v(x)"])
    assert np.array_equal(data["time"], [0.0, 2e-12])
    assert np.array_equal(data["v(x)"], [0.15, -0.25])


def test_read_header_names_in_other_order():
    with pytest.raises(ValueError, match="header names"):
        read_wrdata(CASES / "wrdata_single_names.txt", ["v(b)", "v(a)"])


@pytest.mark.parametrize("text, match", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time  v(a)  v(b)\n", "no data"),
    (" 0 0.1 0.2\n 1e-12 0.3\n", "2 columns"),
    (" 0 0.1 0.2\n 1e-12 0.3 0.4 0.5\n", "4 columns"),
    (" 0 0.1 0.2\n 1e-12 0.3 abc\n", "'abc' is not a number"),
    (" 0 0.1 0.2\n 1e-12 nan 0.4\n", "non-finite"),
    (" 0 0.1 0.2\n 0 0.3 0.4\n", "does not increase"),
    (" 0 0.1 0.2\n 2e-12 0.3 0.4\n 1e-12 0.3 0.4\n", "does not increase"),
    (" 0 0.1 0.2 0.3 0.4\n", "5 columns do not fit"),
    (" 0 0.1 0 0.2\n 1e-12 0.3 2e-12 0.4\n", "differs from the first"),
])
def test_read_garbled(tmp_path, text, match):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_value_at_interpolates():
    time = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, -2.0]
    assert value_at(time, values, 0.5) == pytest.approx(1.0)
    assert value_at(time, values, 2.5) == pytest.approx(-1.0)
    assert value_at(time, values, 3.0) == pytest.approx(-2.0)
    assert np.allclose(value_at(time, values, [0.0, 1.5]), [0.0, 1.0])


@pytest.mark.parametrize("t", [-0.01, 3.01])
def test_value_at_outside(t):
    with pytest.raises(ValueError, match="outside"):
        value_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], t)
