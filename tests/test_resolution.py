from pathlib import Path

import numpy as np
import pytest

from measure import resolution
from measure.resolution import Decision

DECK = Path(__file__).resolve().parents[1] / "benches" / "char_slicer.sp"
VDD = 0.7
PERIOD = 156.25e-12
FIRST_EDGE = 57.5e-12
EDGE = 15e-12
STOP = 520e-12


def ramp_between(time, t_mid, start, stop, edge=EDGE):
    return start + (stop - start) * np.clip((time - t_mid + edge / 2) / edge, 0, 1)


def clock(time):
    """Rising crossings at FIRST_EDGE + k PERIOD, falling half a period later."""
    phase = np.mod(time - FIRST_EDGE + EDGE / 2, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    values = VDD * (rising - falling)
    return np.where(time < FIRST_EDGE - EDGE / 2, 0.0, values)


def edge(index):
    return FIRST_EDGE + index * PERIOD


def q_wave(time, rise_after, fall_after, rise_edge=1, fall_edge=2):
    """q low from the first edge, rising rise_after the rise edge and falling fall_after the fall edge."""
    values = ramp_between(time, edge(rise_edge) + rise_after, 0.0, VDD, 10e-12)
    return np.minimum(values, ramp_between(time, edge(fall_edge) + fall_after, VDD, 0.0, 10e-12))


def run_file(path, rise_after=40e-12, fall_after=30e-12, level=0.35, steps=(-0.02, 0.02, -0.02), **q_options):
    time = np.arange(0, STOP, 0.25e-12)
    data = np.full(time.size, level + steps[0])
    for index, (before, after) in enumerate(zip(steps, steps[1:]), start=1):
        data = np.where(time >= edge(index) - 40e-12, ramp_between(time, edge(index) - 40e-12, level + before,
                                                                    level + after), data)
    reference = np.full(time.size, level)
    columns = np.column_stack([time, clock(time), q_wave(time, rise_after, fall_after, **q_options), reference, data])
    np.savetxt(path, columns, header="time v(clk) v(q) v(ref) v(inp)", comments=" ", fmt="%.10e")
    return path


def test_decision_time_known_answer():
    time = np.arange(0, STOP, 0.25e-12)
    q = q_wave(time, 40e-12, 30e-12)
    assert resolution.decision_time(time, clock(time), q, VDD / 2, 1, 1) == pytest.approx(40e-12, abs=0.1e-12)
    assert resolution.decision_time(time, clock(time), q, VDD / 2, 2, -1) == pytest.approx(30e-12, abs=0.1e-12)


def test_decision_time_doubled_delay():
    time = np.arange(0, STOP, 0.25e-12)
    q = q_wave(time, 80e-12, 60e-12)
    assert resolution.decision_time(time, clock(time), q, VDD / 2, 1, 1) == pytest.approx(80e-12, abs=0.1e-12)
    assert resolution.decision_time(time, clock(time), q, VDD / 2, 2, -1) == pytest.approx(60e-12, abs=0.1e-12)


def test_decision_time_swapped_sign_or_edge_fails():
    time = np.arange(0, STOP, 0.25e-12)
    q = q_wave(time, 40e-12, 30e-12)
    with pytest.raises(ValueError, match="already low"):
        resolution.decision_time(time, clock(time), q, VDD / 2, 1, -1)
    with pytest.raises(ValueError, match="already high"):
        resolution.decision_time(time, clock(time), q, VDD / 2, 2, 1)
    # q rises a cycle late: no decision in the second edge's cycle
    late = q_wave(time, 40e-12, 30e-12, rise_edge=2, fall_edge=3)
    with pytest.raises(ValueError, match="no rising crossing"):
        resolution.decision_time(time, clock(time), late, VDD / 2, 1, 1)


def test_decision_time_needs_the_edge():
    time = np.arange(0, 300e-12, 0.25e-12)
    with pytest.raises(ValueError, match="rising clock edges"):
        resolution.decision_time(time, clock(time), np.zeros(time.size), VDD / 2, 2, -1)


def test_code_decision_reads_a_run(tmp_path):
    decision = resolution.code_decision(run_file(tmp_path / "run.txt", 45e-12, 35e-12, level=0.07), VDD)
    assert decision.level == pytest.approx(0.07)
    assert decision.rise == pytest.approx(45e-12, abs=0.1e-12)
    assert decision.fall == pytest.approx(35e-12, abs=0.1e-12)
    assert decision.worst == pytest.approx(45e-12, abs=0.1e-12)
    other = resolution.code_decision(run_file(tmp_path / "other.txt", 35e-12, 45e-12), VDD)
    assert other.worst == pytest.approx(45e-12, abs=0.1e-12)


@pytest.mark.parametrize("steps, match", [
    ((0.02, -0.02, 0.02), "expected \\+20 mV"),
    ((-0.04, 0.04, -0.04), "input 40.00 mV"),
    ((-0.02, 0.02, 0.02), "expected -20 mV"),
])
def test_code_decision_checks_the_input_steps(tmp_path, steps, match):
    with pytest.raises(ValueError, match=match):
        resolution.code_decision(run_file(tmp_path / "run.txt", steps=steps), VDD)


def test_code_decision_missing_or_garbled_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        resolution.code_decision(tmp_path / "absent.txt", VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(clk) v(q) v(ref) v(inp)\n 0 0 0 0.35 0.33\n 1e-12 0 x 0.35 0.33\n")
    with pytest.raises(ValueError, match="not a number"):
        resolution.code_decision(garbled, VDD)
    short = tmp_path / "short.txt"
    short.write_text(" time v(clk) v(q)\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(ValueError):
        resolution.code_decision(short, VDD)


def decisions(**worst_at):
    """Every 16th code and 127 at 40 ps, some codes set to a worse time (ps)."""
    codes = list(range(0, 128, 16)) + [127]
    result = {code: Decision(0.1, 40e-12, 39e-12) for code in codes}
    for name, picoseconds in worst_at.items():
        result[int(name[1:])] = Decision(0.1, 39e-12, picoseconds * 1e-12)
    return result


def test_span_figures_known_answer():
    figures = resolution.span_figures(decisions(c0=48, c64=46))
    assert figures["slicer_resolve_low_ps"] == pytest.approx(48)
    assert figures["slicer_resolve_high_ps"] == pytest.approx(46)
    assert figures["slicer_resolve_mid_ps"] == pytest.approx(46)
    assert figures["slicer_resolve_worst_code"] == 0


def test_span_figures_mid_span_is_in_the_upper_half():
    figures = resolution.span_figures(decisions(c0=45, c64=50))
    assert figures["slicer_resolve_low_ps"] == pytest.approx(45)
    assert figures["slicer_resolve_high_ps"] == pytest.approx(50)
    assert figures["slicer_resolve_worst_code"] == 64


def test_span_figures_worst_in_either_order():
    low_first = resolution.span_figures(decisions(c16=44, c127=52))
    assert (low_first["slicer_resolve_low_ps"], low_first["slicer_resolve_high_ps"]) == (pytest.approx(44),
                                                                                         pytest.approx(52))
    assert low_first["slicer_resolve_worst_code"] == 127
    high_first = resolution.span_figures(decisions(c16=52, c127=44))
    assert (high_first["slicer_resolve_low_ps"], high_first["slicer_resolve_high_ps"]) == (pytest.approx(52),
                                                                                           pytest.approx(44))
    assert high_first["slicer_resolve_worst_code"] == 16
    assert resolution.span_figures(decisions(c48=41))["slicer_resolve_mid_ps"] == pytest.approx(40)


def test_span_figures_takes_the_slower_decision():
    base = decisions()
    base[32] = Decision(0.2, 55e-12, 30e-12)
    assert resolution.span_figures(base)["slicer_resolve_low_ps"] == pytest.approx(55)
    base[32] = Decision(0.2, 30e-12, 55e-12)
    assert resolution.span_figures(base)["slicer_resolve_low_ps"] == pytest.approx(55)


@pytest.mark.parametrize("drop", [0, 64, 127])
def test_span_figures_needs_ends_and_middle(drop):
    partial = decisions()
    del partial[drop]
    with pytest.raises(ValueError, match=f"code {drop}"):
        resolution.span_figures(partial)


@pytest.mark.parametrize("bad", [Decision(0.1, 0.0, 40e-12), Decision(0.1, 40e-12, -1e-12),
                                 Decision(0.1, float("nan"), 40e-12)])
def test_span_figures_rejects_bad_times(bad):
    broken = decisions()
    broken[16] = bad
    with pytest.raises(ValueError, match="code 16"):
        resolution.span_figures(broken)


def test_deck_sweeps_both_ends_and_mid_span():
    codes = resolution.deck_codes(DECK.read_text())
    assert {0, 64, 127} <= set(codes)
    assert any(code < 64 for code in codes[1:])


@pytest.mark.parametrize("text, match", [
    ("tran 1p 520p\n", "0 'foreach code' loops"),
    ("foreach code 0 64\nforeach code 127\n", "2 'foreach code' loops"),
    ("foreach code 0 x 127\n", "not all integers"),
    ("foreach code 0 64 128\n", "distinct codes"),
    ("foreach code 0 64 64 127\n", "distinct codes"),
])
def test_deck_codes_garbled(text, match):
    with pytest.raises(ValueError, match=match):
        resolution.deck_codes(text)


def test_sweep_reads_every_code(tmp_path):
    for code, level in ((0, 0.07), (64, 0.35), (127, 0.62)):
        run_file(tmp_path / f"slicer_code_{code}.txt", 40e-12 + code * 0.1e-12, 30e-12, level=level)
    found = resolution.sweep(tmp_path, "foreach code 0 64 127\n", VDD)
    assert list(found) == [0, 64, 127]
    assert found[127].rise == pytest.approx(52.7e-12, abs=0.1e-12)
    assert found[64].level == pytest.approx(0.35)
    (tmp_path / "slicer_code_64.txt").unlink()
    with pytest.raises(ValueError, match="slicer_code_64.txt: no such file"):
        resolution.sweep(tmp_path, "foreach code 0 64 127\n", VDD)
