import math
import re
from pathlib import Path

import numpy as np

BITS = 16
SKEW_PS = 25
OFFSET_SIGMA_MV = 14
SPREAD_SEED = 20250613

NAMES = (
    ["vdd_v", "ui_ps"]
    + [f"plate_k_seg{segment}" for segment in range(6)]
    + ["plate_k_neighbour", "seg_edge_ps", "plate_tau_ps", "settle_tau_ps"]
    + [f"amp_in_v{point}" for point in range(65)]
    + [f"amp_out_v{point}" for point in range(65)]
    + ["amp_trip_v", "amp_pole1_ps", "amp_pole2_ps"]
    + ["slicer_offset_mv", "slicer_delay_ps", "slicer_aperture_ps", "slicer_clk_q_ps"]
    + [f"dac_v{code}" for code in range(128)]
    + ["dac_settle_ps", "dac_tau_ps"]
    + [f"deskew_ps{code}" for code in range(64)]
    + [f"deskew_odd_ps{code}" for code in range(64)]
    + ["tx_clk_ps", "tx_b0_ps", "rx_clk_ps", "rx_clkb_ps", "rx_strobe_ps"]
    + ["deser4_setup_rise_ps", "deser4_setup_fall_ps"]
    + [f"bit{bit}_skew_{side}_ps" for bit in range(1, BITS) for side in ("even", "odd")]
    + [f"bit{bit}_offset_{side}_mv" for bit in range(1, BITS) for side in ("even", "odd")]
    + ["spread_seed"]
)
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s+(\S+)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def spread(seed=SPREAD_SEED):
    """Per-bit skews, uniform within +-SKEW_PS, and slicer offsets, normal with OFFSET_SIGMA_MV, for bits 1 to 15."""
    generator = np.random.default_rng(seed)
    skews = generator.uniform(-SKEW_PS, SKEW_PS, size=(BITS - 1, 2))
    offsets = generator.normal(0, OFFSET_SIGMA_MV, size=(BITS - 1, 2))
    figures = {"spread_seed": seed}
    for bit in range(1, BITS):
        for column, side in enumerate(("even", "odd")):
            figures[f"bit{bit}_skew_{side}_ps"] = float(skews[bit - 1, column])
            figures[f"bit{bit}_offset_{side}_mv"] = float(offsets[bit - 1, column])
    return figures


def _check(values, source):
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing[:5])}{' ...' if len(missing) > 5 else ''}")
    if extra:
        raise ValueError(f"{source}: unknown {', '.join(extra[:5])}")
    bad = [name for name in NAMES if not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"{source}: {', '.join(bad)} not finite")


def write(path, values, comments=()):
    """Write every parameter as `name value`, after `#` comment lines; fails on a missing, unknown or non-finite one."""
    _check(values, path)
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {values[name]:.9g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: '{line}' is not `name value`")
        name, text = match.groups()
        if name in values:
            raise ValueError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: '{text}' is not a number") from None
    _check(values, path)
    return values


def read_deskew_table(path, codes=64):
    """Delays in ps by code from a table of `code delay_ps` rows, with or without a header line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if rows and not NUMBER.fullmatch(rows[0][0]):
        rows = rows[1:]
    if len(rows) != codes or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: {len(rows)} rows, not {codes} rows of code and delay")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise ValueError(f"{path}: a field is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(codes)) or not np.all(np.isfinite(table[:, 1])):
        raise ValueError(f"{path}: codes are not 0 to {codes - 1} or a delay is not finite")
    return table[:, 1]
