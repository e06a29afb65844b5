import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import assertions  # noqa: E402
import logic  # noqa: E402

FIRED = """model: params.txt, spread seed 20250613, 8 steps a UI
wake_words = 88
[7142118000] %Error: rx_lane.sv:579: Assertion failed in train_tb.u_rx.gen_lane[5].u_lane.flagged_out_of_service: \
bit 5 in service with flags 100000
%Error: rx_lane.sv:579: Verilog $stop
Aborting...
"""

OTHER = """wake_words = 88
[3689713000] %Error: rx_sequencer.sv:246: Assertion failed in train_tb.u_rx.u_sequencer.stage_left_by_event: \
sequencer left 3 with its request neither done nor timed out
%Error: rx_sequencer.sv:246: Verilog $stop
"""

PATCH = """Deliberate test bug: rx_lane leaves a flagged bit in service.

assertion: flagged_out_of_service
case: warm_wake_miss

--- a/rtl/rx_lane.sv
+++ b/rtl/rx_lane.sv
@@ -432,7 +432,6 @@
"""


def write(folder, text):
    log = folder / "case.log"
    log.write_text(text)
    return log


def test_label_in_an_assertion_failure_fires(tmp_path):
    assert assertions.judge(write(tmp_path, FIRED), "flagged_out_of_service") == (True, "fired")


def test_bare_assertion_failure_fires(tmp_path):
    text = ("[55] %Error: rx_engine.sv:616: Assertion failed in train_tb.u_rx.u_engine.settle_in_wake: "
            "'assert' failed.\n")
    assert assertions.judge(write(tmp_path, text), "settle_in_wake")[0]


def test_label_in_an_ordinary_line_does_not_fire(tmp_path):
    text = "flagged_out_of_service\n%Error: bench stopped near flagged_out_of_service\nfailures = 0\n"
    assert assertions.judge(write(tmp_path, text), "flagged_out_of_service") == (False, "no assertion failed")


def test_another_assertion_does_not_count(tmp_path):
    passed, why = assertions.judge(write(tmp_path, OTHER), "request_tag_step")
    assert not passed and why == "stage_left_by_event fired instead"


def test_label_must_match_whole(tmp_path):
    text = FIRED.replace("flagged_out_of_service:", "flagged_out_of_service_late:")
    assert not assertions.judge(write(tmp_path, text), "flagged_out_of_service")[0]
    assert not assertions.judge(write(tmp_path, OTHER), "stage_left")[0]


def test_empty_or_missing_log_fails(tmp_path):
    passed, why = assertions.judge(write(tmp_path, ""), "flagged_out_of_service")
    assert not passed and why.startswith("empty log")
    passed, why = assertions.judge(tmp_path / "none.log", "flagged_out_of_service")
    assert not passed and why.startswith("no log")


def test_header_gives_assertion_and_case(tmp_path):
    patch = tmp_path / "bug.patch"
    patch.write_text(PATCH)
    assert assertions.read_header(patch) == ("flagged_out_of_service", "warm_wake_miss")


@pytest.mark.parametrize("text", [
    PATCH.replace("Deliberate test bug:", "Test bug:"),
    PATCH.replace("case: warm_wake_miss\n", ""),
    PATCH.replace("case: warm_wake_miss\n", "case: warm_wake_miss\ncase: binding\n"),
    PATCH.replace("assertion: flagged_out_of_service\n", "") + "assertion: flagged_out_of_service\n",
    "",
])
def test_bad_header_fails(tmp_path, text):
    patch = tmp_path / "bug.patch"
    patch.write_text(text)
    with pytest.raises(ValueError):
        assertions.read_header(patch)


def test_committed_patches_name_known_cases():
    names = {case.name for case in logic.cases()}
    patches = sorted(assertions.PATCHES.glob("*.patch"))
    assert patches
    for patch in patches:
        _, case = assertions.read_header(patch)
        assert case in names, patch.name
