from pathlib import Path

import numpy as np
import pytest

from measure import parameters

CASES = Path(__file__).parent / "cases"


def complete():
    values = {name: 0.5 for name in parameters.NAMES} | parameters.spread()
    values["dac_v64"] = 0.349252
    return values


def test_names_are_the_parameter_file_set():
    names = parameters.NAMES
    assert len(names) == len(set(names))
    assert len(names) == 2 + 6 + 4 + 130 + 3 + 4 + 128 + 2 + 64 + 64 + 5 + 2 + 30 + 30 + 1
    for name in ("amp_in_v64", "amp_out_v0", "dac_v127", "deskew_ps63", "deskew_odd_ps0", "bit15_skew_odd_ps",
                 "bit1_offset_even_mv", "spread_seed", "plate_k_neighbour", "rx_strobe_ps"):
        assert name in names
    assert "bit0_skew_even_ps" not in names and "dac_v128" not in names


def test_spread_is_seeded():
    spread = parameters.spread()
    generator = np.random.default_rng(parameters.SPREAD_SEED)
    skews = generator.uniform(-25, 25, size=(15, 2))
    offsets = generator.normal(0, 14, size=(15, 2))
    assert spread["spread_seed"] == parameters.SPREAD_SEED
    assert spread["bit1_skew_even_ps"] == skews[0, 0] and spread["bit1_skew_odd_ps"] == skews[0, 1]
    assert spread["bit15_offset_odd_mv"] == offsets[14, 1]
    assert spread == parameters.spread()
    assert parameters.spread(1) != spread


def test_spread_ranges():
    spread = parameters.spread()
    skews = [value for name, value in spread.items() if "_skew_" in name]
    offsets = [value for name, value in spread.items() if "_offset_" in name]
    assert len(skews) == 30 and len(offsets) == 30
    assert all(-25 <= value <= 25 for value in skews)
    assert 5 < np.std(offsets) < 30


def test_write_and_read_back(tmp_path):
    path = tmp_path / "params.txt"
    parameters.write(path, complete(), ["gap 1.5 um, offset 8.75 um"])
    text = path.read_text()
    assert text.startswith("# gap 1.5 um")
    assert "\ndac_v64 0.349252\n" in text
    assert parameters.read(path) == pytest.approx(complete())


@pytest.mark.parametrize("change, match", [
    (lambda values: values.pop("tx_b0_ps"), "no tx_b0_ps"),
    (lambda values: values.update(tx_b1_ps=1.0), "unknown tx_b1_ps"),
    (lambda values: values.update(amp_trip_v=float("nan")), "amp_trip_v not finite"),
])
def test_write_refuses_an_incomplete_set(tmp_path, change, match):
    values = complete()
    change(values)
    with pytest.raises(ValueError, match=match):
        parameters.write(tmp_path / "params.txt", values)


@pytest.mark.parametrize("edit, match", [
    (lambda text: text.replace("dac_v64 0.349252", "dac_v64 0.349,252"), "not a number"),
    (lambda text: text.replace("dac_v64 0.349252", "dac_v64 = 0.349252"), "not `name value`"),
    (lambda text: text + "dac_v64 0.3\n", "given twice"),
    (lambda text: text.replace("dac_v64 0.349252\n", ""), "no dac_v64"),
    (lambda text: text.replace("dac_v64 0.349252", "dac_v64 nan"), "not finite"),
])
def test_read_garbled(tmp_path, edit, match):
    path = tmp_path / "params.txt"
    parameters.write(path, complete())
    path.write_text(edit(path.read_text()))
    with pytest.raises(ValueError, match=match):
        parameters.read(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        parameters.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["char_deskew_table.txt", "char_deskew_table_names.txt"])
def test_deskew_table(name):
    delays = parameters.read_deskew_table(CASES / name)
    assert delays.shape == (64,)
    assert delays[0] == pytest.approx(69.9874) and delays[63] == pytest.approx(187.5374)


@pytest.mark.parametrize("edit, match", [
    (lambda rows: rows[:-1], "63 rows"),
    (lambda rows: rows[:5] + [rows[6], rows[5]] + rows[7:], "codes are not"),
    (lambda rows: rows[:5] + [" 5 7.1x"] + rows[6:], "not a number"),
    (lambda rows: rows[:5] + [" 5 7.1 8.0"] + rows[6:], "rows of code and delay"),
    (lambda rows: rows[:5] + [" 5 nan"] + rows[6:], "not finite"),
])
def test_deskew_table_garbled(tmp_path, edit, match):
    rows = (CASES / "char_deskew_table.txt").read_text().splitlines()
    path = tmp_path / "table.txt"
    path.write_text("\n".join(edit(rows)) + "\n")
    with pytest.raises(ValueError, match=match):
        parameters.read_deskew_table(path)


def test_deskew_table_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        parameters.read_deskew_table(tmp_path / "absent.txt")
