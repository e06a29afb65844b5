import math
from dataclasses import dataclass

BITS = 7


class ClippedSearch(ValueError):
    pass


@dataclass(frozen=True)
class Level:
    code: int
    clipped: bool


@dataclass(frozen=True)
class Training:
    low: Level
    high: Level
    threshold: int

    @property
    def clipped(self):
        return self.low.clipped or self.high.clipped


def _decision(decide, code):
    value = decide(code)
    if isinstance(value, bool) or value in (0, 1):
        return int(value)
    raise ValueError(f"decision at code {code} is {value!r}, not 0 or 1")


def search(decide, bits=BITS):
    """Flip code: the last code whose reference lies below the level (decide(code) = 1).

    A search that ends at either end code cannot tell the level from one beyond the span.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if _decision(decide, trial):
            code = trial
    return Level(code, code in (0, (1 << bits) - 1))


def threshold(low, high, bits=BITS):
    """Midpoint of the two levels, each half a step above its flip code, rounded half up and
    held to the top code."""
    for name, code in (("low", low), ("high", high)):
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"{name} flip code {code!r} is not an integer")
    if low > high:
        raise ValueError(f"low level code {low} lies above high level code {high}")
    return min((low + high + 2) // 2, (1 << bits) - 1)


def train(decide_low, decide_high, bits=BITS):
    low = search(decide_low, bits)
    high = search(decide_high, bits)
    return Training(low, high, threshold(low.code, high.code, bits))


def flip_input(inputs, decisions, overlap=0.0):
    """(lower, upper) bracket of the flip: the highest input decided 0 and the lowest decided 1.

    Where decisions contradict each other over no more than the overlap, the bracket is the
    span of the contradiction."""
    inputs = [float(value) for value in inputs]
    decisions = list(decisions)
    if len(inputs) != len(decisions) or not inputs:
        raise ValueError("inputs and decisions must be non-empty and of equal length")
    if not all(math.isfinite(value) for value in inputs):
        raise ValueError("input is not finite")
    if any(isinstance(value, bool) or value not in (0, 1) for value in decisions):
        raise ValueError(f"decisions must be 0 or 1: {decisions}")
    below = [value for value, decision in zip(inputs, decisions) if decision == 0]
    above = [value for value, decision in zip(inputs, decisions) if decision == 1]
    if not below or not above:
        value, side = (0, "above") if not above else (1, "below")
        raise ClippedSearch(f"every test decided {value}: the flip lies {side} "
                            f"the tested inputs {min(inputs):.6g} to {max(inputs):.6g}")
    if max(below) >= min(above):
        if max(below) - min(above) > overlap:
            raise ValueError(f"decision 0 at {max(below):.6g} is not below decision 1 at {min(above):.6g}")
        return min(above), max(below)
    return max(below), min(above)


def flip_code(codes, decisions):
    """Highest code decided 1 (level above the reference), its neighbour above decided 0."""
    if any(isinstance(code, bool) or not isinstance(code, int) for code in codes):
        raise ValueError(f"codes must be integers: {codes}")
    reference_below, reference_above = flip_input(codes, [1 - decision for decision in decisions])
    if reference_above != reference_below + 1:
        raise ValueError(f"codes {reference_below:g} and {reference_above:g} bracket the flip, "
                         "not two neighbours")
    return int(reference_below)
