import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import latch

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "framing_margins.py"

VDD = 0.7
HALF = VDD / 2
PERIOD = 156.25e-12
EDGE = 10e-12
STEP = 0.25e-12
PS = 1e-12


def toggles(time, edges, start=0):
    """Levels 0 or VDD with linear edges EDGE wide, crossing VDD / 2 exactly at each edge time."""
    level = np.full_like(time, float(start))
    for index, edge in enumerate(sorted(edges)):
        sign = 1 if (start + index) % 2 == 0 else -1
        level += sign * np.clip((time - edge) / EDGE + 0.5, 0, 1)
    return VDD * level


def enable(time, closings, high=60e-12):
    """Low, high for a while before each closing; the rising edges sit high earlier."""
    return toggles(time, [edge for closing in closings for edge in (closing - high, closing)])


def grid(stop=1000e-12):
    return np.arange(0, stop, STEP)


CLOSINGS = [200e-12, 200e-12 + PERIOD, 200e-12 + 2 * PERIOD]


def test_known_setup_and_hold_of_each_closing():
    time = grid()
    # a rising data edge 30 ps before the first closing and a falling one 70 ps after the second
    data = toggles(time, [CLOSINGS[0] - 30e-12, CLOSINGS[1] + 70e-12])
    margins = latch.latch_margins(time, enable(time, CLOSINGS), data, HALF)
    assert margins.closings == pytest.approx(CLOSINGS, abs=0.01 * PS)
    assert margins.setups == pytest.approx([30 * PS, PERIOD + 30 * PS, PERIOD - 70 * PS], abs=0.01 * PS)
    assert margins.holds == pytest.approx([PERIOD + 70 * PS, 70 * PS], abs=0.01 * PS)


def test_setup_and_hold_are_not_swapped():
    time = grid()
    data = toggles(time, [CLOSINGS[0] - 20e-12, CLOSINGS[0] + 45e-12])
    worst = latch.worst_latch_margins([(time, enable(time, CLOSINGS[:1]), data)], HALF)
    assert worst.setup == pytest.approx(20 * PS, abs=0.01 * PS)
    assert worst.hold == pytest.approx(45 * PS, abs=0.01 * PS)
    assert worst.closings == 1


def test_falling_data_edges_count_as_rising_ones_do():
    time = grid()
    for start in (0, 1):
        data = toggles(time, [CLOSINGS[0] - 25e-12, CLOSINGS[0] + 35e-12], start=start)
        worst = latch.worst_latch_margins([(time, enable(time, CLOSINGS[:1]), data)], HALF)
        assert worst.setup == pytest.approx(25 * PS, abs=0.01 * PS)
        assert worst.hold == pytest.approx(35 * PS, abs=0.01 * PS)


def test_the_enable_closes_on_its_falling_edge_not_its_rising_one():
    time = grid()
    data = toggles(time, [CLOSINGS[0] - 30e-12, CLOSINGS[0] + 40e-12])
    # inverted, the enable falls where it rose, 60 ps before the closing
    inverted = VDD - enable(time, CLOSINGS[:1])
    margins = latch.latch_margins(time, inverted, data, HALF)
    assert margins.closings == pytest.approx([CLOSINGS[0] - 60e-12], abs=0.01 * PS)
    assert margins.setups.size == 0
    assert margins.holds == pytest.approx([30 * PS], abs=0.01 * PS)


def test_worst_over_closings_in_both_orders():
    time = grid()
    tight_first = toggles(time, [CLOSINGS[0] - 12e-12, CLOSINGS[1] - 50e-12, CLOSINGS[2] + 15e-12])
    tight_last = toggles(time, [CLOSINGS[0] - 50e-12, CLOSINGS[1] - 12e-12, CLOSINGS[2] + 15e-12])
    for data in (tight_first, tight_last):
        worst = latch.worst_latch_margins([(time, enable(time, CLOSINGS), data)], HALF)
        assert worst.setup == pytest.approx(12 * PS, abs=0.01 * PS)


def test_worst_over_latches_in_both_orders():
    time = grid()
    closing = enable(time, CLOSINGS[:1])
    short_setup = (time, closing, toggles(time, [CLOSINGS[0] - 20e-12, CLOSINGS[0] + 90e-12]))
    short_hold = (time, closing, toggles(time, [CLOSINGS[0] - 40e-12, CLOSINGS[0] + 50e-12]))
    for latches in ([short_setup, short_hold], [short_hold, short_setup]):
        worst = latch.worst_latch_margins(latches, HALF)
        assert worst.setup == pytest.approx(20 * PS, abs=0.01 * PS)
        assert worst.hold == pytest.approx(50 * PS, abs=0.01 * PS)
        assert worst.closings == 2


