import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from measure import level_search

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("slicer_bench", ROOT / "benches" / "slicer.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
DAC = 0.07 + 0.7 / 160 * np.arange(128)


# mismatch

def test_mismatch_parameters_in_netlist_order():
    text = (CASES / "slicer_subckt.sp").read_text()
    assert bench.mismatch_parameters(text) == ["dv_nin1", "dv_nin2", "dv_ntail"]


def test_device_without_mismatch_fails():
    text = (CASES / "slicer_subckt.sp").read_text().replace(" delvtrand={dv_ntail}", "")
    with pytest.raises(ValueError, match="without its mismatch"):
        bench.mismatch_parameters(text)


def test_unused_mismatch_parameter_fails():
    text = (CASES / "slicer_subckt.sp").read_text().replace("dv_ntail=0", "dv_ntail=0 dv_spare=0")
    with pytest.raises(ValueError, match="declares"):
        bench.mismatch_parameters(text)


def test_missing_slicer_fails():
    text = (CASES / "slicer_subckt.sp").read_text().replace(".subckt slicer ", ".subckt comparator ")
    with pytest.raises(ValueError, match="no complete subcircuit"):
        bench.mismatch_parameters(text)


def test_mismatch_draws_are_fixed_and_sized():
    names = [f"dv_{index}" for index in range(40)]
    first = bench.mismatch(1001, names)
    assert first == bench.mismatch(1001, names)
    assert first != bench.mismatch(1002, names)
    draws = [value for seed in bench.MISMATCH_SEEDS for value in bench.mismatch(seed, names).values()]
    assert np.std(draws) == pytest.approx(0.010, rel=0.1)
    assert len(bench.MISMATCH_SEEDS) == len(set(bench.MISMATCH_SEEDS)) == 20


# cases

def test_cases_from_span():
    study = {case.name: case for case in bench.cases(VDD, DAC)}
    assert study["low_end"].low == pytest.approx(DAC[0] + 0.049)
    assert study["low_end"].high - study["low_end"].low == pytest.approx(0.2)
    assert study["high_end"].high == pytest.approx(DAC[-1] - 0.049)
    assert study["common_mode"].centre == pytest.approx(0.35)
    assert (study["gap_1um"].low, study["gap_1um"].high) == pytest.approx((0.14 / 0.735 * 0.7, 0.56 / 0.735 * 0.7))


def test_cases_follow_vdd():
    study = {case.name: case for case in bench.cases(0.735, DAC * 1.05)}
    assert (study["gap_1um"].low, study["gap_1um"].high) == pytest.approx((0.14, 0.56))
    assert study["common_mode"].high - study["common_mode"].low == pytest.approx(0.21)


def test_cases_outside_a_narrow_span_fail():
    with pytest.raises(ValueError, match="outside the span"):
        bench.cases(VDD, 0.14 + 0.42 / 128 * np.arange(128))


# figures

def test_threshold_error_sign():
    case = bench.Case("common_mode", 0.25, 0.45)
    assert bench.threshold_error(0.355, case) == pytest.approx(0.005)
    assert bench.threshold_error(0.345, case) == pytest.approx(-0.005)


def test_worst_keeps_sign_in_both_orders():
    assert bench.worst([0.003, -0.009, 0.008]) == -0.009
    assert bench.worst([0.008, -0.009, 0.003][::-1]) == -0.009
    assert bench.worst([0.009, -0.004]) == bench.worst([-0.004, 0.009]) == 0.009
    with pytest.raises(ValueError):
        bench.worst([])


def test_sample_std_known():
    assert bench.sample_std([0.01, -0.01]) == pytest.approx(0.01 * np.sqrt(2))
    with pytest.raises(ValueError):
        bench.sample_std([0.01])


def test_kick_through_three_points():
    shift = bench.kick([(0.57, 0.0018), (0.12, -0.0019), (0.35, -0.0001)])
    assert shift(0.12) == pytest.approx(-0.0019)
    assert shift(0.35) == pytest.approx(-0.0001)
    assert shift(0.57) == pytest.approx(0.0018)
    with pytest.raises(ValueError):
        bench.kick([(0.12, 0.0), (0.12, 0.001), (0.5, 0.0)])
    with pytest.raises(ValueError):
        bench.kick([(0.12, 0.0), (0.5, 0.0)])


def test_report_prints_every_figure_and_fails_on_a_missing_one():
    text = bench.report({"threshold_error_mv": 9.8765, "seeds": 20})
    assert text.splitlines() == ["threshold_error_mv = 9.877", "seeds = 20"]
    for value in (None, float("nan"), float("inf"), "9", True):
        with pytest.raises(ValueError, match="threshold_error_mv"):
            bench.report({"seeds": 20, "threshold_error_mv": value})


def test_forcing_failures():
    assert bench.forcing_failures(bench.Tests(forced=[(1, 1), (-1, 0), (1, 1)])) == 0
    assert bench.forcing_failures(bench.Tests(forced=[(1, 0), (-1, 0), (-1, 1)])) == 2


# search rule and windows

def test_predicted_flip_and_window():
    assert bench.predicted_flip(DAC, 0.3) == 52
    assert bench.predicted_flip(DAC, 0.01) == 0
    # eight codes, the predicted flip fourth from the bottom
    assert bench.window_start(52, bits=3) == 49
    assert bench.window_start(52, bits=4) == 45
    assert bench.window_start(2, bits=3) == 0
    assert bench.window_start(125, bits=3) == 120


def test_level_offset_between_codes():
    # flip between codes 52 and 53 for a level of 0.3 V: reference 0.29966 V, offset +0.34 mV
    assert bench.level_offset(DAC, 0.3, 52) == pytest.approx(0.3 - (DAC[52] + DAC[53]) / 2)


def emulate(segment, flip, start=0.0):
    """Inputs and decisions of the search that the deck runs, for a slicer flipping at flip."""
    value, inputs, decisions = start, [], []
    for number in range(segment.tests):
        decision = int(value > flip) if segment.kind == "input" else int(flip > value)
        inputs.append(value)
        decisions.append(decision)
        if number < segment.tests - 1:
            size = segment.steps[number]
            value += -size if decision == (segment.kind == "input") else size
    return inputs, decisions


@pytest.mark.parametrize("flip", [0.0001, -0.0213, 0.0501, -0.0629])
def test_raw_search_finds_flip_to_resolution(flip):
    segment = bench.input_segment(bench.RAW_WINDOW)
    assert segment.tests == 9 and segment.steps[0] == pytest.approx(0.032)
    inputs, decisions = emulate(segment, flip)
    found = bench.flip(bench.Tests(inputs, decisions))
    assert abs(found - flip) <= bench.RESOLUTION / 2


@pytest.mark.parametrize("flip", [0.0002, -0.0313, 0.0617])
def test_seed_search_finds_flip_to_its_resolution(flip):
    segment = bench.input_segment(bench.RAW_WINDOW, resolution=bench.SEED_RESOLUTION)
    assert segment.tests == 8 and segment.steps[-1] == pytest.approx(0.0005)
    inputs, decisions = emulate(segment, flip)
    found = bench.flip(bench.Tests(inputs, decisions), bench.SEED_RESOLUTION)
    assert abs(found - flip) <= bench.SEED_RESOLUTION / 2
    assert bench.input_segment(bench.THRESHOLD_WINDOW, resolution=bench.SEED_RESOLUTION).tests == 5


def test_retries_grouped_by_count():
    groups = bench.retries({0: [], 1: [3], 2: [0, 5], 3: [6], 4: []})
    assert groups == {1: [(1, [3]), (3, [6])], 2: [(2, [0, 5])]}
    assert bench.retries({0: [], 1: []}) == {}


def test_search_beyond_window_is_clipped():
    segment = bench.input_segment(bench.THRESHOLD_WINDOW)
    inputs, decisions = emulate(segment, 0.009)
    with pytest.raises(level_search.ClippedSearch):
        bench.flip(bench.Tests(inputs, decisions))


@pytest.mark.parametrize("flip", [45.5, 47.5, 58.5])
def test_code_window_search_finds_flip(flip):
    segment = bench.code_segment(bench.CODE_WINDOW_BITS)
    start = bench.window_start(int(flip) + 2)
    inputs, decisions = emulate(segment, flip, start + 2 ** (bench.CODE_WINDOW_BITS - 1))
    assert level_search.flip_code(inputs, decisions) == int(flip)
    # a flip further from the predicted one than half the window lies outside it
    half = 2 ** (bench.CODE_WINDOW_BITS - 1)
    for miss in (-half - 2, half + 2):
        start = bench.window_start(int(flip) + miss)
        inputs, decisions = emulate(segment, flip, start + 2 ** (bench.CODE_WINDOW_BITS - 1))
        with pytest.raises(level_search.ClippedSearch):
            level_search.flip_code(inputs, decisions)


def test_full_code_search_is_the_seven_step_rule():
    segment = bench.code_segment(level_search.BITS)
    inputs, decisions = emulate(segment, 52.5, 64)
    assert inputs == [64, 32, 48, 56, 52, 54, 53]
    assert level_search.search(lambda code: int(code <= 52)).code == level_search.flip_code(inputs, decisions)


# deck

def corners(text, name):
    """(times in ps, values) of a pwl source of the deck."""
    line = re.search(rf"^V{name} {name} 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return np.array([float(value[:-1]) for value in line[0::2]]), np.array([float(value) for value in line[1::2]])


def step_areas(text, cycles):
    """Integral of the step source over each cycle's move, in volts of the integrator."""
    times, values = corners(text, "step")
    areas = []
    for cycle in range(len(cycles)):
        start = bench.cycle_start(cycle)
        inside = (times >= start + bench.LOW_PS) & (times <= start + bench.MOVE_END_PS)
        areas.append(np.trapezoid(values[inside], times[inside]) / bench.STEP_AREA_PS if inside.any() else 0.0)
    return areas


def test_deck_steps_match_the_searches():
    segments = [bench.input_segment(bench.THRESHOLD_WINDOW), bench.input_segment(0.001, preset=-1),
                bench.code_segment(4)]
    unit = bench.Unit({"dv_nin1": 0.001}, [0.35, 0.35, 0.3], [0.35, 0.35, 0.0], start=[0, 0, 40], table=DAC)
    text, cycles = bench.deck_text("t", [], VDD, segments, [unit])
    areas = step_areas(text, cycles)
    # input searches step down after a 1, code searches up
    expected = [-0.004, -0.002, -0.001, -0.0005, -0.00025, 0,
                0, -0.0005, 0, -0.00025, 0, 0,
                0.04, 0.02, 0.01, 0]
    assert areas == pytest.approx(expected, abs=1e-12)
    gain = float(re.search(r"^Bacc0 0 acc0 i=([\d.e+-]+)\*v\(step\)\*\(v\(seen0\)>0\?1:-1\)", text, re.M).group(1))
    assert gain * bench.STEP_AREA_PS * 1e-12 / 1e-12 == pytest.approx(1.0)
    assert [role for _, role, _ in cycles] == ["test"] * 6 + ["preset", "test"] * 3 + ["test"] * 4
    assert "Xdac" not in text and "pwl(v(acc0), 0, 0.07," in text


def test_deck_gives_each_unit_its_own_clock_resistor():
    segments = [bench.input_segment(bench.NOMINAL_WINDOW)]
    units = [bench.Unit({}, [0.35], [0.35]) for _ in range(3)]
    text, _ = bench.deck_text("t", [], VDD, segments, units)
    resistors = re.findall(r"^Rclock(\d) clock_source (clk\d) (\d+)$", text, re.M)
    assert resistors == [("0", "clk0", "200"), ("1", "clk1", "200"), ("2", "clk2", "200")]
    pins = re.findall(r"^Xslicer(\d) inp\d inn\d (clk\d) ", text, re.M)
    assert pins == [("0", "clk0"), ("1", "clk1"), ("2", "clk2")]
    assert not re.search(r"\sclk\s", text)


def test_deck_reads_on_the_written_grid():
    # the held decision and the inputs are read at instants that the linearized output holds
    for cycle in range(40):
        for instant in (bench.cycle_start(cycle) + bench.HELD_PS, bench.cycle_start(cycle) + bench.INPUT_PS):
            assert instant / bench.GRID_PS == pytest.approx(round(instant / bench.GRID_PS), abs=1e-9)
    # the decision once the clock is low; the inputs after the last move and before the next
    assert bench.LOW_PS <= bench.HELD_PS < bench.PERIOD_PS
    assert bench.MOVE_END_PS - bench.PERIOD_PS < bench.INPUT_PS < bench.LOW_PS


def test_deck_sources_turn_only_on_clock_corners_and_moves():
    segments = [bench.input_segment(bench.THRESHOLD_WINDOW), bench.input_segment(0.001, preset=1),
                bench.code_segment(3)]
    unit = bench.Unit({"dv_nin1": 0.001}, [0.35, 0.3, 0.3], [0.35, 0.35, 0.0], start=[0, 0, 40], table=DAC)
    text, cycles = bench.deck_text("t", [], VDD, segments, [unit])
    allowed = {0.0, bench.EDGE_PS, bench.PERIOD_PS / 2, bench.LOW_PS, bench.MOVE_PEAK_PS, bench.MOVE_END_PS}
    for name in ("step", "reset", "mode", "force", "base_p0", "base_n0", "target0"):
        times, _ = corners(text, name)
        late = times[times > bench.FIRST_CYCLE_PS]
        assert late.size, name
        phases = {round((value - bench.FIRST_CYCLE_PS) % bench.PERIOD_PS, 6) for value in late}
        assert phases <= allowed, (name, phases - allowed)
    # the decision is followed while the clock source is high
    assert "Bsample sample 0 v=v(clock_source)/{vdd}" in text
    assert "*v(sample)" in re.search(r"^Bseen0 .*$", text, re.M).group(0)


def test_deck_forces_decisions_with_sign():
    segments = [bench.input_segment(0.001, preset=-1)]
    text, cycles = bench.deck_text("t", [], VDD, segments, [bench.Unit({}, [0.35], [0.35])])
    line = re.search(r"^Vforce force 0 pwl\((.*)\)$", text, re.M).group(1).split()
    values = [float(value) for value in line[1::2]]
    assert min(values) == -1 and max(values) == 0
    # the first test's forced decision comes from the start
    assert values[0] == -1
    assert f"+{bench.PRESET_VOLTS:g}*v(force)" in text


def test_deck_with_ref_dac_sets_code_pins():
    segments = [bench.input_segment(bench.NOMINAL_WINDOW)]
    text, _ = bench.deck_text("t", [], VDD, segments, [bench.Unit({}, [DAC[69]], [], dac_code=69)])
    pins = {int(bit): float(value) for bit, value in re.findall(r"^Vcode0_(\d) code0_\d 0 (\S+)$", text, re.M)}
    assert pins == {0: VDD, 1: 0, 2: VDD, 3: 0, 4: 0, 5: 0, 6: VDD}


def test_schedule_rejects_bad_segments():
    with pytest.raises(ValueError, match="steps"):
        bench.schedule([bench.Segment("input", 3, [0.01])])
    with pytest.raises(ValueError, match="kind"):
        bench.schedule([bench.Segment("output", 1, [])])
    with pytest.raises(ValueError, match="forced decision"):
        bench.schedule([bench.Segment("code", 1, [], preset=1)])
    with pytest.raises(ValueError, match="forced decision"):
        bench.schedule([bench.Segment("input", 1, [], preset=2)])


# search readout

def write_search(path, cycles, decisions, inputs, codes, held_at=None, changed_at=None):
    """wrdata file of one unit: the held decision, drive, acc and q's side while the clock is low."""
    time = np.arange(0, bench.cycle_start(len(cycles)) + 1, 0.5)
    held = np.zeros_like(time)
    drive = np.zeros_like(time)
    acc = np.zeros_like(time)
    final = np.zeros_like(time)
    for cycle in range(len(cycles)):
        start = bench.cycle_start(cycle)
        held[(time >= start + 70) & (time < start + bench.PERIOD_PS + 70)] = 2 * decisions[cycle] - 1
        side = -1 if changed_at == cycle else 1
        final[(time >= start + 90) & (time < start + bench.PERIOD_PS + 90)] = side * (2 * decisions[cycle] - 1)
        kept = (time >= start - bench.PERIOD_PS + bench.MOVE_END_PS) & (time < start + bench.MOVE_END_PS)
        drive[kept] = inputs[cycle]
        acc[kept] = codes[cycle] * bench.CODE_VOLTS
    if held_at is not None:
        cycle, value = held_at
        held[np.abs(time - bench.cycle_start(cycle) - bench.HELD_PS) < 3] = value
    columns = np.column_stack([time * 1e-12, held, time * 1e-12, drive, time * 1e-12, acc, time * 1e-12, final])
    np.savetxt(path, columns)


def readout_case():
    segments = [bench.Segment("input", 2, [0.004]), bench.Segment("input", 1, [], preset=1), bench.code_segment(2)]
    cycles = bench.schedule(segments)
    decisions = [1, 0, 1, 1, 1, 0]
    inputs = [0.35, 0.346, 0.3475, 0.3485, 0.3, 0.3]
    codes = [0, 0, 0, 0, 41, 42]
    return segments, cycles, decisions, inputs, codes


def read(tmp_path, case, **changes):
    segments, cycles, decisions, inputs, codes = case
    write_search(tmp_path / "search.txt", cycles, decisions, inputs, codes, **changes)
    return bench.read_search(tmp_path / "search.txt", segments, cycles, [None])[0]


def test_read_search_known(tmp_path):
    tests = read(tmp_path, readout_case())
    assert tests[0].inputs == pytest.approx([0.35, 0.346])
    assert tests[0].decisions == [1, 0]
    assert tests[1].forced == [(1, 1)] and tests[1].inputs == pytest.approx([0.3485])
    assert bench.forcing_failures(tests[1]) == 0
    assert (tests[2].inputs, tests[2].decisions) == ([41, 42], [1, 0])
    assert level_search.flip_code(tests[2].inputs, tests[2].decisions) == 41


def test_read_search_failed_forcing(tmp_path):
    case = readout_case()
    case[2][2] = 0
    tests = read(tmp_path, case)
    assert tests[1].forced == [(1, 0)]
    assert bench.forcing_failures(tests[1]) == 1


def test_read_search_late_decision_read_by_side(tmp_path):
    tests = read(tmp_path, readout_case(), held_at=(1, -0.5))
    assert tests[0].decisions == [1, 0] and tests[0].marginal == 1
    tests = read(tmp_path, readout_case(), held_at=(1, -0.95))
    assert tests[0].decisions == [1, 0] and tests[0].marginal == 0


def test_read_search_decision_changed_after_the_clock_fell(tmp_path):
    tests = read(tmp_path, readout_case())
    assert [test.changed for test in tests] == [0, 0, 0]
    tests = read(tmp_path, readout_case(), changed_at=3)
    # the held decision stays the one taken while the clock was high
    assert tests[1].forced == [(1, 1)] and tests[1].decisions == [1]
    assert [test.changed for test in tests] == [0, 1, 0]


def test_read_search_code_between_codes(tmp_path):
    case = readout_case()
    case[4][5] = 41.5
    with pytest.raises(RuntimeError, match="not a code"):
        read(tmp_path, case)


def test_read_search_garbled(tmp_path):
    segments, cycles, decisions, inputs, codes = readout_case()
    write_search(tmp_path / "search.txt", cycles, decisions, inputs, codes)
    text = (tmp_path / "search.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "search.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        bench.read_search(tmp_path / "search.txt", segments, cycles, [None])
    with pytest.raises(ValueError, match="no such file"):
        bench.read_search(tmp_path / "absent.txt", segments, cycles, [None])


def test_read_search_short_run(tmp_path):
    segments, cycles, decisions, inputs, codes = readout_case()
    write_search(tmp_path / "search.txt", cycles[:4], decisions[:4], inputs[:4], codes[:4])
    with pytest.raises(ValueError, match="outside the waveform"):
        bench.read_search(tmp_path / "search.txt", segments, cycles, [None])


# dac table

def write_table(path, levels, labels=None):
    labels = labels or [f"code {code}" for code in range(len(levels))]
    path.write_text("".join(f"{label}\nlevel = {level:.10e}\n" for label, level in zip(labels, levels)))


def test_dac_table_known(tmp_path):
    write_table(tmp_path / "dac.txt", DAC)
    assert bench.read_dac_table(tmp_path / "dac.txt") == pytest.approx(DAC, abs=1e-11)


def test_dac_table_not_rising_fails(tmp_path):
    levels = DAC.copy()
    levels[31] = levels[30]
    write_table(tmp_path / "dac.txt", levels)
    with pytest.raises(ValueError, match="rise"):
        bench.read_dac_table(tmp_path / "dac.txt")


def test_dac_table_codes_out_of_order_fail(tmp_path):
    labels = [f"code {code}" for code in range(128)]
    labels[5], labels[6] = labels[6], labels[5]
    write_table(tmp_path / "dac.txt", DAC, labels)
    with pytest.raises(ValueError, match="is not code 5"):
        bench.read_dac_table(tmp_path / "dac.txt")


def test_dac_table_short_or_garbled_fails(tmp_path):
    write_table(tmp_path / "dac.txt", DAC[:127])
    with pytest.raises(ValueError, match="lines"):
        bench.read_dac_table(tmp_path / "dac.txt")
    write_table(tmp_path / "dac.txt", DAC)
    text = (tmp_path / "dac.txt").read_text().replace("level = 7.0", "level = x7.0", 1)
    (tmp_path / "dac.txt").write_text(text)
    with pytest.raises(ValueError, match="is not code 0"):
        bench.read_dac_table(tmp_path / "dac.txt")
    with pytest.raises(ValueError, match="no such file"):
        bench.read_dac_table(tmp_path / "absent.txt")


# log

def test_run_fails_on_abort(tmp_path, monkeypatch):
    class Done:
        returncode = 0

    def fake(command, cwd, stdout, **_):
        stdout.write("doAnalyses: TRAN:  Timestep too small; time = 1e-9\nrun simulation(s) aborted\n")
        return Done()

    monkeypatch.setattr(bench.subprocess, "run", fake)
    with pytest.raises(RuntimeError, match="too small"):
        bench.run(tmp_path, "deck", "title\n")


def test_run_fails_on_exit_status(tmp_path, monkeypatch):
    class Done:
        returncode = 1

    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(RuntimeError, match="exited 1"):
        bench.run(tmp_path, "deck", "title\n")
