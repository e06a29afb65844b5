#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import latch, wave  # noqa: E402

# each deser4 of benches/deser4_framing.sp and the slicer output on its d
DESER4_DATA = {"xeven_early": "even_d", "xeven_late": "even_d", "xearly": "early_d", "xlate": "late_d"}
STOP_PS = 5906.25

# closings from the first strobe edge on, as the deck's framing figures; before it the slicers come
# out of their operating point (at ff_hot the late slicer's output moves 97 ps into the run, before
# that slicer's first clock edge)
START_PS = 600
WAVES = "first_latch.txt"


def first_latch_margins(path):
    """Least set-up and hold of every deser4's master0 against the slicer driving it."""
    data_names = dict.fromkeys(DESER4_DATA.values())
    names = ["v(vdd)"] + [f"v({name})" for name in data_names] + [f"v({name}.ck)" for name in DESER4_DATA]
    waves = wave.read_wrdata(path, names)
    time = waves["time"]

    # a run cut short still writes its waves
    if abs(time[-1] * 1e12 - STOP_PS) > 1:
        raise ValueError(f"{path}: ends at {time[-1] * 1e12:.2f} ps, not {STOP_PS} ps")
    threshold = float(np.median(waves["v(vdd)"])) / 2
    if not threshold > 0:
        raise ValueError(f"{path}: supply at {2 * threshold:.3g} V")

    latches = [(time, waves[f"v({deser4}.ck)"], waves[f"v({data})"]) for deser4, data in DESER4_DATA.items()]
    return latch.worst_latch_margins(latches, threshold, START_PS * 1e-12)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("framing_margins: SIGNOFF_DIR not set")
    try:
        worst = first_latch_margins(Path(folder) / WAVES)
    except ValueError as error:
        sys.exit(f"framing_margins: {error}")
    print(f"first_latch_setup_ps = {worst.setup * 1e12:.2f}")
    print(f"first_latch_hold_ps = {worst.hold * 1e12:.2f}")
    print(f"first_latch_closings = {worst.closings}")


if __name__ == "__main__":
    main()
