import numpy as np
import pytest

from measure import response

PS = 1e-12
NS = 1e-9


@pytest.mark.parametrize("height", [0.0994, -0.0994])
def test_step_height_takes_out_drift(height):
    time = np.arange(0, 300 * PS, 1 * PS)
    drift = 0.337 + 2e6 * time
    values = drift + height * (time >= 150 * PS)
    found = response.step_height(time, values, 150 * PS, (100 * PS, 140 * PS), (180 * PS, 250 * PS))
    assert found == pytest.approx(height, abs=1e-6)


def test_step_height_windows_must_surround_edge():
    time = np.arange(0, 300 * PS, 1 * PS)
    with pytest.raises(ValueError, match="windows"):
        response.step_height(time, time, 150 * PS, (100 * PS, 160 * PS), (180 * PS, 250 * PS))
    with pytest.raises(ValueError, match="fewer than 2"):
        response.step_height(time, time, 150 * PS, (100 * PS, 100.5 * PS), (180 * PS, 250 * PS))


def exponential(start, final, tau, t_step=1 * NS, stop=40 * NS, step=10 * PS):
    time = np.arange(0, stop, step)
    values = np.where(time < t_step, start, final + (start - final) * np.exp(-(time - t_step) / tau))
    return time, values


@pytest.mark.parametrize("tau", [2.1 * NS, 4.2 * NS])
@pytest.mark.parametrize("start, final", [(0.21, 0.49), (0.49, 0.21)])
def test_settling_time_of_exponential(tau, start, final):
    time, values = exponential(start, final, tau)
    tolerance = 0.0022
    expected = tau * np.log(abs(start - final) / tolerance)
    assert response.settling_time(time, values, 1 * NS, final, tolerance) == pytest.approx(expected, rel=2e-3)


def test_settling_time_already_inside():
    time = np.arange(0, 10 * NS, 10 * PS)
    assert response.settling_time(time, np.full(time.size, 0.3), 1 * NS, 0.3001, 0.001) == 0.0


def test_settling_time_fails_if_not_settled():
    time, values = exponential(0.21, 0.49, 20 * NS)
    with pytest.raises(ValueError, match="still"):
        response.settling_time(time, values, 1 * NS, 0.49, 0.0022)


@pytest.mark.parametrize("tau", [2.1 * NS, 4.2 * NS])
@pytest.mark.parametrize("start, final", [(0.21, 0.49), (0.49, 0.21)])
def test_exponential_tau(tau, start, final):
    time, values = exponential(start, final, tau)
    assert response.exponential_tau(time, values, 1 * NS, final) == pytest.approx(tau, rel=1e-3)


def test_exponential_tau_growing_fails():
    time = np.arange(0, 10 * NS, 10 * PS)
    values = 0.3 + 0.01 * np.exp(time / (2 * NS))
    with pytest.raises(ValueError):
        response.exponential_tau(time, values, 1 * NS, 0.3)


@pytest.mark.parametrize("first, second", [(2.1 * NS, 4.2 * NS), (4.2 * NS, 2.1 * NS)])
def test_slowest_step_in_either_order(first, second):
    time = np.arange(0, 80 * NS, 20 * PS)
    values = np.full(time.size, 0.21)
    rise = (time >= 1 * NS) & (time < 40 * NS)
    values[rise] = 0.49 - 0.28 * np.exp(-(time[rise] - 1 * NS) / first)
    fall = time >= 40 * NS
    values[fall] = 0.21 + (values[rise][-1] - 0.21) * np.exp(-(time[fall] - 40 * NS) / second)
    settle, tau = response.slowest_step(time, values, [(1 * NS, 0.49), (40 * NS, 0.21)], 0.0022)
    assert tau == pytest.approx(4.2 * NS, rel=2e-3)
    assert settle == pytest.approx(4.2 * NS * np.log(0.28 / 0.0022), rel=5e-3)


def test_slowest_step_needs_steps_in_order():
    time = np.arange(0, 10 * NS, 10 * PS)
    with pytest.raises(ValueError, match="order"):
        response.slowest_step(time, time, [(5 * NS, 0.4), (2 * NS, 0.2)], 0.001)
    with pytest.raises(ValueError, match="no steps"):
        response.slowest_step(time, time, [], 0.001)


