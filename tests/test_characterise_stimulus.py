import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stimulus  # noqa: E402


def finish(tmp_path, text, status=0):
    (tmp_path / "deck.log").write_text(text)
    return stimulus.finish(tmp_path, ("deck", subprocess.Popen(["sh", "-c", f"exit {status}"])))


def test_figures_from_a_clean_log(tmp_path):
    text = "Circuit: deck\nNote: Dynamic gmin stepping completed\nmax_step_ps = 2.4591\nrange_ps = 117.55\n"
    assert finish(tmp_path, text) == {"max_step_ps": 2.4591, "range_ps": 117.55}


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"clk_in\"",
    "tran simulation(s) aborted",
    "Error: no such vector v(tx_clk1g6)",
    "Warning : IC on non-existent node - xclock.fwd_rx, ignored",
])
def test_failure_lines(tmp_path, line):
    with pytest.raises(stimulus.DeckError, match="deck"):
        finish(tmp_path, f"Circuit: deck\n{line}\nrange_ps = 117.55\n")


def test_warnings_pass(tmp_path):
    assert finish(tmp_path, "Warning: singular matrix:  check node xtx.keep_p\n") == {}


def test_exit_status(tmp_path):
    with pytest.raises(stimulus.DeckError, match="exited 1"):
        finish(tmp_path, "range_ps = 117.55\n", status=1)


def test_garbled_figure_is_not_taken(tmp_path):
    assert finish(tmp_path, "range_ps = nan\nmax_step_ps = 2.4x\n") == {}


def test_data_change_follows_the_word_clock():
    assert stimulus.data_change(1) == pytest.approx(stimulus.CLOCK_START + stimulus.DATA_LAG)
    assert stimulus.data_change(3) - stimulus.data_change(1) == pytest.approx(2 * stimulus.WORD_PERIOD)


def test_start_states_name_every_divider_and_the_plate():
    text = stimulus.start_states("xclock", 0.492076)
    assert text.startswith(".ic ")
    assert "v(xclock.xtx_div3g2.state)={vdd}" in text and "v(xclock.xrx_div800.state)=0" in text
    assert "v(xclock.fwd_rx)=0.492076" in text


def test_bit_wave_edges_on_the_boundaries():
    text = stimulus.bit_wave([0, 1, 1, 0], 100e-12, 78.125e-12)
    assert text == "pwl(0.000p 0 170.625p 0 185.625p {vdd} 326.875p {vdd} 341.875p 0)"


def test_plate_parameters_follow_the_corner_and_the_deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAP_UM", "1.5")
    monkeypatch.setenv("SIGNOFF_OFFSET_UM", "8.75")
    binding = stimulus.plate_parameters()
    assert binding["plate_c0"] == "0f" and float(binding["plate_c1"][:-1]) == pytest.approx(5.048, abs=0.001)
    assert float(binding["plate_c5"][:-1]) == float(binding["plate_c1"][:-1])
    nominal = stimulus.plate_parameters({"gap_um": 1.0, "offset_um": 0.0})
    assert float(nominal["plate_c2"][:-1]) == pytest.approx(1.5 * float(binding["plate_c2"][:-1]), rel=0.05)
    assert float(nominal["plate_c0"][:-1]) > 0


def test_plate_parameters_need_a_geometry_the_table_holds(monkeypatch):
    monkeypatch.delenv("SIGNOFF_GAP_UM", raising=False)
    monkeypatch.delenv("SIGNOFF_OFFSET_UM", raising=False)
    with pytest.raises(stimulus.DeckError):
        stimulus.plate_parameters()
    with pytest.raises(stimulus.DeckError):
        stimulus.plate_parameters({"gap_um": 100.0, "offset_um": 8.75})


def load_fins(text):
    """Gate fins of the n device that each clock net carries."""
    fins = {}
    for line in text.splitlines():
        name, _, gate, _, _, model, *rest = line.split()
        if model == "nmos_lvt":
            fins[gate] = fins.get(gate, 0) + int(dict(item.split("=") for item in rest)["nfin"])
    return fins


def test_clock_loads_split_between_near_taps_and_far_ends():
    fins = load_fins(stimulus.clock_loads(16))
    assert fins == {"tx_clk_near": 24, "tx_clk": 6, "tx_clkb_near": 24, "tx_clkb": 6,
                    "tx_clk3g2_near": 48, "tx_clk3g2": 12, "tx_clk1g6_near": 48, "tx_clk1g6": 12,
                    "rx_clk_near": 36, "rx_clk": 12, "rx_clkb_near": 36, "rx_clkb": 12,
                    "rx_strobe_near": 12, "rx_strobe": 4}


def test_clock_loads_follow_each_spine_own_count():
    fins = load_fins(stimulus.clock_loads(15, transmit_bits=16))
    assert fins["tx_clk"] == 8 and fins["rx_clk"] == 9
    assert fins["tx_clk_near"] == 24 and fins["rx_clk_near"] == 36


def gate_fins(text, subckt, pin):
    """Fins of the devices in subckt whose gate is pin, and the instances that take pin."""
    body = text.split(f".subckt {subckt} ", 1)[1].split(".ends", 1)[0]
    fins, instances = 0, []
    for line in body.splitlines():
        tokens = line.split(";")[0].split()
        if not tokens:
            continue
        if tokens[0][0] in "Nn" and tokens[2] == pin:
            fins += int(dict(item.split("=") for item in tokens[6:] if "=" in item)["nfin"])
        elif tokens[0][0] in "Xx" and pin in tokens[1:-1]:
            instances.append(tokens[0])
    return fins, instances


@pytest.mark.parametrize("name, pin", [("tx_clk", "clk"), ("tx_clkb", "clkb")])
def test_transmit_clock_pin_fins_match_tx_mux2(name, pin):
    fins, instances = gate_fins((stimulus.ROOT / "netlist" / "tx_mux2.sp").read_text(), "tx_mux2", pin)
    assert instances == [] and fins == stimulus.PIN_FINS[name]


def test_gate_fins_count_both_polarities_and_instances():
    text = (".subckt cell a b out vdd vss\nNn out a vss vss nmos_lvt l=20n nfin=2\n"
            "Np out a vdd vdd pmos_lvt l=20n nfin=5\nNq out b vss vss nmos_lvt l=20n nfin=3\n"
            "Xs a out vdd vss other\n.ends\n")
    assert gate_fins(text, "cell", "a") == (7, ["Xs"])
    assert gate_fins(text, "cell", "b") == (3, [])


def test_clock_loads_sit_on_their_own_supply():
    for line in stimulus.clock_loads(15).splitlines():
        supply = line.split()[3]
        assert supply in ("0", "vdd_dummy") and "vdd_ctx" not in line and "vdd_crx" not in line


@pytest.mark.parametrize("receive_bits, transmit_bits", [(12, 15), (15, 12), (17, 15), (15, 17), (0, 15)])
def test_clock_loads_refuse_a_count_the_spine_cannot_hold(receive_bits, transmit_bits):
    with pytest.raises(ValueError):
        stimulus.clock_loads(receive_bits, transmit_bits)
