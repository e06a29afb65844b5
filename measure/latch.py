from typing import NamedTuple

import numpy as np

from .edges import crossings
from .wave import waveform


class LatchMargins(NamedTuple):
    closings: np.ndarray
    setups: np.ndarray
    holds: np.ndarray


class Worst(NamedTuple):
    setup: float
    hold: float
    closings: int


def latch_margins(time, enable, data, threshold, start=-np.inf):
    """Set-up and hold of a latch that closes as its enable falls through the threshold, for the
    closings after start.

    Set-up is each closing time less the last crossing of data at or before it, hold the first crossing
    of data after it less the closing time. A closing with no data crossing on one side gives no figure
    on that side."""
    time, enable = waveform(time, enable, "enable")
    time, data = waveform(time, data, "data")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(enable)) and np.all(np.isfinite(data))):
        raise ValueError("time, enable or data is not finite")
    if not np.isfinite(threshold):
        raise ValueError(f"threshold {threshold} is not finite")

    closings = crossings(time, enable, threshold, -1)
    closings = closings[closings > start]
    if closings.size == 0:
        raise ValueError(f"the enable never falls through {threshold:.6g} after {start:.6e}")
    edges = np.sort(np.concatenate([crossings(time, data, threshold, 1), crossings(time, data, threshold, -1)]))

    after = np.searchsorted(edges, closings, side="right")
    before = after - 1
    setups = closings[before >= 0] - edges[before[before >= 0]]
    holds = edges[after[after < edges.size]] - closings[after < edges.size]
    return LatchMargins(closings, setups, holds)


def worst_latch_margins(latches, threshold, start=-np.inf):
    """Least set-up and least hold over latches given as (time, enable, data), and the number of
    closings after start; every latch must give both figures."""
    latches = list(latches)
    if not latches:
        raise ValueError("no latches given")
    setup, hold, closings = np.inf, np.inf, 0
    for index, (time, enable, data) in enumerate(latches):
        margins = latch_margins(time, enable, data, threshold, start)
        for name, values in (("before", margins.setups), ("after", margins.holds)):
            if values.size == 0:
                raise ValueError(f"latch {index}: data never crosses {threshold:.6g} {name} a closing")
        setup = min(setup, float(margins.setups.min()))
        hold = min(hold, float(margins.holds.min()))
        closings += margins.closings.size
    return Worst(setup, hold, closings)