def highpass(frequency, tau, gain=0.4):
    s = 2j * np.pi * frequency * tau
    return gain * s / (1 + s)


@pytest.mark.parametrize("tau", [357 * PS, 27.2 * NS])
@pytest.mark.parametrize("gain", [0.4, -0.4])
def test_highpass_tau(tau, gain):
    frequency = np.logspace(5, 12, 141)
    assert response.highpass_tau(frequency, highpass(frequency, tau, gain)) == pytest.approx(tau, rel=1e-3)


def test_highpass_tau_needs_the_corner_in_range():
    frequency = np.logspace(9, 12, 61)
    with pytest.raises(ValueError, match="45 degrees"):
        response.highpass_tau(frequency, highpass(frequency, 27.2 * NS))


def test_highpass_tau_garbled_input():
    frequency = np.logspace(5, 12, 141)
    values = highpass(frequency, 1 * NS)
    values[7] = np.nan
    with pytest.raises(ValueError, match="finite"):
        response.highpass_tau(frequency, values)
    with pytest.raises(ValueError, match="increasing"):
        response.highpass_tau(frequency[::-1], highpass(frequency, 1 * NS))


def lowpass(frequency, first, second, gain=-1.06):
    s = 2j * np.pi * frequency
    return gain / ((1 + s * first) * (1 + s * second))


@pytest.mark.parametrize("first, second", [(5.5 * PS, 1.2 * PS), (1.2 * PS, 5.5 * PS), (11 * PS, 2.4 * PS)])
def test_two_pole_fit_larger_first(first, second):
    frequency = np.logspace(7, 12, 101)
    found = response.two_pole_fit(frequency, lowpass(frequency, first, second))
    assert found == pytest.approx((max(first, second), min(first, second)), rel=1e-3)


def test_two_pole_fit_rejects_a_peaking_response():
    frequency = np.logspace(7, 12, 101)
    s = 2j * np.pi * frequency
    values = 1 / (1 + s * 2 * PS + (s * 10 * PS) ** 2)
    with pytest.raises(ValueError, match="complex poles"):
        response.two_pole_fit(frequency, values)


def test_unity_crossing():
    inputs = np.linspace(0, 0.7, 65)
    outputs = 0.337 - 1.06 * (inputs - 0.337)
    assert response.unity_crossing(inputs, outputs) == pytest.approx(0.337, abs=1e-9)


def test_unity_crossing_must_be_single():
    inputs = np.linspace(0, 0.7, 65)
    with pytest.raises(ValueError, match="0 times"):
        response.unity_crossing(inputs, inputs + 0.1)
    with pytest.raises(ValueError, match="7 times"):
        response.unity_crossing(inputs, inputs + 0.05 * np.sin(30 * inputs))


def test_period_means():
    time = np.arange(0, 2 * NS, 1 * PS)
    values = 0.35 + 0.1 * np.sin(2 * np.pi * time / (156.25 * PS)) + 0.01 * (time >= 1 * NS)
    means = response.period_means(time, values, 156.25 * PS, 156.25 * PS, 10)
    assert means[:5] == pytest.approx([0.35] * 5, abs=1e-6)
    assert means[-2:] == pytest.approx([0.36] * 2, abs=1e-6)


def test_period_means_outside_fails():
    time = np.arange(0, 1 * NS, 1 * PS)
    with pytest.raises(ValueError, match="outside"):
        response.period_means(time, time, 156.25 * PS, 156.25 * PS, 10)


@pytest.mark.parametrize("ratio", [0.7, -0.5])
def test_geometric_limit(ratio):
    values = 0.3566 - 0.12 * ratio ** np.arange(6)
    assert response.geometric_limit(values) == pytest.approx(0.3566, abs=1e-9)


def test_geometric_limit_fails():
    with pytest.raises(ValueError, match="three"):
        response.geometric_limit([0.1, 0.2])
    with pytest.raises(ValueError, match="geometrically"):
        response.geometric_limit([0.1, 0.2, 0.4])
    with pytest.raises(ValueError, match="finite"):
        response.geometric_limit([0.1, np.nan, 0.4])
