import numpy as np


def steering_position(separations, tie):
    """Best of the three positions from their level separations.

    Separations within `tie` of the best are tied; the centre position wins a
    tie, else the lowest index."""
    separations = [float(value) for value in separations]
    if len(separations) != 3:
        raise ValueError(f"three positions expected, got {len(separations)}")
    if tie < 0:
        raise ValueError("tie must not be negative")
    best = max(separations)
    tied = [index for index, value in enumerate(separations) if best - value <= tie]
    return 1 if 1 in tied else tied[0]


def dac_code(volts, low, high, steps=128):
    """Nearest code of a DAC with out = low + (high - low) * code / (steps - 1)."""
    if not high > low:
        raise ValueError(f"DAC high {high} is not above low {low}")
    code = round((volts - low) / (high - low) * (steps - 1))
    return int(min(max(code, 0), steps - 1))


def deskew_code(delays, target):
    """Code whose delay is nearest the target; the lower code on a tie."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0:
        raise ValueError("delay table is empty")
    return int(np.argmin(np.abs(delays - target)))


def centre_targets(delays, current_code, shift, period):
    """Delays reachable from current_code by shift plus whole periods, inside the table."""
    delays = np.asarray(delays, dtype=float)
    base = delays[current_code] + shift
    low, high = delays.min(), delays.max()
    first = int(np.ceil((low - base) / period))
    last = int(np.floor((high - base) / period))
    return [base + turn * period for turn in range(first, last + 1)]


def wrap(shift, period):
    """Shift folded into [-period / 2, period / 2)."""
    if not period > 0:
        raise ValueError("period must be positive")
    return (shift + period / 2) % period - period / 2


def deskew_pair(delays, even_code, odd_code, even_shift, odd_shift, ui):
    """Even and odd deskew codes that centre both slicers.

    Each slicer may move by its shift plus whole UIs. Of the even targets, the one
    with the most room to the ends of the table is taken among those whose odd
    partner (the odd target nearest in delay) lies within half a UI of it."""
    delays = np.asarray(delays, dtype=float)
    best = None
    odd_targets = centre_targets(delays, odd_code, odd_shift, ui)
    even_targets = centre_targets(delays, even_code, even_shift, ui) if odd_targets else []
    for even_target in even_targets:
        odd_target = min(odd_targets, key=lambda target: abs(target - even_target))
        if abs(odd_target - even_target) > ui / 2:
            continue
        room = min(even_target - delays.min(), delays.max() - even_target,
                   odd_target - delays.min(), delays.max() - odd_target)
        if best is None or room > best[0]:
            best = (room, even_target, odd_target)
    if best is None:
        raise ValueError("no deskew window with an odd partner in range")
    return deskew_code(delays, best[1]), deskew_code(delays, best[2])


def strobe_select(clock_edges, strobe_edges, period, low, high):
    """strobe_sel from the lag of the strobe's rising edge after the clock's last rising edge.

    0 (rising-edge retiming) while the median lag lies in [low, high), else 1."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    lags = [(strobe - clock_edges[clock_edges <= strobe].max()) % period
            for strobe in strobe_edges if np.any(clock_edges <= strobe)]
    if not lags:
        raise ValueError("no clock edge before a strobe edge")
    lag = float(np.median(lags))
    return 0 if low <= lag < high else 1
