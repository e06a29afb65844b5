from typing import NamedTuple

import numpy as np

from .wave import waveform


class Eye(NamedTuple):
    height: float
    width: float
    phase: float


def _longest_open_run(openings):
    # the phase after the last one is the first phase of the next bit
    is_open = openings > 0
    if is_open.all():
        return is_open.size
    start = int(np.argmin(is_open))
    longest = run = 0
    for step in range(1, is_open.size + 1):
        if is_open[(start + step) % is_open.size]:
            run += 1
            longest = max(longest, run)
        else:
            run = 0
    return longest


def fold(time, values, ui, t_first, bits, phases=64):
    """Eye at the slicer input from the known bits.

    Returns Eye(height, width, phase): the largest opening over phase in the
    waveform's units, the longest run of open phases as a fraction of a UI,
    and the phase of the largest opening in seconds from the bit start."""
    if not ui > 0:
        raise ValueError(f"ui {ui} must be positive")
    if int(phases) != phases or phases < 2:
        raise ValueError(f"phases {phases} must be an integer of at least 2")
    phases = int(phases)

    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a list of 0 and 1")
    if bits.all() or not bits.any():
        raise ValueError("bits hold only one value, so there is no eye")

    time, values = waveform(time, values)

    t_last = t_first + bits.size * ui
    tolerance = 1e-9 * ui
    if time[0] > t_first + tolerance or time[-1] < t_last - tolerance:
        raise ValueError(f"waveform [{time[0]:.6e}, {time[-1]:.6e}] does not cover "
                         f"the bits [{t_first:.6e}, {t_last:.6e}]")

    # samples[k, p] is bit k at phase p
    offsets = np.arange(phases) * ui / phases
    starts = t_first + np.arange(bits.size) * ui
    samples = np.interp(starts[:, None] + offsets[None, :], time, values)

    openings = samples[bits == 1].min(axis=0) - samples[bits == 0].max(axis=0)
    best = int(np.argmax(openings))
    return Eye(float(openings[best]), _longest_open_run(openings) / phases, float(offsets[best]))


def eye_height_error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise ValueError(f"transistor eye height {transistor_mv} must be positive")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


def bit_start(time, values, ui, bits, t_lo, t_hi, step=1e-12):
    """Time at which bit 0 starts, by the best match of mid-bit samples to the bits.

    The search runs over [t_lo, t_hi]."""
    if not ui > 0 or not step > 0 or not t_hi > t_lo:
        raise ValueError("ui and step must be positive and t_hi after t_lo")
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)) or bits.all() or not bits.any():
        raise ValueError("bits must be a list of 0 and 1 holding both values")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[0] > t_lo + ui / 2 or time[-1] < t_hi + (bits.size - 0.5) * ui:
        raise ValueError("waveform does not cover the search")

    signs = 2.0 * bits - 1.0
    starts = np.arange(t_lo, t_hi + step / 2, step)
    middles = starts[:, None] + (np.arange(bits.size) + 0.5)[None, :] * ui
    samples = np.interp(middles, time, values)
    samples -= samples.mean(axis=1, keepdims=True)
    score = samples @ signs

    # the middle of the best plateau, so flat-topped bits do not favour the earliest start
    best = int(np.argmax(score))
    near = score >= score[best] - 1e-6 * abs(score[best])
    first = last = best
    while first > 0 and near[first - 1]:
        first -= 1
    while last < near.size - 1 and near[last + 1]:
        last += 1
    return float((starts[first] + starts[last]) / 2)


def levels(time, values, ui, t_first, bits, phase):
    """Mean of the 1 and of the 0 samples at one phase: (high, low)."""
    bits = np.asarray(bits)
    if bits.all() or not bits.any():
        raise ValueError("bits hold only one value")
    times = t_first + np.arange(bits.size) * ui + phase
    time = np.asarray(time, dtype=float)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError("waveform does not cover the bits")
    samples = np.interp(times, time, np.asarray(values, dtype=float))
    return float(samples[bits == 1].mean()), float(samples[bits == 0].mean())


def baseline_drift(time, values, ui, t_first, bits, phase, window=32):
    """Change of the mid level (mean of 1 and 0 levels) from the first to the last window of bits."""
    bits = np.asarray(bits)
    if bits.size < 2 * window:
        raise ValueError(f"{bits.size} bits do not hold two windows of {window}")
    first = levels(time, values, ui, t_first, bits[:window], phase)
    last_start = t_first + (bits.size - window) * ui
    last = levels(time, values, ui, last_start, bits[-window:], phase)
    return abs(sum(last) / 2 - sum(first) / 2)
