import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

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
