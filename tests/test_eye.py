import numpy as np
import pytest

from measure.eye import eye_height_error_pct, fold

UI = 78.125e-12
STEP = UI / 64
PATTERN = [0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]


def nrz(bits, low, high, rise, start):
    # linear edges that begin at each bit boundary
    time, values = [start], [high if bits[0] else low]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            time += [start + k * UI, start + k * UI + rise]
            values += [high if bits[k - 1] else low, high if bits[k] else low]
    time.append(start + (len(bits) + 1) * UI)
    values.append(values[-1])
    return np.array(time), np.array(values)


def shaped(shapes):
    # shapes[k](p) is bit k's level at phase p, held to 63.5 steps, then a step to the next bit
    time, values = [], []
    for k, shape in enumerate(shapes):
        time += [k * UI, k * UI + 63.5 * STEP]
        values += [shape(0.0), shape(63.5)]
    time.append(len(shapes) * UI)
    values.append(values[-1])
    return np.array(time), np.array(values)


def test_nrz_eye_by_hand():
    # levels 0.2 and 0.6 V, 20 ps edges: an edge bit is open past 10 ps (phase 9 of 64),
    # fully open from 20 ps (phase 17, 20.75 ps)
    time, values = nrz(PATTERN, 0.2, 0.6, 20e-12, 1e-9)
    eye = fold(time, values, UI, 1e-9, PATTERN)
    assert eye.height == pytest.approx(0.4, abs=1e-12)
    assert eye.width == 55 / 64
    assert eye.phase == pytest.approx(17 * STEP, rel=1e-9, abs=0)

    eye = fold(time, values, UI, 1e-9, PATTERN, phases=16)
    assert eye.width == 13 / 16
    assert eye.phase == pytest.approx(5 * UI / 16, rel=1e-9, abs=0)


def test_slow_edge_eye_by_hand():
    # 70 ps edges: at 8 phases the best is phase 7 (68.36 ps), 0.4 * (2 * 68.36 / 70 - 1),
    # and phases 4 to 7 are past the 35 ps crossing
    time, values = nrz(PATTERN, 0.2, 0.6, 70e-12, 0.0)
    eye = fold(time, values, UI, 0.0, PATTERN, phases=8)
    assert eye.height == pytest.approx(0.38125)
    assert eye.width == 0.5
    assert eye.phase == pytest.approx(7 * UI / 8, rel=1e-9, abs=0)


@pytest.mark.parametrize("weak_first", [True, False])
def test_worst_bits_in_either_order(weak_first):
    # one 1 at 0.45 V and one 0 at 0.3 V leave 0.15 V wherever they sit
    bits = [1, 0, 1, 0, 1, 0]
    levels = [0.6, 0.2, 0.6, 0.2, 0.6, 0.2]
    if weak_first:
        levels[0], levels[5] = 0.45, 0.3
    else:
        levels[4], levels[1] = 0.45, 0.3
    time, values = shaped([lambda p, level=level: level for level in levels])
    eye = fold(time, values, UI, 0.0, bits)
    assert eye.height == pytest.approx(0.15)
    assert eye.width == 1.0


@pytest.mark.parametrize("rising", [True, False])
def test_best_phase_in_either_order(rising):
    # ones move 5 mV a phase step across the bit, zeros sit at 0.2 V
    one = (lambda p: 0.3 + 0.005 * p) if rising else (lambda p: 0.615 - 0.005 * p)
    time, values = shaped([one if bit else (lambda p: 0.2) for bit in PATTERN])
    eye = fold(time, values, UI, 0.0, PATTERN)
    assert eye.height == pytest.approx(0.415)
    assert eye.phase == pytest.approx(63 * STEP if rising else 0.0, rel=1e-9, abs=1e-18)
    assert eye.width == 1.0


def test_open_run_wraps_around_the_ui():
    # ones dip to 0.1 V over phases 21 to 27, so the open run is 30..63 then 0..20
    time, values = [], []
    for k, bit in enumerate(PATTERN):
        if bit:
            marks = [0.0, 20.5, 20.7, 27.3, 27.5, 63.5]
            levels = [0.6, 0.6, 0.1, 0.1, 0.6, 0.6]
        else:
            marks, levels = [0.0, 63.5], [0.2, 0.2]
        time += [k * UI + m * STEP for m in marks]
        values += levels
    time.append(len(PATTERN) * UI)
    values.append(values[-1])
    eye = fold(np.array(time), np.array(values), UI, 0.0, PATTERN)
    assert eye.width == 57 / 64
    assert eye.height == pytest.approx(0.4)
    assert eye.phase == 0.0


def test_fold_bad_input():
    time, values = nrz(PATTERN, 0.2, 0.6, 20e-12, 0.0)
    with pytest.raises(ValueError, match="one value"):
        fold(time, values, UI, 0.0, [0] * 10)
    with pytest.raises(ValueError, match="one value"):
        fold(time, values, UI, 0.0, [1])
    with pytest.raises(ValueError, match="cover"):
        fold(time, values, UI, 0.0, PATTERN + [0, 1])
    with pytest.raises(ValueError, match="cover"):
        fold(time, values, UI, -1e-12, PATTERN)
    with pytest.raises(ValueError, match="ui"):
        fold(time, values, 0.0, 0.0, PATTERN)
    with pytest.raises(ValueError, match="ui"):
        fold(time, values, -UI, 0.0, PATTERN)


def test_eye_height_error_pct():
    assert eye_height_error_pct(96.0, 120.0) == pytest.approx(20.0)
    assert eye_height_error_pct(144.0, 120.0) == pytest.approx(20.0)
    assert eye_height_error_pct(120.0, 96.0) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        eye_height_error_pct(96.0, 0.0)
    with pytest.raises(ValueError):
        eye_height_error_pct(96.0, -120.0)
