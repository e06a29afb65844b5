import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wire2  # noqa: E402

SIM = """\
framing tt wire_scale=2.0: framing_errors=0, framing_points=16, settle_ps_max=408, cpu_seconds=67.8
framing ss_hot wire_scale=2.0: framing_errors=14, framing_points=16, settle_ps_max=540, cpu_seconds=77.9
deskew tt wire_scale=2.0: max_step_ps=3.1
row deser4_framing, missed on the schematic: 14 points (at most 0) at ss_hot wire_scale=2.0; 10 values from 0 to 14
Not a sign-off. Schematic of slicer, deser4; runs in build/signoff/domcap.sim.framing/spec
"""


def test_figures_of_a_run_line():
    assert wire2.figures("a=1, b=-2.5e-3, c=40") == {"a": 1.0, "b": -2.5e-3, "c": 40.0}
    assert wire2.figures("at=4.6e-10..2.1e-08, d=3") == {"at": (4.6e-10, 2.1e-08), "d": 3.0}


@pytest.mark.parametrize("text", ["a=1, b=", "a=1,b=2", "a=x", "=3", "a 1", "a=1, 2b=3", "a=1..", "a=1..2..3"])
def test_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        wire2.figures(text)


def test_runs_and_verdicts_of_one_bench():
    runs, rows = wire2.read_sim(SIM, "framing")
    assert set(runs) == {("tt", "2"), ("ss_hot", "2")}
    assert runs[("ss_hot", "2")]["framing_errors"] == 14
    assert runs[("tt", "2")]["settle_ps_max"] == 408
    assert rows == {"deser4_framing": ("missed on the schematic", "14 points (at most 0)", "ss_hot wire_scale=2.0")}


def test_verdict_of_a_row_without_values():
    text = ("row deskew_step, not measured: 2 of 5 runs gave no value: at ss_cold wire_scale=2.0, the measure "
            "at found nothing\nrow odd_row, error\n")
    _, rows = wire2.read_sim(text, "deskew")
    assert rows == {"deskew_step": ("not measured", "2 of 5 runs gave no value", "ss_cold wire_scale=2.0")}


def test_a_garbled_run_is_kept_as_its_line():
    runs, _ = wire2.read_sim("lane tt wire_scale=1.0: bit_errors=zero\n", "lane")
    assert isinstance(runs[("tt", "1")], str)
    assert wire2.cell(runs, ("tt", "1"), "bit_errors") == "failed"
    assert wire2.cell(runs, ("ss_cold", "1"), "bit_errors") == "no run"


def test_scale_names():
    assert wire2.scale_name("2.0") == wire2.scale_name("2") == "2"
    assert wire2.scale_name("1.0") == "1"
    with pytest.raises(ValueError):
        wire2.scale_name("0")


def test_cpu_time_in_either_unit():
    assert wire2.cpu_minutes({"cpu_seconds": 90}) == pytest.approx(1.5)
    assert wire2.cpu_minutes({"cpu_minutes": 1.5, "cpu_seconds": 1}) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        wire2.cpu_minutes({"bit_errors": 0})


def test_rows_of_the_configuration():
    rows = {row[0]: row for row in wire2.config_rows()}
    assert rows["deser4_framing"][1:] == ("framing", "framing_errors", "at most 0", "points")
    assert all(row[1] in wire2.BENCHES for row in rows.values())
    assert "plate_coupling_error" not in rows


def test_report_marks_a_missing_corner_and_a_missed_row():
    runs, verdicts = wire2.read_sim(SIM, "framing")
    results = {bench: {scale: ({}, {}) for scale in wire2.SCALES} for bench in wire2.BENCHES}
    results["framing"]["2"] = (runs, verdicts)
    rows = [("deser4_framing", "framing", "framing_errors", "at most 0", "points")]
    walls = {bench: {scale: 60.0 for scale in wire2.SCALES} for bench in wire2.BENCHES}
    sources = {bench: "abc1234" for bench in wire2.BENCHES}
    text = wire2.report(results, rows, sources, walls)
    assert "0 / 0" not in text
    assert "no run / 14" in text
    assert "``deser4_framing``: no reason is recorded yet" in text
    assert "14 points (at most 0) at ss_hot" in text


def test_report_lists_a_run_without_figures():
    text = "deskew ss_hot wire_scale=2.0: the measure at found nothing; see run.log\n"
    results = {bench: {scale: ({}, {}) for scale in wire2.SCALES} for bench in wire2.BENCHES}
    results["deskew"]["2"] = wire2.read_sim(text, "deskew")
    walls = {bench: {scale: 60.0 for scale in wire2.SCALES} for bench in wire2.BENCHES}
    report = wire2.report(results, [], {bench: "abc1234" for bench in wire2.BENCHES}, walls)
    assert "* deskew at ss_hot, wire_scale 2: the measure at found nothing; see run.log" in report


def test_a_shortened_run_line_keeps_its_figures():
    runs, _ = wire2.read_sim("lane tt wire_scale=1.0: bit_errors=0, eye_height_mv=250 and 8 more\n", "lane")
    assert runs[("tt", "1")] == {"bit_errors": 0.0, "eye_height_mv": 250.0}


def test_figures_of_a_run_log():
    text = "lane: codes of bit 0 {'bit': 0}\ncpu_minutes = 15.39\nstrobe_sel = 0\nnote = late\n"
    assert wire2.log_figures(text) == {"cpu_minutes": 15.39, "strobe_sel": 0.0}
