import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
from measure.margins import Margins  # noqa: E402

HEADER = "* ss_hot\n.include /models/7nm_SS.pm\n.option seed=1\n.temp 105\n.param vdd=0.665\n"


def test_other_temperature_swaps_the_ends():
    assert lane.other_temperature(0.0) == 105.0
    assert lane.other_temperature(105.0) == 0.0


def test_other_temperature_inside_the_range_is_none():
    assert lane.other_temperature(25.0) is None
    assert lane.other_temperature(104.0) is None


def test_header_moves_only_the_temperature():
    moved = lane.header_at(HEADER, 105.0, 0.0)
    assert moved == HEADER.replace(".temp 105\n", ".temp 0\n")
    assert lane.header_at(moved, 0.0, 105.0) == HEADER


def test_header_without_or_with_two_temperatures_fails():
    with pytest.raises(ValueError):
        lane.header_at(HEADER.replace(".temp 105\n", ""), 105.0, 0.0)
    with pytest.raises(ValueError):
        lane.header_at(HEADER + ".temp 105\n", 105.0, 0.0)


def test_header_at_another_temperature_fails():
    with pytest.raises(ValueError):
        lane.header_at(HEADER, 0.0, 105.0)
    with pytest.raises(ValueError):
        lane.header_at(HEADER.replace(".temp 105", ".temp hot"), 105.0, 0.0)


def test_margin_figures_name_and_scale_each_side():
    even = Margins(0.1, 0.25 * lane.UI, 0.5 * lane.UI)
    odd = Margins(-0.02, 0.125 * lane.UI, 0.375 * lane.UI)
    assert lane.margin_figures(even, odd, "held_") == pytest.approx({
        "held_even_margin_mv": 100.0, "held_even_early_ui": 0.25, "held_even_late_ui": 0.5,
        "held_odd_margin_mv": -20.0, "held_odd_early_ui": 0.125, "held_odd_late_ui": 0.375})
    assert set(lane.margin_figures(even, odd)) == {"even_margin_mv", "even_early_ui", "even_late_ui",
                                                  "odd_margin_mv", "odd_early_ui", "odd_late_ui"}


def test_code_figures_keep_each_code_apart():
    settings = {"steer": 1, "vref_even": 61, "vref_odd": 62, "deskew_even": 33, "deskew_odd": 31,
                "strobe_sel": 1, "flags": 0}
    assert lane.code_figures(settings, "held_") == {
        "held_steer_position": 1, "held_vref_even_code": 61, "held_vref_odd_code": 62,
        "held_deskew_even_code": 33, "held_deskew_odd_code": 31, "held_strobe_sel": 1,
        "held_training_flags": 0}
    with pytest.raises(KeyError):
        lane.code_figures({key: value for key, value in settings.items() if key != "flags"})
