import numpy as np
import pytest

from measure import eye, prbs, wave

UI = 78.125e-12


def nrz(bits, t_first, edge, high=0.6, low=0.2, step=1e-12, tail=4):
    """Linear edges centred on the bit boundaries."""
    time = np.arange(0, t_first + (len(bits) + tail) * UI, step)
    levels = np.where(np.asarray(bits) == 1, high, low)
    values = np.full(time.size, levels[0])
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        boundary = t_first + index * UI
        ramp = np.clip((time - boundary + edge / 2) / edge, 0, 1)
        values = np.where(time >= boundary - edge / 2, levels[index - 1] + (levels[index] - levels[index - 1]) * ramp, values)
    return time, values


def test_bit_start_finds_known_start():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 123e-12, UI)
    assert eye.bit_start(time, values, UI, bits, 50e-12, 200e-12) == pytest.approx(123e-12, abs=1.5e-12)


def test_bit_start_near_either_end_of_search():
    bits = prbs.prbs7(60)
    for t_first, t_lo, t_hi in ((60e-12, 55e-12, 130e-12), (125e-12, 55e-12, 130e-12)):
        time, values = nrz(bits, t_first, UI)
        assert eye.bit_start(time, values, UI, bits, t_lo, t_hi) == pytest.approx(t_first, abs=1.5e-12)


def test_bit_start_flat_tops_give_the_middle():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 123e-12, 20e-12)
    assert eye.bit_start(time, values, UI, bits, 90e-12, 160e-12) == pytest.approx(123e-12, abs=3e-12)


def test_bit_start_inverted_bits_miss():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 123e-12, UI)
    inverted = [1 - bit for bit in bits]
    assert abs(eye.bit_start(time, values, UI, inverted, 50e-12, 200e-12) - 123e-12) > 20e-12


def test_bit_start_rejects_short_waveform_and_single_value():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 123e-12, UI, tail=0)
    with pytest.raises(ValueError):
        eye.bit_start(time, values, UI, bits, 50e-12, 400e-12)
    with pytest.raises(ValueError):
        eye.bit_start(time, values, UI, [1] * 10, 50e-12, 100e-12)


def test_levels_high_and_low():
    bits = prbs.prbs7(40)
    time, values = nrz(bits, 100e-12, 20e-12)
    high, low = eye.levels(time, values, UI, 100e-12, bits, UI / 2)
    assert high == pytest.approx(0.6, abs=1e-9)
    assert low == pytest.approx(0.2, abs=1e-9)
    time, values = nrz(bits, 100e-12, 20e-12, high=0.2, low=0.6)
    high, low = eye.levels(time, values, UI, 100e-12, bits, UI / 2)
    assert (high, low) == (pytest.approx(0.2, abs=1e-9), pytest.approx(0.6, abs=1e-9))


def test_baseline_drift_of_a_ramp():
    bits = prbs.prbs7(127)
    time, values = nrz(bits, 100e-12, 20e-12)
    slope = 0.010 / (127 * UI)
    drifting = values + slope * (time - 100e-12)
    # the window centres lie (127 - 32) UI apart
    expected = slope * (127 - 32) * UI
    assert eye.baseline_drift(time, drifting, UI, 100e-12, bits, UI / 2) == pytest.approx(expected, rel=0.02)
    falling = values - slope * (time - 100e-12)
    assert eye.baseline_drift(time, falling, UI, 100e-12, bits, UI / 2) == pytest.approx(expected, rel=0.02)
    assert eye.baseline_drift(time, values, UI, 100e-12, bits, UI / 2) == pytest.approx(0, abs=1e-9)


def test_baseline_drift_needs_two_windows():
    bits = prbs.prbs7(40)
    time, values = nrz(bits, 100e-12, 20e-12)
    with pytest.raises(ValueError):
        eye.baseline_drift(time, values, UI, 100e-12, bits, UI / 2)


def test_locate_known_shift_with_errors():
    sent = [1, 0] * 32 + prbs.prbs7(127) + prbs.prbs7(20)
    for shift in (5, -3):
        received = list(sent[max(0, -shift):]) if shift < 0 else [0] * shift + list(sent)
        received[64 + shift + 10] ^= 1
        received[64 + shift + 100] ^= 1
        assert prbs.locate(received, sent, 64, 127) == (shift, 2, 127)


def test_locate_rejects_bad_windows():
    sent = prbs.prbs7(100)
    with pytest.raises(ValueError):
        prbs.locate(sent, sent, 50, 127)
    with pytest.raises(ValueError):
        prbs.locate(sent[:20], sent, 0, 50)
    with pytest.raises(ValueError):
        prbs.locate([0, 2, 1], sent, 0, 2)


def test_rising_edges_of_a_ramp_square_wave():
    index = np.arange(1000)
    time = index * 1e-12
    values = np.where((index % 200) < 100, 0.0, 0.7)
    edges = wave.rising_edges(time, values, 0.35)
    assert edges == pytest.approx([99.5e-12, 299.5e-12, 499.5e-12, 699.5e-12, 899.5e-12], abs=1e-15)
    assert wave.rising_edges(time, 0.7 - values, 0.35) == pytest.approx([199.5e-12 + 200e-12 * k for k in range(4)], abs=1e-15)
    with pytest.raises(ValueError):
        wave.rising_edges(time, values[:-1], 0.35)


def test_interleave_order():
    even = [[1, 0], [0, 0], [1, 1], [0, 1]]
    odd = [[0, 1], [1, 1], [0, 0], [1, 0]]
    assert prbs.interleave(even, odd) == [1, 0, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0]
    assert prbs.interleave(odd, even)[:2] == [0, 1]
    with pytest.raises(ValueError):
        prbs.interleave(even, odd[:3])
    with pytest.raises(ValueError):
        prbs.interleave([[1, 0]], [[1]])
