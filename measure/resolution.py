import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .edges import crossings, first_crossing
from .wave import read_wrdata, value_at

CODES = 128
MID_CODE = CODES // 2
# the clock's second rising edge takes the +20 mV input, its third the -20 mV input
RISE_EDGE = 1
FALL_EDGE = 2
STEP = 0.02
STEP_TOLERANCE = 0.004
LOOP = re.compile(r"^\s*foreach\s+code\s+(.+?)\s*$", re.MULTILINE)
VECTORS = ("v(clk)", "v(q)", "v(ref)", "v(inp)")


class Decision(NamedTuple):
    level: float
    rise: float
    fall: float

    @property
    def worst(self):
        return max(self.rise, self.fall)


def deck_codes(text):
    """The reference codes of the deck's sweep loop, in order."""
    loops = LOOP.findall(text)
    if len(loops) != 1:
        raise ValueError(f"{len(loops)} 'foreach code' loops in the deck, expected one")
    try:
        codes = [int(field) for field in loops[0].split()]
    except ValueError:
        raise ValueError(f"code list '{loops[0]}' is not all integers") from None
    if not codes or len(set(codes)) != len(codes) or any(not 0 <= code < CODES for code in codes):
        raise ValueError(f"code list {codes} must be distinct codes from 0 to {CODES - 1}")
    return codes


def decision_time(time, clock, q, threshold, edge, direction):
    """From the clock's rising crossing number edge (from 0) to q's first crossing in the direction
    before the clock's next rising crossing; q must start that cycle on the other side."""
    edges = crossings(time, clock, threshold, 1)
    if edges.size <= edge:
        raise ValueError(f"{edges.size} rising clock edges, need {edge + 1}")
    start = float(edges[edge])
    stop = float(edges[edge + 1]) if edges.size > edge + 1 else np.inf
    before = value_at(time, q, start)
    if (before - threshold) * direction >= 0:
        kind = "high" if direction == 1 else "low"
        raise ValueError(f"q already {kind} ({before:.4g} V) at the clock edge at {start:.6e}")
    return first_crossing(time, q, threshold, direction, start, stop) - start


def code_decision(path, vdd, step=STEP, tolerance=STEP_TOLERANCE):
    """DAC level at the operating point and the +step and -step decision times of one code's run.

    The input difference at each deciding edge must be within tolerance of its step."""
    if not vdd > 0:
        raise ValueError(f"vdd {vdd} must be positive")
    run = read_wrdata(path, VECTORS)
    time, clock, q = run["time"], run["v(clk)"], run["v(q)"]
    half = vdd / 2
    edges = crossings(time, clock, half, 1)
    for edge, sign in ((RISE_EDGE, 1), (FALL_EDGE, -1)):
        if edges.size <= edge:
            raise ValueError(f"{path}: {edges.size} rising clock edges, need {edge + 1}")
        difference = value_at(time, run["v(inp)"] - run["v(ref)"], edges[edge])
        if abs(difference - sign * step) > tolerance:
            raise ValueError(f"{path}: input {difference * 1e3:.2f} mV at clock edge {edge}, "
                             f"expected {sign * step * 1e3:+.0f} mV")
    return Decision(float(run["v(ref)"][0]),
                    decision_time(time, clock, q, half, RISE_EDGE, 1),
                    decision_time(time, clock, q, half, FALL_EDGE, -1))


def span_figures(decisions):
    """Worst decision time (ps) over each half of the code span, its code, and at mid-span.

    decisions: {code: Decision}, both ends and mid-span included."""
    needed = {0, MID_CODE, CODES - 1}
    missing = sorted(needed - set(decisions))
    if missing:
        raise ValueError(f"no decision at code {', '.join(map(str, missing))}")
    worst = {}
    for code, decision in decisions.items():
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        if not (np.isfinite(decision.worst) and min(decision.rise, decision.fall) > 0):
            raise ValueError(f"code {code}: decision times {decision.rise}, {decision.fall} are not positive")
        worst[code] = decision.worst
    low = {code: value for code, value in worst.items() if code < MID_CODE}
    high = {code: value for code, value in worst.items() if code >= MID_CODE}
    worst_code = max(sorted(worst), key=lambda code: worst[code])
    return {"slicer_resolve_low_ps": max(low.values()) * 1e12,
            "slicer_resolve_high_ps": max(high.values()) * 1e12,
            "slicer_resolve_mid_ps": worst[MID_CODE] * 1e12,
            "slicer_resolve_worst_code": worst_code}


def sweep(folder, deck_text, vdd):
    """Decisions of every code that the deck sweeps, read from slicer_code_CODE.txt in folder."""
    return {code: code_decision(Path(folder) / f"slicer_code_{code}.txt", vdd) for code in deck_codes(deck_text)}
