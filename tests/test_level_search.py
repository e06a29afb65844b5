import numpy as np
import pytest

from measure import level_search

# 4.4 mV steps from 0.07 V, as the 0.1 to 0.9 span gives at 0.7 V
DAC = 0.07 + 0.0044 * np.arange(128)


def slicer(level, offset):
    """decide(code) of a slicer whose input is the level and whose reference is the dac code."""
    return lambda code: int(level - offset > DAC[code])


def test_search_finds_code_below_level():
    # 0.3 V lies between code 52 (0.2988) and 53 (0.3032)
    assert level_search.search(slicer(0.3, 0.0)) == level_search.Level(52, False)


def test_search_moves_with_offset():
    # 8 mV of offset moves the flip by about two codes, against its sign
    assert level_search.search(slicer(0.3, 0.008)).code == 50
    assert level_search.search(slicer(0.3, -0.008)).code == 54


def test_search_tries_seven_codes_of_the_binary_rule():
    tried = []

    def decide(code):
        tried.append(code)
        return int(code <= 52)

    level_search.search(decide)
    assert tried == [64, 32, 48, 56, 52, 54, 53]


def test_known_dac_and_offset_give_known_threshold():
    # levels 0.2 and 0.4 V, offset 5 mV: flips at 28 (0.1932 V) and 73 (0.3912 V)
    training = level_search.train(slicer(0.2, 0.005), slicer(0.4, 0.005))
    assert (training.low.code, training.high.code) == (28, 73)
    # (28.5 + 73.5) / 2 = 51
    assert training.threshold == 51
    assert not training.clipped
    # the offset cancels: the trained reference lies within a step of the eye centre less the offset
    assert abs(DAC[training.threshold] + 0.005 - 0.3) <= 0.0044


def test_swapped_decision_sign_is_caught():
    def swapped(level):
        return lambda code: 1 - slicer(level, 0.005)(code)

    assert level_search.search(swapped(0.2)) != level_search.search(slicer(0.2, 0.005))
    assert level_search.search(swapped(0.2)).clipped
    with pytest.raises(ValueError, match="above"):
        level_search.train(swapped(0.2), swapped(0.4))


def test_threshold_rounds_half_up():
    assert level_search.threshold(10, 20) == 16
    assert level_search.threshold(10, 21) == 16
    assert level_search.threshold(0, 0) == 1


def test_threshold_held_to_top_code():
    assert level_search.threshold(126, 127) == 127
    assert level_search.threshold(127, 127) == 127
    assert level_search.train(slicer(0.69, 0.0), slicer(0.7, 0.0)).threshold == 127


def test_threshold_rejects_levels_in_the_wrong_order():
    with pytest.raises(ValueError, match="above"):
        level_search.threshold(74, 28)


def test_low_level_below_span_is_clipped():
    level = level_search.search(slicer(0.05, 0.0))
    assert level == level_search.Level(0, True)


def test_high_level_above_span_is_clipped():
    level = level_search.search(slicer(0.7, 0.0))
    assert level == level_search.Level(127, True)


def test_offset_that_pushes_level_out_of_span_is_clipped():
    # 0.09 V is inside the span, but 25 mV of offset puts its flip below code 0
    assert not level_search.search(slicer(0.09, 0.0)).clipped
    assert level_search.search(slicer(0.09, 0.025)).clipped
    training = level_search.train(slicer(0.09, 0.025), slicer(0.3, 0.025))
    assert training.clipped and training.low.clipped and not training.high.clipped


@pytest.mark.parametrize("value", [2, -1, 0.5, None, "1"])
def test_garbled_decision_fails(value):
    with pytest.raises(ValueError, match="not 0 or 1"):
        level_search.search(lambda code: value)


@pytest.mark.parametrize("low, high", [(1.5, 20), (10, "20"), (True, 20)])
def test_garbled_codes_fail(low, high):
    with pytest.raises(ValueError, match="not an integer"):
        level_search.threshold(low, high)


def test_flip_input_brackets_known_flip():
    inputs = [0.0, 0.032, 0.016, 0.008, 0.004, 0.006, 0.005]
    decisions = [int(value > 0.0052) for value in inputs]
    assert level_search.flip_input(inputs, decisions) == (0.005, 0.006)


def test_flip_input_order_of_tests_does_not_matter():
    inputs = [0.006, 0.0, 0.005, 0.032]
    decisions = [1, 0, 0, 1]
    forward = level_search.flip_input(inputs, decisions)
    backward = level_search.flip_input(inputs[::-1], decisions[::-1])
    assert forward == backward == (0.005, 0.006)


def test_flip_input_sign_swap_fails():
    inputs = [0.0, 0.032, 0.016, 0.008]
    decisions = [int(value < 0.01) for value in inputs]
    with pytest.raises(ValueError, match="not below"):
        level_search.flip_input(inputs, decisions)


def test_flip_input_small_contradiction_within_overlap():
    inputs = [0.0, 0.008, 0.004, 0.00205, 0.002]
    decisions = [0, 1, 1, 0, 1]
    with pytest.raises(ValueError, match="not below"):
        level_search.flip_input(inputs, decisions)
    assert level_search.flip_input(inputs, decisions, overlap=0.0001) == (0.002, 0.00205)
    with pytest.raises(ValueError, match="not below"):
        level_search.flip_input(inputs, decisions, overlap=0.00001)


@pytest.mark.parametrize("decision, side", [(0, "above"), (1, "below")])
def test_flip_input_outside_tested_inputs_is_clipped(decision, side):
    with pytest.raises(level_search.ClippedSearch, match=f"decided {decision}: the flip lies {side}"):
        level_search.flip_input([0.0, 0.01, 0.02], [decision] * 3)


@pytest.mark.parametrize("inputs, decisions", [
    ([], []),
    ([0.0, 0.01], [0]),
    ([0.0, float("nan")], [0, 1]),
    ([0.0, 0.01], [0, 2]),
    ([0.0, 0.01], [False, True]),
])
def test_flip_input_garbled_fails(inputs, decisions):
    with pytest.raises(ValueError):
        level_search.flip_input(inputs, decisions)


def test_flip_code_from_window_search():
    # window 40..55, level between codes 47 and 48
    codes = [48, 44, 46, 47]
    decisions = [0, 1, 1, 1]
    assert level_search.flip_code(codes, decisions) == 47


def test_flip_code_needs_neighbours():
    with pytest.raises(ValueError, match="neighbours"):
        level_search.flip_code([48, 44], [0, 1])


def test_flip_code_at_window_edge_is_clipped():
    with pytest.raises(level_search.ClippedSearch):
        level_search.flip_code([48, 52, 54, 55], [1, 1, 1, 1])


def test_flip_code_rejects_non_integer_codes():
    with pytest.raises(ValueError, match="integers"):
        level_search.flip_code([47.5, 48], [1, 0])
