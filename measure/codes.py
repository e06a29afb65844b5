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
