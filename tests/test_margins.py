import numpy as np
import pytest

from measure import margins, prbs

UI = 78.125e-12
T_FIRST = 200e-12


def nrz(bits, edge, high=0.6, low=0.2, step=0.5e-12):
    """Linear edges of the given width centred on the bit boundaries."""
    time = np.arange(0, T_FIRST + (len(bits) + 2) * UI, step)
    levels = np.where(np.asarray(bits) == 1, high, low)
    position = np.clip(np.floor((time - T_FIRST) / UI).astype(int), 0, len(bits) - 1)
    values = levels[position]
    for index in range(1, len(bits)):
        boundary = T_FIRST + index * UI
        ramp = np.clip((time - boundary + edge / 2) / edge, 0, 1)
        near = np.abs(time - boundary) < edge / 2
        values = np.where(near, levels[index - 1] + (levels[index] - levels[index - 1]) * ramp, values)
    return time, values


def instants(bits, phase):
    return T_FIRST + np.arange(1, len(bits) - 1) * UI + phase


def test_centred_instant_has_half_a_ui_each_side():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 20e-12)
    times, expected = margins.bits_at(instants(bits, UI / 2), T_FIRST, UI, bits)
    result = margins.sampling_margins(time, values, 0.4, times, expected, UI)
    assert result.volts == pytest.approx(0.2, abs=1e-6)
    assert result.early == pytest.approx(UI / 2, abs=0.3e-12)
    assert result.late == pytest.approx(UI / 2, abs=0.3e-12)
    assert result.centring_error == pytest.approx(0, abs=0.3e-12)


def test_early_instant_gives_positive_centring_error():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 20e-12)
    times, expected = margins.bits_at(instants(bits, 30e-12), T_FIRST, UI, bits)
    result = margins.sampling_margins(time, values, 0.4, times, expected, UI)
    assert result.early == pytest.approx(30e-12, abs=0.3e-12)
    assert result.late == pytest.approx(UI - 30e-12, abs=0.3e-12)
    assert result.centring_error == pytest.approx((UI - 60e-12) / 2, abs=0.3e-12)

    times, expected = margins.bits_at(instants(bits, UI - 30e-12), T_FIRST, UI, bits)
    late_result = margins.sampling_margins(time, values, 0.4, times, expected, UI)
    assert late_result.centring_error == pytest.approx(-result.centring_error, abs=0.3e-12)


def test_reference_off_centre_moves_volts_and_crossings():
    bits = prbs.prbs7(60)
    edge = 40e-12
    time, values = nrz(bits, edge)
    times, expected = margins.bits_at(instants(bits, UI / 2), T_FIRST, UI, bits)
    result = margins.sampling_margins(time, values, 0.5, times, expected, UI)
    assert result.volts == pytest.approx(0.1, abs=1e-6)
    # a falling edge crosses 0.5 a quarter edge early, a rising one a quarter edge late
    assert result.early == pytest.approx(UI / 2 - edge / 4, abs=0.3e-12)
    assert result.late == pytest.approx(UI / 2 - edge / 4, abs=0.3e-12)


def test_wrong_decision_gives_negative_volts_and_no_time():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 20e-12)
    times, expected = margins.bits_at(instants(bits, UI / 2), T_FIRST, UI, bits)
    result = margins.sampling_margins(time, values, 0.4, times, 1 - expected, UI)
    assert result.volts == pytest.approx(-0.2, abs=1e-6)
    assert result.early == 0 and result.late == 0


def test_bits_at_takes_the_bit_the_instant_falls_in():
    times, expected = margins.bits_at([T_FIRST - 1e-12, T_FIRST + 10e-12, T_FIRST + UI + 70e-12],
                                      T_FIRST, UI, [1, 0, 1])
    assert list(expected) == [1, 0]
    assert times[0] == pytest.approx(T_FIRST + 10e-12)


def test_garbled_inputs_fail():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 20e-12)
    times, expected = margins.bits_at(instants(bits, UI / 2), T_FIRST, UI, bits)
    with pytest.raises(ValueError):
        margins.sampling_margins(time, values, 0.4, times[:-1], expected, UI)
    with pytest.raises(ValueError):
        margins.sampling_margins(time, values, 0.4, [], [], UI)
    with pytest.raises(ValueError):
        margins.sampling_margins(time, values, 0.4, times, expected + 2, UI)
    with pytest.raises(ValueError):
        margins.sampling_margins(time[:100], values[:100], 0.4, times, expected, UI)
    with pytest.raises(ValueError):
        margins.bits_at([T_FIRST - 1e-9], T_FIRST, UI, bits)
    with pytest.raises(ValueError):
        margins.bits_at(times, T_FIRST, UI, [0, 2])


def test_eye_that_never_closes_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    values = np.full(time.size, 0.6)
    with pytest.raises(ValueError):
        margins.sampling_margins(time, values, 0.4, [1e-9], [1], UI)


def test_margin_curve_peaks_at_the_centre_and_crosses_at_the_edges():
    bits = prbs.prbs7(60)
    time, values = nrz(bits, 20e-12)
    times, expected = margins.bits_at(instants(bits, 30e-12), T_FIRST, UI, bits)
    offsets, volts = margins.margin_curve(time, values, 0.4, times, expected, UI)
    assert volts[np.argmin(np.abs(offsets))] == pytest.approx(0.2, abs=1e-6)
    crossings = offsets[:-1][(volts[:-1] > 0) & (volts[1:] <= 0)]
    assert crossings[0] == pytest.approx(UI - 30e-12, abs=0.6e-12)
    rising = offsets[1:][(volts[:-1] <= 0) & (volts[1:] > 0)]
    assert rising[0] == pytest.approx(-30e-12, abs=0.6e-12)
    with pytest.raises(ValueError):
        margins.margin_curve(time, values, 0.4, times, expected[:-1], UI)
