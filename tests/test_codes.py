import pytest

from measure import codes

HEADER = "# bit steer vref_even vref_odd deskew_even deskew_odd strobe_sel flags\n"


def table(rows):
    return HEADER + "".join(" ".join(map(str, row)) + "\n" for row in rows)


def rows(count=16):
    return [[bit, 1, 60 + bit, 70 - bit, 20 + bit, 30 + bit, bit % 2, 0] for bit in range(count)]


def test_reads_every_bit(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(table(rows()))
    result = codes.read_codes(path)
    assert result[0] == {"bit": 0, "steer": 1, "vref_even": 60, "vref_odd": 70, "deskew_even": 20,
                         "deskew_odd": 30, "strobe_sel": 0, "flags": 0}
    assert result[15]["vref_odd"] == 55 and result[15]["strobe_sel"] == 1


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[3]],
    lambda lines: [lines[0][:-1]] + lines[1:],
    lambda lines: [[0, 3] + lines[0][2:]] + lines[1:],
    lambda lines: [[0, 1, 128] + lines[0][3:]] + lines[1:],
    lambda lines: [[0, 1, 60, 70, 64] + lines[0][5:]] + lines[1:],
    lambda lines: [[0, 1, -1] + lines[0][3:]] + lines[1:],
])
def test_garbled_tables_fail(tmp_path, change):
    path = tmp_path / "codes.txt"
    path.write_text(table(change(rows())))
    with pytest.raises(ValueError):
        codes.read_codes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        codes.read_codes(tmp_path / "none.txt")


def test_enables_of_each_position():
    assert codes.enables(0) == [1, 1, 1, 1, 0, 0]
    assert codes.enables(1) == [0, 1, 1, 1, 1, 0]
    assert codes.enables(2) == [0, 0, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        codes.enables(3)
