import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402

TRAINED = """model: params.txt, spread seed 20250613, 4 steps a UI, launch 19.56 ps before the trip crossing
wake_words = 88
steer_words = 2782
status = ffff00a8
search_wait_words = 16
bit  0 steer 1 vref  61  61 deskew 45 45 strobe 0 slip 14 delay 0 flags 00000 errors 0 separations 72 104 106
cold_training_us = 6.094
active_entry_words = 20
warm_wake_words = 10
active_entry_words = 40
failures = 0
- tb/train_tb.sv:511: Verilog $finish
"""

FAILED = """status = 00000c4c
search_wait_words = 16
cold_training_us: no value, training failed
bit  0 steer 1 vref  64  64 deskew  0  0 strobe 0 slip  0 delay 0 flags 00000 errors 0 separations 0 0 0
failures = 0
"""

FLAGGED = TRAINED.replace("cold_training_us = 6.094", "cold_training_us: no value, bits end flagged")

TRAINED_CASE = logic.Case("binding", "params.txt")
FAILED_CASE = logic.Case("no_clock", "params.txt", ("+no_clock", "+expect_fail"), "failed")
ENDED_CASE = logic.Case("offset30um", "params.txt", ("+may_fail",), "ended")


def test_known_output_parses():
    figures, fails, notes = logic.read_run(TRAINED)
    assert figures == {"failures": 0, "cold_training_us": 6.094, "warm_wake_words": 10, "search_wait_words": 16}
    assert fails == [] and notes == []
    assert logic.judge(TRAINED_CASE, TRAINED, 0) == (True, "trained in 6.094 us, warm wake 10 words")


def test_failed_training_is_what_a_failing_case_expects():
    assert logic.judge(FAILED_CASE, FAILED, 0)[0]
    assert not logic.judge(FAILED_CASE, TRAINED, 0)[0]
    assert logic.judge(TRAINED_CASE, FAILED, 0) == (False, "training did not succeed")


def test_an_ending_case_takes_either_end_but_no_hang():
    assert logic.judge(ENDED_CASE, TRAINED, 0)[0]
    assert logic.judge(ENDED_CASE, FAILED, 0)[0]
    assert logic.judge(ENDED_CASE, FLAGGED, 0) == (True, "trained with bits flagged, warm wake 10 words")
    hung = FAILED.replace("cold_training_us: no value, training failed",
                          "cold_training_us: no value, training did not end within the bench's limit")
    hung = hung.replace("failures = 0", "FAIL training did not end\nfailures = 1")
    assert logic.judge(ENDED_CASE, hung, 0) == (False, "training did not end")


def test_no_verdict_fails():
    text = TRAINED.replace("failures = 0\n", "")
    assert logic.judge(TRAINED_CASE, text, 0) == (False, "no verdict")
    assert logic.judge(TRAINED_CASE, "", 0) == (False, "no verdict")


@pytest.mark.parametrize("line", ["failures = 0x", "failures = ", "failures=0", "failures = -1", "failures = 0 0"])
def test_garbled_verdict_fails(line):
    text = TRAINED.replace("failures = 0", line)
    passed, why = logic.judge(TRAINED_CASE, text, 0)
    assert not passed and "garbled" in why


def test_garbled_or_repeated_figure_fails():
    assert not logic.judge(TRAINED_CASE, TRAINED.replace("warm_wake_words = 10", "warm_wake_words = ten"), 0)[0]
    assert not logic.judge(TRAINED_CASE, TRAINED.replace("cold_training_us = 6.094", "cold_training_us = 6.0.9"), 0)[0]
    passed, why = logic.judge(TRAINED_CASE, TRAINED + "failures = 0\n", 0)
    assert not passed and "twice" in why


def test_a_crash_or_a_hang_fails_whatever_it_printed():
    text = TRAINED + "[60000000000] %Fatal: train_tb.sv:503: no verdict within 60 us of simulated time\n"
    passed, why = logic.judge(TRAINED_CASE, text, 1)
    assert not passed and "no verdict within 60 us" in why
    assert logic.judge(TRAINED_CASE, TRAINED, -9) == (False, "exit -9, no verdict")


def test_fail_lines_fail_and_must_match_the_count():
    text = TRAINED.replace("failures = 0", "FAIL bit 3 flags 00010, expected exactly 00000\nFAIL active: 3 good and 2 bad words\nfailures = 2")
    assert logic.judge(TRAINED_CASE, text, 0) == (False, "bit 3 flags 00010, expected exactly 00000 and 1 more")
    text = TRAINED.replace("failures = 0", "failures = 1")
    assert logic.judge(TRAINED_CASE, text, 0) == (False, "failures = 1 but 0 FAIL lines")


