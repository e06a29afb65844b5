import numpy as np
import pytest

from measure.energy import charge, energy_per_bit, lane_energy_per_bit, supply_energy

NS = 1e-9


def near(value):
    # pytest.approx alone allows 1e-12 absolute, which is a whole picojoule here
    return pytest.approx(value, rel=1e-9, abs=0)


def test_constant_current():
    time = np.linspace(0.0, 5 * NS, 11)
    current = np.full(time.size, -2e-3)
    assert charge(time, current, 1.2 * NS, 3.2 * NS) == near(-4e-12)
    assert supply_energy(time, current, 0.7, 1.2 * NS, 3.2 * NS) == near(2.8e-12)
    assert supply_energy(time, -current, 0.7, 1.2 * NS, 3.2 * NS) == near(-2.8e-12)


def test_ramp_current_with_window_off_grid():
    # i = a t integrates to a (t2^2 - t1^2) / 2
    slope = 1e6
    time = np.arange(11) * NS
    current = slope * time
    expected = slope * ((4.25 * NS) ** 2 - (1.5 * NS) ** 2) / 2
    assert charge(time, current, 1.5 * NS, 4.25 * NS) == near(expected)
    assert charge(time, current, 0.0, 10 * NS) == near(slope * (10 * NS) ** 2 / 2)


def test_triangle_pulse_split_by_the_window():
    # 5 mA peak at 6 ns, 2 ns wide at the base
    time = np.arange(11) * NS
    current = np.zeros(time.size)
    current[6] = 5e-3
    assert charge(time, current, 0.0, 4 * NS) == 0.0
    assert charge(time, current, 5.5 * NS, 6.5 * NS) == near(3.75e-12)
    assert charge(time, current, 6.5 * NS, 10 * NS) == near(0.625e-12)
    assert charge(time, current, 0.0, 10 * NS) == near(5e-12)


@pytest.mark.parametrize("start, stop, match", [
    (3 * NS, 3 * NS, "not after"),
    (3 * NS, 2 * NS, "not after"),
    (-1 * NS, 2 * NS, "outside"),
    (1 * NS, 5.5 * NS, "outside"),
])
def test_bad_window(start, stop, match):
    time = np.linspace(0.0, 5 * NS, 11)
    with pytest.raises(ValueError, match=match):
        charge(time, np.ones(time.size), start, stop)


def test_energy_per_bit():
    assert energy_per_bit(10e-12, 32e-12, 16, 20) == near(0.6e-12)
    assert energy_per_bit(0.0, 32e-12, 16, 1) == near(2e-12)
    with pytest.raises(ValueError):
        energy_per_bit(10e-12, 32e-12, 16, 0)
    with pytest.raises(ValueError):
        energy_per_bit(10e-12, 32e-12, 16, -5)


def test_lane_energy_takes_each_supply_its_own_way():
    joules = {"tx": 10e-12, "rx": 6e-12, "ctx": 16e-12, "crx": 48e-12}
    assert lane_energy_per_bit(joules, 20, 16) == near((16e-12 + 4e-12) / 20)
    # the clock supplies shared, not the bit's own
    swapped = {"tx": 16e-12, "rx": 48e-12, "ctx": 10e-12, "crx": 6e-12}
    assert lane_energy_per_bit(swapped, 20, 16) != near(lane_energy_per_bit(joules, 20, 16))
    with pytest.raises(ValueError):
        lane_energy_per_bit({"tx": 1e-12, "rx": 1e-12, "ctx": 1e-12}, 20, 16)
