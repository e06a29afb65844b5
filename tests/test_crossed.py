import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossed  # noqa: E402


def square(duty, period=100e-12, cycles=6, edge=2e-12, step=0.25e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return time, rise - fall


def test_duty_of_a_known_square_wave():
    time, values = square(0.4)
    duties = crossed.duty_cycles(time, values, 0.5, 0, time[-1])
    assert duties.size == 5
    assert duties == pytest.approx(0.4, abs=1e-3)


def test_inverted_wave_gives_the_complement():
    time, values = square(0.4)
    assert crossed.duty_cycles(time, 1 - values, 0.5, 0, time[-1]) == pytest.approx(0.6, abs=1e-3)


def test_duty_needs_a_whole_period():
    time, values = square(0.4)
    with pytest.raises(ValueError):
        crossed.duty_cycles(time, values, 0.5, 0, 90e-12)


def test_duty_of_a_flat_or_garbled_wave_fails():
    time, values = square(0.4)
    with pytest.raises(ValueError):
        crossed.duty_cycles(time, np.zeros_like(values), 0.5, 0, time[-1])
    with pytest.raises(ValueError):
        crossed.duty_cycles(time, values[:-1], 0.5, 0, time[-1])


def test_periods_of_a_halved_clock():
    time, values = square(0.5, period=200e-12, cycles=4)
    assert crossed.periods(time, values, 0.5, 0, time[-1]) == pytest.approx([200e-12] * 3, rel=1e-3)


def test_farthest_either_order_and_side():
    assert crossed.farthest([0.49, 0.515, 0.5], 0.5) == 0.515
    assert crossed.farthest([0.5, 0.515, 0.49], 0.5) == 0.515
    assert crossed.farthest([0.51, 0.48], 0.5) == 0.48
    assert crossed.farthest([0.48, 0.51], 0.5) == 0.48


def test_farthest_of_nothing_or_nan_fails():
    with pytest.raises(ValueError):
        crossed.farthest([], 0.5)
    with pytest.raises(ValueError):
        crossed.farthest([0.5, np.nan], 0.5)


def test_limits():
    assert crossed.Limit(0.8, 1.3).holds(1.3)
    assert not crossed.Limit(0.8, 1.3).holds(1.31)
    assert not crossed.Limit(0, above=True).holds(0)
    assert crossed.Limit(0).holds(0)
    assert not crossed.Limit(high=5).holds(np.nan)


def test_idle_states_differ_in_the_data_and_settle_sources():
    params = {"tx_b0_ps": crossed.FRONT_END_B0 * 1e12}
    stream = crossed.lane.serial_stream()
    release = crossed.lane.settle_release(params)
    high = crossed.lane.front_end_deck(params, stream, crossed.STEER, 0, "deck", release + crossed.UI / 2)
    low = crossed.lane.front_end_deck(params, stream, crossed.STEER, 1, "deck", release)
    changed = [(a, b) for a, b in zip(high.splitlines(), low.splitlines()) if a != b]
    assert [a.split()[0] for a, _ in changed] == ["Vdata", "Vsettle"]
    assert changed[0][1].startswith("Vdata data_src 0 pwl(0.000p {vdd}")
    assert changed[0][0].startswith("Vdata data_src 0 pwl(0.000p 0")


def test_header_carries_the_corner():
    text = crossed.header(crossed.Corner("ff_hot_low_supply", "ff", 0.665, 105, 0.8))
    assert "7nm_FF.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text
    assert ".param res_scale=0.8" in text and ".param cap_scale=0.8" in text and ".param gap_um=1.5" in text


def finished(tmp_path, log, code=0):
    (tmp_path / "deck.log").write_text(log)
    process = subprocess.Popen(["sh", "-c", f"exit {code}"])
    return crossed.finish(tmp_path, ("deck", process))


def test_finish_reads_figures(tmp_path):
    figures, seconds = finished(tmp_path, "rx_amp_gain = 1.0582\ntrip_v              =  3.512276e-01\n")
    assert figures == {"rx_amp_gain": 1.0582, "trip_v": 0.3512276}
    assert seconds >= 0


def test_finish_fails_on_an_abort_or_exit_code(tmp_path):
    with pytest.raises(crossed.DeckError):
        finished(tmp_path, "rx_amp_gain = 1.0\ndoAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(crossed.DeckError):
        finished(tmp_path, "rx_amp_gain = 1.0\n", code=1)


def test_finish_leaves_out_a_garbled_figure(tmp_path):
    figures, _ = finished(tmp_path, "rx_amp_gain = nan\nrx_amp_linearity_pct = 2.3\n")
    assert figures == {"rx_amp_linearity_pct": 2.3}


@pytest.fixture
def run_folder(monkeypatch, tmp_path):
    """A kit folder with an empty model file and an environment that the test may change."""
    monkeypatch.setattr(os, "environ", dict(os.environ))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(crossed, "OUTPUT", tmp_path / "crossed")
    monkeypatch.setattr(crossed.stimulus, "environment", lambda bench: None)
    (tmp_path / "asap7/models/ngspice").mkdir(parents=True)
    (tmp_path / "asap7/models/ngspice/7nm_FF.pm").write_text("")
    return crossed.Corner("ff_hot_low_supply", "ff", 0.665, 105, 0.8)


def test_a_block_that_cannot_run_fails(monkeypatch, run_folder):
    def broken(folder, corner):
        raise crossed.DeckError("no deck")
    monkeypatch.setitem(crossed.BENCHES, "rx_amp", broken)
    rows, _, error, _ = crossed.job(run_folder, "rx_amp")
    assert rows == [] and "no deck" in error


def test_a_missing_figure_fails_its_row(monkeypatch, run_folder):
    monkeypatch.setitem(crossed.BENCHES, "rx_amp", lambda folder, corner: ({"rx_amp_gain": 1.0}, 1.0))
    rows, _, error, _ = crossed.job(run_folder, "rx_amp")
    assert error is None
    assert [(figure, passed) for _, figure, _, _, passed in rows] == [("rx_amp_gain", True),
                                                                     ("rx_amp_linearity_pct", False)]


def test_ref_dac_ends_as_fractions_of_the_supply(monkeypatch):
    monkeypatch.setattr(crossed, "bench_deck", lambda folder, name: (
        {"ref_dac_low_v": 0.0735, "ref_dac_high_v": 0.6615, "ref_dac_min_step_mv": 4.4}, 20.0))
    figures, seconds = crossed.ref_dac(None, crossed.Corner("ss_cold_high_supply", "ss", 0.735, 0, 1.2))
    assert figures["ref_dac_low_fraction"] == pytest.approx(0.1)
    assert figures["ref_dac_high_fraction"] == pytest.approx(0.9)
    assert seconds == 20.0
    rows = {figure: limit for _, figure, limit in crossed.ROWS["ref_dac"]}
    assert rows["ref_dac_low_fraction"].holds(0.1) and not rows["ref_dac_low_fraction"].holds(0.2)
    assert rows["ref_dac_high_fraction"].holds(0.9) and not rows["ref_dac_high_fraction"].holds(0.45)


def test_bench_deck_puts_the_root_for_ROOT(monkeypatch):
    bodies = []
    monkeypatch.setattr(crossed, "run_deck", lambda folder, name, body: bodies.append(body))
    crossed.bench_deck(ROOT, "deser4_framing")
    assert "$ROOT" not in bodies[0]
    assert f"shell sh {ROOT}/benches/cpu_seconds.sh" in bodies[0]