def test_warm_wake_limit_is_32_words():
    assert logic.judge(TRAINED_CASE, TRAINED.replace("warm_wake_words = 10", "warm_wake_words = 32"), 0)[0]
    passed, why = logic.judge(TRAINED_CASE, TRAINED.replace("warm_wake_words = 10", "warm_wake_words = 33"), 0)
    assert not passed and "33 words" in why
    assert logic.judge(TRAINED_CASE, TRAINED.replace("warm_wake_words = 10\n", ""), 0) == (False, "no warm wake")


def test_a_case_with_a_missed_wake_allows_its_own_wake_limit():
    missed = logic.Case("warm_wake_miss", "params.txt", wake_most=48)
    text = TRAINED.replace("warm_wake_words = 10", "warm_wake_words = 40")
    assert logic.judge(missed, text, 0)[0]
    assert not logic.judge(TRAINED_CASE, text, 0)[0]
    passed, why = logic.judge(missed, TRAINED.replace("warm_wake_words = 10", "warm_wake_words = 49"), 0)
    assert not passed and "over 48" in why


def test_sequence_cases_are_listed_once():
    names = [case.name for case in logic.cases()]
    assert len(names) == len(set(names))
    for name in ("train_again2", "train_again5", "train_again10", "steer_timeout", "deskew_timeout_override",
                 "first_word_marker", "warm_wake_miss", "cold_entry_miss", "long_idle"):
        assert name in names


def test_trained_and_failed_at_once_fails():
    assert not logic.judge(ENDED_CASE, TRAINED + "cold_training_us: no value, training failed\n", 0)[0]
    neither = TRAINED.replace("cold_training_us = 6.094\n", "")
    assert logic.judge(ENDED_CASE, neither, 0) == (False, "neither trained nor failed")


def test_tool_figures():
    assert logic.read_figure("output_bits = 1990\nreset_unknowns = 0\n", "reset_unknowns") == 0
    assert logic.read_figure("synthesis_failures = 2\n", "synthesis_failures") == 2
    for text in ("", "reset_unknowns = x\n", "reset_unknowns = 0\nreset_unknowns = 0\n", "reset_unknowns =\n"):
        with pytest.raises(logic.OutputError):
            logic.read_figure(text, "reset_unknowns")


RESET = """tx_release_tx_clk_cycles = 1000
rx_release_rx_clk_cycles = 7983
rx_release_ctl_clk_cycles = 1000
output_bits = 1031
reset_unknowns_held = 0
reset_unknowns_tx_released = 0
reset_unknowns_rx_released = 0
reset_unknowns = 0
tb/reset_tb.sv:169: $finish called at 5722510 (1ps)
"""


def test_reset_log_reads():
    assert logic.read_reset(RESET) == 0


def test_reset_unknowns_after_release_count():
    text = RESET.replace("reset_unknowns_rx_released = 0", "rx released: 3 unknown bits in rx_logic's outputs\n"
                         "reset_unknowns_rx_released = 3").replace("reset_unknowns = 0", "reset_unknowns = 3")
    assert logic.read_reset(text) == 3
    text = RESET.replace("reset_unknowns_tx_released = 0", "reset_unknowns_tx_released = 2")
    assert logic.read_reset(text.replace("reset_unknowns = 0", "reset_unknowns = 2")) == 2


@pytest.mark.parametrize("name", logic.RESET_CHECKS + logic.RESET_CYCLES + ("output_bits", "reset_unknowns"))
def test_reset_figure_missing_repeated_or_garbled_fails(name):
    line = next(line for line in RESET.splitlines() if line.startswith(name + " "))
    for text in (RESET.replace(line + "\n", ""), RESET + line + "\n", RESET.replace(line, name + " = x")):
        with pytest.raises(logic.OutputError):
            logic.read_reset(text)


def test_reset_sum_must_match():
    with pytest.raises(logic.OutputError, match="sum"):
        logic.read_reset(RESET.replace("reset_unknowns_rx_released = 0", "reset_unknowns_rx_released = 4"))
    with pytest.raises(logic.OutputError, match="sum"):
        logic.read_reset(RESET.replace("reset_unknowns = 0", "reset_unknowns = 1"))


@pytest.mark.parametrize("name", logic.RESET_CYCLES)
def test_short_release_fails(name):
    line = next(line for line in RESET.splitlines() if line.startswith(name + " "))
    assert logic.read_reset(RESET.replace(line, f"{name} = 1000")) == 0
    with pytest.raises(logic.OutputError, match="fewer than 1000"):
        logic.read_reset(RESET.replace(line, f"{name} = 999"))


