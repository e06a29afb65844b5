import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import characterise  # noqa: E402
from test_netlists import deck_errors  # noqa: E402

DECKS = {
    "plate": lambda: characterise.plate_deck(0.7)[0],
    "rx_amp": lambda: characterise.rx_amp_deck(0.7)[0],
    "ref_dac_table": lambda: characterise.ref_dac_table_deck(0.7)[0],
    "ref_dac_step": lambda: characterise.ref_dac_step_deck()[0],
    "slicer": lambda: characterise.slicer_deck(0.7, 61, [(0.0, 0.34)], 0)[0],
    "deser4": lambda: characterise.deser4_deck(1, 20e-12, 250e-12)[0],
    "clock_plate": lambda: characterise.clock_plate_deck()[0],
    "path": lambda: characterise.path_deck(0.492)[0],
    "deskew_front": lambda: characterise.deskew_front_deck(70e-12)[0],
}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_every_device_has_its_junctions(name):
    text = DECKS[name]()
    assert "\nN" in text or name not in ("slicer", "deser4", "path")
    assert deck_errors(text) == []


@pytest.mark.parametrize("start, stop", [(0.24, 0.44), (0.44, 0.24)])
@pytest.mark.parametrize("tau1, tau2", [(5.5e-12, 1.2e-12), (9e-12, 9e-12)])
def test_amp_edge_is_centred(start, stop, tau1, tau2):
    points = characterise.amp_edge(tau1, tau2, start, stop, 70e-12)
    time = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert values[0] == start and values[-1] == stop
    assert np.all(np.diff(time) > 0)
    middle = np.interp(70e-12, time, values)
    assert middle == pytest.approx((start + stop) / 2, abs=0.002)


def test_plate_schedule_moves_each_segment_alone():
    data, enables, edges_at, steered, stop = characterise.plate_schedule()
    assert [node for node, _, _ in edges_at] == [f"seg{segment}" for segment in range(6)] + ["agg_a"]
    # input low only while one segment is enabled, or the lane's four at the end
    for t_fall, t_rise in zip([t for t, v in data if v == 0], [t for t, v in data if v == 1]):
        enabled = [segment for segment, changes in enables.items()
                   if sum(1 if v else -1 for t, v in changes if t < t_fall) > 0]
        assert len(enabled) == 1 or (enabled == list(characterise.STEERED) and t_fall == steered[0])
        assert t_rise - t_fall == pytest.approx(characterise.PLATE_STEP)
    assert stop > steered[1]
