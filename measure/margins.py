from typing import NamedTuple

import numpy as np

from .wave import waveform


class Margins(NamedTuple):
    volts: float
    early: float
    late: float

    @property
    def centring_error(self):
        """Half the difference of the late and early margins; positive when sampling early."""
        return (self.late - self.early) / 2


def bits_at(sample_times, t_first, ui, bits):
    """The sent bit that each sampling instant falls in, and the instants inside the bits.

    Returns (times, expected) for the instants in [t_first, t_first + len(bits) * ui)."""
    if not ui > 0:
        raise ValueError(f"ui {ui} must be positive")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a nonempty list of 0 and 1")
    times = np.asarray(sample_times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise ValueError("sample times must be a 1-d list of finite numbers")
    index = np.floor((times - t_first) / ui).astype(int)
    inside = (index >= 0) & (index < bits.size)
    if not inside.any():
        raise ValueError("no sampling instant falls inside the bits")
    return times[inside], bits[index[inside]]


def _first_closing(worst, offsets):
    # offsets run away from the sampling instant; worst[0] is at the instant itself
    closed = np.nonzero(worst <= 0)[0]
    if closed.size == 0:
        raise ValueError("the eye does not close within the search span")
    index = closed[0]
    if index == 0:
        return 0.0
    fraction = worst[index - 1] / (worst[index - 1] - worst[index])
    return float(offsets[index - 1] + fraction * (offsets[index] - offsets[index - 1]))


def sampling_margins(time, values, vref, sample_times, expected, ui, step=0.25e-12):
    """Voltage and timing margins of one slicer.

    volts is the least distance from the reference to the waveform at the sampling
    instants, signed so that a wrong decision is negative. early and late are the
    times from the sampling instants to the nearest reference crossing of any
    sampled bit before and after them, searched over one UI either side."""
    time, values = waveform(time, values)
    times = np.asarray(sample_times, dtype=float)
    expected = np.asarray(expected)
    if times.ndim != 1 or times.size == 0 or times.shape != expected.shape:
        raise ValueError("sample times and expected bits must be nonempty and of equal length")
    if not np.all((expected == 0) | (expected == 1)):
        raise ValueError("expected bits must be 0 and 1")
    if not ui > 0 or not step > 0:
        raise ValueError("ui and step must be positive")
    if times.min() - ui < time[0] or times.max() + ui > time[-1]:
        raise ValueError("the waveform does not cover one UI either side of the samples")

    sign = 2.0 * expected - 1.0
    offsets = np.arange(0.0, ui + step / 2, step)
    late = sign[None, :] * (np.interp(times[None, :] + offsets[:, None], time, values) - vref)
    early = sign[None, :] * (np.interp(times[None, :] - offsets[:, None], time, values) - vref)
    volts = float(late[0].min())
    if volts <= 0:
        return Margins(volts, 0.0, 0.0)
    return Margins(volts, _first_closing(early.min(axis=1), offsets), _first_closing(late.min(axis=1), offsets))


def margin_curve(time, values, vref, sample_times, expected, ui, step=0.5e-12):
    """The least signed distance from the reference over the samples, with every sampling
    instant moved by each offset in [-ui, ui]: (offsets, volts)."""
    time, values = waveform(time, values)
    times = np.asarray(sample_times, dtype=float)
    expected = np.asarray(expected)
    if times.ndim != 1 or times.size == 0 or times.shape != expected.shape:
        raise ValueError("sample times and expected bits must be nonempty and of equal length")
    if times.min() - ui < time[0] or times.max() + ui > time[-1]:
        raise ValueError("the waveform does not cover one UI either side of the samples")
    sign = 2.0 * expected - 1.0
    offsets = np.arange(-ui, ui + step / 2, step)
    distance = sign[None, :] * (np.interp(times[None, :] + offsets[:, None], time, values) - vref)
    return offsets, distance.min(axis=1)