def test_closings_before_start_are_left_out():
    time = grid()
    data = toggles(time, [CLOSINGS[0] - 5e-12, CLOSINGS[1] - 40e-12, CLOSINGS[1] + 60e-12])
    worst = latch.worst_latch_margins([(time, enable(time, CLOSINGS[:2]), data)], HALF, start=CLOSINGS[0] + 1e-12)
    assert worst.setup == pytest.approx(40 * PS, abs=0.01 * PS)
    assert worst.closings == 1


def test_an_enable_that_never_closes_fails():
    time = grid()
    data = toggles(time, [300e-12])
    with pytest.raises(ValueError, match="never falls"):
        latch.latch_margins(time, np.full_like(time, VDD), data, HALF)
    with pytest.raises(ValueError, match="never falls"):
        latch.latch_margins(time, enable(time, CLOSINGS), data, HALF, start=900e-12)


def test_data_that_never_crosses_fails():
    time = grid()
    with pytest.raises(ValueError, match="never crosses"):
        latch.worst_latch_margins([(time, enable(time, CLOSINGS), np.zeros_like(time))], HALF)
    # crossings on one side of every closing only
    with pytest.raises(ValueError, match="after"):
        latch.worst_latch_margins([(time, enable(time, CLOSINGS), toggles(time, [100e-12]))], HALF)


def test_not_a_number_fails():
    time = grid()
    data = toggles(time, [CLOSINGS[0] - 30e-12, CLOSINGS[1] + 70e-12])
    closing = enable(time, CLOSINGS)
    data[1000] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        latch.latch_margins(time, closing, data, HALF)
    with pytest.raises(ValueError, match="not finite"):
        latch.latch_margins(time, np.where(time > 500e-12, np.nan, closing), toggles(time, [300e-12]), HALF)
    with pytest.raises(ValueError, match="not finite"):
        latch.latch_margins(time, closing, toggles(time, [300e-12]), np.nan)


def test_no_latches_fails():
    with pytest.raises(ValueError, match="no latches"):
        latch.worst_latch_margins([], HALF)


# the post script on a file laid out as the framing deck writes it

NAMES = ["v(vdd)", "v(even_d)", "v(early_d)", "v(late_d)", "v(xeven_early.ck)", "v(xeven_late.ck)",
         "v(xearly.ck)", "v(xlate.ck)"]
STOP = 5906.25e-12


def framing_file(path, stop=STOP, nan_row=None):
    time = np.arange(0, stop + STEP / 2, STEP)
    closings = {name: [start + k * PERIOD for k in range(34)]
                for name, start in (("even", 700e-12), ("early", 680e-12), ("late", 720e-12))}
    columns = {
        "v(vdd)": np.full_like(time, VDD),
        # even_d 35 ps before its closings and 95 after; early_d 28 before and 110 after; late_d
        # 50 before and 24 after, each on its own deser4 pair's closings
        "v(even_d)": toggles(time, [closings["even"][k] + (-35e-12 if k % 2 == 0 else 95e-12) for k in range(0, 34, 3)]),
        "v(early_d)": toggles(time, [closings["early"][k] + (-28e-12 if k % 2 == 0 else 110e-12) for k in range(0, 34, 3)]),
        "v(late_d)": toggles(time, [closings["late"][k] + (-50e-12 if k % 2 == 0 else 24e-12) for k in range(1, 34, 3)]),
        "v(xeven_early.ck)": enable(time, closings["even"]),
        "v(xeven_late.ck)": enable(time, closings["even"]),
        "v(xearly.ck)": enable(time, closings["early"]),
        "v(xlate.ck)": enable(time, closings["late"]),
    }
    table = np.column_stack([time] + [columns[name] for name in NAMES])
    lines = [" ".join(f"{name:>17}" for name in ["time"] + NAMES)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in table]
    if nan_row is not None:
        fields = lines[nan_row].split()
        fields[2] = "nan"
        lines[nan_row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures, result.stderr


def test_post_prints_the_least_setup_and_hold(tmp_path):
    framing_file(tmp_path / "first_latch.txt")
    code, figures, _ = post(tmp_path)
    assert code == 0
    assert float(figures["first_latch_setup_ps"]) == pytest.approx(28, abs=0.02)
    assert float(figures["first_latch_hold_ps"]) == pytest.approx(24, abs=0.02)
    assert int(figures["first_latch_closings"]) == 4 * 34


def test_post_without_its_file_fails(tmp_path):
    code, figures, error = post(tmp_path)
    assert code != 0 and not figures
    assert "no such file" in error


def test_post_on_a_garbled_file_fails(tmp_path):
    framing_file(tmp_path / "first_latch.txt", nan_row=500)
    code, figures, _ = post(tmp_path)
    assert code != 0 and not figures


def test_post_on_a_run_cut_short_fails(tmp_path):
    framing_file(tmp_path / "first_latch.txt", stop=4000e-12)
    code, figures, error = post(tmp_path)
    assert code != 0 and not figures
    assert "ends at" in error


def test_post_without_its_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "first_latch" not in result.stdout