def test_stale_binary(tmp_path):
    source, binary = tmp_path / "a.sv", tmp_path / "train"
    source.write_text("module a; endmodule\n")
    assert logic.stale_by(binary, [source]) == [binary]
    binary.write_text("")
    now = time.time()
    os.utime(source, (now - 10, now - 10))
    os.utime(binary, (now, now))
    assert logic.stale_by(binary, [source]) == []
    os.utime(source, (now + 10, now + 10))
    assert logic.stale_by(binary, [source]) == [source]


def test_cases_cover_the_review():
    cases = logic.cases()
    names = [case.name for case in cases]
    assert len(names) == len(set(names))
    assert {"odd_skew-20ps", "odd_skew-5ps", "odd_skew+5ps", "odd_skew+20ps", "no_clock", "offset20um",
            "offset30um", "offset45um", "no_coupling", "jitter_ss_cold", "jitter_ff_hot", "marker_data"} <= set(names)
    phases = [case.phases for case in cases if case.outcome == "trained"]
    assert sorted(set(phases)) == [(tx, rx) for tx in range(4) for rx in range(4)]
    assert sorted(phases[:16]) == [(tx, rx) for tx in range(4) for rx in range(4)]
    for case in cases:
        if case.name.startswith("align_"):
            assert case.name == f"align_tx{case.phases[0]}_rx{case.phases[1]}"
    assert all(case.outcome in ("trained", "failed", "ended") for case in cases)
    for case in cases:
        assert (logic.CASES / case.params).is_file(), case.params


def generator():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
    import logic_params
    return logic_params


def test_odd_skew_follows_the_even_slicer():
    logic_params = generator()
    values = {f"bit{bit}_skew_{side}_ps": 3.0 * bit + (side == "odd") for bit in range(1, 16) for side in ("even", "odd")}
    values["vdd_v"] = 0.7
    skewed = logic_params.odd_skew(values, -20)
    assert skewed["bit1_skew_odd_ps"] == 3.0 - 20 and skewed["bit15_skew_odd_ps"] == 45.0 - 20
    assert skewed["bit15_skew_even_ps"] == 45.0 and skewed["vdd_v"] == 0.7
    assert values["bit1_skew_odd_ps"] == 4.0


def test_far_offsets_are_measured_as_their_mirror(monkeypatch):
    logic_params = generator()
    calls = []

    def plate(folder, vdd, geometry):
        calls.append(geometry)
        return {f"plate_k_seg{segment}": 0.01 * segment for segment in range(6)} | {"plate_tau_ps": 2e4}
    monkeypatch.setattr(logic_params.characterise, "plate", plate)
    near = logic_params.plate(None, 0.7, (1.5, 30.0))
    far = logic_params.plate(None, 0.7, (1.5, 45.0))
    assert calls == [(1.5, 30.0), (1.5, -45.0)]
    assert near["plate_k_seg0"] == 0.0 and near["plate_k_seg5"] == 0.05
    assert far["plate_k_seg0"] == 0.05 and far["plate_k_seg5"] == 0.0 and far["plate_k_seg2"] == 0.03
    assert far["plate_tau_ps"] == 2e4


def test_generated_names():
    logic_params = generator()
    assert logic_params.name_of("tt", (1.5, 8.75)) == "tt_gap1.5um_offset8.75um.txt"
    assert logic_params.name_of("tt", (1.5, 8.75), "_odd_skew-5ps") == "tt_gap1.5um_offset8.75um_odd_skew-5ps.txt"
    names = {case.params for case in logic.cases()}
    made = {logic_params.name_of("tt", geometry) for geometry in logic_params.PLATE_STEPS["tt"]}
    made |= {logic_params.name_of(corner, logic_params.BINDING) for corner in logic_params.CORNERS}
    made |= {logic_params.name_of("tt", logic_params.NOMINAL)}
    made |= {logic_params.name_of("tt", logic_params.BINDING, f"_odd_skew{skew:+d}ps") for skew in logic_params.ODD_SKEWS_PS}
    assert names <= made


def test_generated_files_say_where_they_come_from():
    for path in sorted(logic.CASES.glob("*.txt")):
        first = path.read_text().splitlines()[0]
        corner = path.name.split("_gap")[0]
        assert first == (f"# generated by tb/logic_params.py from a characterisation at {corner} on the netlists "
                         "of the tree at generation; not to be edited")
