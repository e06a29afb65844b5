import numpy as np
import pytest

from measure.prbs import align, compare, prbs7, sample_bits


def test_prbs7_first_bits():
    # all-ones seed, then b[k+7] = b[k] ^ b[k+1] worked by hand
    expected = "1111111" "000000" "1" "00000" "11" "0"
    assert "".join(map(str, prbs7(22))) == expected


def test_prbs7_seed_leaves_msb_first():
    assert prbs7(7, seed=0x01) == [0, 0, 0, 0, 0, 0, 1]
    assert prbs7(7, seed=0x40) == [1, 0, 0, 0, 0, 0, 0]


def test_prbs7_recurrence_and_period():
    bits = prbs7(400, seed=0x35)
    assert all(bits[k + 7] == bits[k] ^ bits[k + 1] for k in range(len(bits) - 7))
    assert bits[127:254] == bits[:127]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_prbs7_run_lengths():
    bits = prbs7(127)
    start = bits.index(0)
    cyclic = bits[start:] + bits[:start]
    runs = {0: {}, 1: {}}
    length = 1
    for previous, bit in zip(cyclic, cyclic[1:] + cyclic[:1]):
        if bit == previous:
            length += 1
        else:
            runs[previous][length] = runs[previous].get(length, 0) + 1
            length = 1
    assert runs[1] == {1: 16, 2: 8, 3: 4, 4: 2, 5: 1, 7: 1}
    assert runs[0] == {1: 16, 2: 8, 3: 4, 4: 2, 5: 1, 6: 1}


@pytest.mark.parametrize("seed", [0, 0x80])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_sample_bits():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert sample_bits(time, values, [0.25, 0.75, 1.5, 2.5, 2.6, 3.5], 0.5) == [0, 1, 1, 0, 0, 0]
    assert sample_bits(time, values, [0.5, 2.4], 0.5) == [0, 1]
    with pytest.raises(ValueError, match="outside"):
        sample_bits(time, values, [1.0, 4.5], 0.5)


def rotated(period, offset, count):
    return [period[(offset + i) % len(period)] for i in range(count)]


@pytest.mark.parametrize("offset", [0, 37, 126])
def test_align_known_rotation_with_two_errors(offset):
    period = prbs7(127)
    received = rotated(period, offset, 200)
    received[10] ^= 1
    received[150] ^= 1
    assert align(received, period) == (offset, 2, 200)


def test_align_tie_goes_to_lowest_offset():
    assert align([0, 1], [0, 1, 0, 1]) == (0, 0, 2)
    assert align([1, 0], [0, 1, 0, 1]) == (1, 0, 2)
    assert align([1, 1, 1], [0, 0, 1, 1]) == (1, 1, 3)


@pytest.mark.parametrize("received, period", [([], [0, 1]), ([0, 1], []), ([0, 2], [0, 1])])
def test_align_bad_input(received, period):
    with pytest.raises(ValueError):
        align(received, period)


def test_compare():
    assert compare([1, 0, 1, 1], [1, 1, 1, 0]) == 2
    assert compare(np.array([0, 1]), [0, 1]) == 0
    with pytest.raises(ValueError, match="lengths differ"):
        compare([1, 0, 1], [1, 0])
    with pytest.raises(ValueError):
        compare([], [])
