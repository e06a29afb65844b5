#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import resource
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import lane  # noqa: E402
import stimulus  # noqa: E402
from measure import codes, edges, eye, prbs, wave  # noqa: E402
from stimulus import EDGE, PERIOD, UI  # noqa: E402

CONFIG = ROOT / "signoff" / "domcap.toml"
OUTPUT = ROOT / "build" / "crossed"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
GEOMETRY = {"wire_scale": 1.0, "gap_um": 1.5, "offset_um": 8.75}


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float
    scale: float


# the corners that the specification's ranges allow and the locked set leaves out
CROSSINGS = (
    Corner("ss_cold_high_supply", "ss", 0.735, 0, 1.2),
    Corner("ff_hot_low_supply", "ff", 0.665, 105, 0.8),
    Corner("ss_cold_small_rc", "ss", 0.665, 0, 0.8),
    Corner("ss_hot_small_rc", "ss", 0.665, 105, 0.8),
    Corner("ff_cold_large_rc", "ff", 0.735, 0, 1.2),
    Corner("ff_hot_large_rc", "ff", 0.735, 105, 1.2),
)


class Limit(NamedTuple):
    low: float = -np.inf
    high: float = np.inf
    above: bool = False

    def holds(self, value):
        return bool(np.isfinite(value) and (value > self.low if self.above else value >= self.low)
                    and value <= self.high)

    def text(self):
        if self.above:
            return f"> {self.low:g}"
        if self.high == np.inf:
            return f">= {self.low:g}"
        if self.low == -np.inf:
            return f"<= {self.high:g}"
        return f"{self.low:g} to {self.high:g}"


# ref_dac's ends and code step as fractions of vdd, an end may move by one step
SPAN = (0.1, 0.1 + 127 / 160)
STEP = 1 / 160

# block, figure, limit
ROWS = {
    "rx_amp": [("rx_amp", "rx_amp_gain", Limit(0.8, 1.3)),
               ("rx_amp", "rx_amp_linearity_pct", Limit(high=10))],
    "ref_dac": [("ref_dac", "ref_dac_min_step_mv", Limit(0, above=True)),
                ("ref_dac", "ref_dac_low_fraction", Limit(high=SPAN[0] + STEP)),
                ("ref_dac", "ref_dac_high_fraction", Limit(SPAN[1] - STEP))],
    "transmit": [("tx_mux4 x2, tx_mux2, tx_driver", "serial_errors", Limit(high=0)),
                 ("tx_mux4 x2, tx_mux2, tx_driver", "serial_bits", Limit(64)),
                 ("clk_buf spine", "tx_clock_duty_pct", Limit(48, 52)),
                 ("clk_rx", "clk_rx_duty_pct", Limit(48, 52)),
                 ("clk_rx, clk_buf spine", "rx_clock_duty_pct", Limit(48, 52)),
                 ("clk_div2", "divider_duty_pct", Limit(48, 52)),
                 ("clk_div2", "divider_period_error_pct", Limit(-2, 2))],
    "front_end": [("rx_amp settle", "baseline_drift_idle_high_mv", Limit(high=5)),
                  ("rx_amp settle", "baseline_drift_idle_low_mv", Limit(high=5))],
    "slicer": [("slicer", "slicer_resolve_low_ps", Limit(high=40)),
               ("slicer", "slicer_resolve_high_ps", Limit(high=40))],
    "deskew": [("deskew", "max_step_ps", Limit(high=4)),
               ("deskew", "range_ps", Limit(80)),
               ("deskew", "min_step_ps", Limit(0))],
    "deser4": [("deser4", "framing_errors", Limit(high=0)),
               ("deser4", "framing_points", Limit(1))],
}

# transmit and clocks: one idle word, then PRBS7 from word 1
TRANSMIT_BITS = 64
STEER = 1
SETTLE_RELEASE = 0.6e-9
DUTY_FROM = 3e-9
SEARCH_BITS = 12
TRANSMIT_PROBES = ("v(seg1)", "v(tx_clk1g6)", "v(tx_clk3g2)", "v(tx_clk)", "v(tx_clkb)",
                   "v(xclock.rclk)", "v(xclock.rclkb)", "v(rx_clk)", "v(rx_clkb)",
                   "v(xclock.rx_c3)", "v(rx_strobe)", "v(rx_clk800)")
# net, source periods in one of its periods
DIVIDERS = (("v(tx_clk3g2)", 2), ("v(tx_clk1g6)", 4), ("v(xclock.rx_c3)", 2), ("v(rx_strobe)", 4),
            ("v(rx_clk800)", 8))

# the front end has no clock, so its stream only has to start after t = 0
FRONT_END_B0 = 2 * stimulus.WORD_PERIOD


class DeckError(RuntimeError):
    pass


# measurements

def duty_cycles(time, values, threshold, start, stop):
    """High fraction of each period between two rising crossings inside [start, stop]."""
    periods_inside = [(rise, falls, after) for rise, falls, after in edges.high_phases(time, values, threshold)
                      if start <= rise and after <= stop]
    if not periods_inside:
        raise ValueError(f"no whole period between {start:.6e} and {stop:.6e}")
    duties = []
    for rise, falls, after in periods_inside:
        if falls.size != 1:
            raise ValueError(f"{falls.size} falling crossings in the period from {rise:.6e}")
        duties.append((falls[0] - rise) / (after - rise))
    return np.array(duties)


def periods(time, values, threshold, start, stop):
    """Times between rising crossings inside [start, stop]."""
    rises = edges.crossings(time, values, threshold, 1)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings between {start:.6e} and {stop:.6e}, no whole period")
    return np.diff(rises)


def farthest(values, centre):
    """The value farthest from centre, on either side."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values - centre))])


# corner files and decks

def corners():
    """The crossings, and the locked corners of the signoff configuration for comparison."""
    locked = []
    limits = ROOT / tomllib.loads(CONFIG.read_text())["include"]
    for corner in tomllib.loads(limits.read_text())["corner"]:
        params = corner["params"]
        if params["res_scale"] != params["cap_scale"]:
            raise ValueError(f"{corner['name']}: res_scale and cap_scale differ")
        if any(params[key] != value for key, value in GEOMETRY.items()):
            raise ValueError(f"{corner['name']}: wire_scale, gap_um or offset_um differ from {GEOMETRY}")
        locked.append(Corner(corner["name"], corner["process"], corner["vdd"], corner["temp"], params["res_scale"]))
    return {corner.name: corner for corner in CROSSINGS + tuple(locked)}


def header(corner):
    model = Path(os.environ["PDK_ROOT"]) / "asap7/models/ngspice" / MODELS[corner.process]
    if not model.is_file():
        raise DeckError(f"{model} not found")
    params = {"vdd": corner.vdd, "res_scale": corner.scale, "cap_scale": corner.scale} | GEOMETRY
    return (f"* {corner.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C\n.include {model}\n"
            f".option seed=1\n.temp {corner.temp:g}\n" + "".join(f".param {key}={value:g}\n"
                                                              for key, value in params.items()))


def cells():
    names = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    return "* leaf cells\n" + "".join((ROOT / "netlist" / f"{name}.sp").read_text() + "\n" for name in names)


def prepare(corner, block):
    """Run folder of one block at one corner, and the environment that the shared deck writers read."""
    folder = OUTPUT / corner.name / block
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells())
    os.environ |= {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner.name, "SIGNOFF_VDD": f"{corner.vdd:g}",
                   "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_RES_SCALE": f"{corner.scale:g}",
                   "SIGNOFF_CAP_SCALE": f"{corner.scale:g}"}
    os.environ |= {f"SIGNOFF_{key.upper()}": f"{value:g}" for key, value in GEOMETRY.items()}
    stimulus.environment(f"crossed {corner.name} {block}")
    return folder


def finish(folder, job):
    """Wait for a deck; fail on its exit code or a failure line other than a figure; its figures and cpu seconds."""
    name, process = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = (folder / f"{name}.log").read_text()
    if process.returncode != 0:
        raise DeckError(f"{name}: ngspice exited {process.returncode}, see {folder / name}.log")
    figures = {}
    for line in text.splitlines():
        match = stimulus.FIGURE.match(line)
        if match and stimulus.NUMBER.fullmatch(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
        elif (stimulus.FAILURE.search(line) and "warning" not in line.lower()) or stimulus.LOST_PIN.search(line):
            raise DeckError(f"{name}: {line.strip()}")
    return figures, seconds


def run_deck(folder, name, body, levels=False):
    return finish(folder, stimulus.start(folder, name, body, levels=levels))


def bench_deck(folder, name):
    """A bench deck as it stands, under the run's header and cells."""
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    # signoff puts the project's root for $ROOT, so a deck run here gets it the same way
    return run_deck(folder, name, body.replace("$ROOT", str(ROOT)))


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# blocks

def rx_amp(folder, corner):
    return bench_deck(folder, "char_rx_amp")


def ref_dac(folder, corner):
    figures, seconds = bench_deck(folder, "char_ref_dac")
    figures["ref_dac_low_fraction"] = figures["ref_dac_low_v"] / corner.vdd
    figures["ref_dac_high_fraction"] = figures["ref_dac_high_v"] / corner.vdd
    return figures, seconds


def slicer(folder, corner):
    _, seconds = bench_deck(folder, "char_slicer")
    return lane.slicer_resolution(folder, corner.vdd), seconds


def deskew(folder, corner):
    return bench_deck(folder, "deskew")


def deser4(folder, corner):
    return bench_deck(folder, "deser4_framing")


def transmit_stream():
    return [1] * 8 + prbs.prbs7(TRANSMIT_BITS)


def transmit_deck(stream, clock_level, stop):
    text = "* supplies, the other bits' loads on their own\nVdd vdd 0 {vdd}\nVdummy vdd_dummy 0 {vdd}\n"
    text += "\n* clock source and transmit data\n" + stimulus.clock_sources() + stimulus.data_sources(stream)
    text += "".join(f"Ven{segment} en{segment} 0 {stimulus.level(enabled)}\n"
                    for segment, enabled in enumerate(codes.enables(STEER)))
    text += ("\n* transmit slice into the plate and amplifier\n"
             "Xtx de0 de1 de2 de3 do0 do1 do2 do3 tx_clk1g6 tx_clk3g2 tx_clk tx_clkb en0 en1 en2 en3 en4 en5\n"
             "+ seg0 seg1 seg2 seg3 seg4 seg5 vdd 0 tx_slice\n"
             "Xplate seg0 seg1 seg2 seg3 seg4 seg5 rx agg_a agg_b 0 plate_pair\n")
    text += "".join(stimulus.source(name, name, "0") + f"Cseg_{name} {name} 0 {{40f*cap_scale}}\n"
                    for name in ("agg_a", "agg_b"))
    text += stimulus.source("settle", "settle", stimulus.pwl([(0, "{vdd}"), (SETTLE_RELEASE - EDGE / 2, "{vdd}"),
                                                              (SETTLE_RELEASE + EDGE / 2, 0)]))
    text += "Xamp rx settle amp vdd 0 rx_amp\n" + stimulus.inverter("amp_load", "amp", 16, "vdd_dummy")
    text += ("\n* clock group\n"
             "Xclock clk_in clkb_in settle tx_clk tx_clkb tx_clk3g2 tx_clk1g6\n"
             "+ tx_clk_near tx_clkb_near tx_clk3g2_near tx_clk1g6_near\n"
             "+ rx_clk rx_clkb rx_strobe rx_clk_near rx_clkb_near rx_strobe_near rx_clk800\n"
             "+ vdd vdd 0 clk_group\n")
    text += "\n* the other 15 bits on the transmit clocks, every bit on the receive clocks\n"
    text += stimulus.clock_loads(16)
    text += stimulus.inverter("logic", "rx_clk800", 2, "vdd_dummy")
    text += "\n* start states, the forwarded plate balanced\n" + stimulus.start_states("xclock", clock_level)
    text += ".options klu\n.save " + " ".join(TRANSMIT_PROBES) + "\n"
    text += f".tran 1p {stop * 1e12:.1f}p\n"
    text += ".control\nrun\nwrdata transmit.txt " + " ".join(TRANSMIT_PROBES) + "\n.endc\n.end\n"
    return text


def transmit_figures(run, stream, vdd):
    time, half = run["time"], vdd / 2
    figures = {}

    # serial output at an enabled segment, which is low for a 1
    bits = stream[8:]
    segment = vdd - run["v(seg1)"]
    t_clock = edges.first_crossing(time, run["v(tx_clk1g6)"], half, 1, 0)
    t_first = eye.bit_start(time, segment, UI, bits, t_clock, t_clock + SEARCH_BITS * UI)
    opening = eye.fold(time, segment, UI, t_first, bits)
    received = prbs.sample_bits(time, segment, t_first + np.arange(len(bits)) * UI + opening.phase, half)
    figures["serial_errors"] = prbs.compare(received, bits)
    figures["serial_bits"] = len(bits)
    figures["serial_latency_ps"] = (t_first - t_clock) * 1e12
    figures["serial_eye_width_ui"] = opening.width

    # duty and division after settle
    stop = time[-1]

    def duty(names):
        return farthest(np.concatenate([duty_cycles(time, run[name], half, DUTY_FROM, stop) for name in names]), 0.5) * 100
    figures["tx_clock_duty_pct"] = duty(("v(tx_clk)", "v(tx_clkb)"))
    figures["clk_rx_duty_pct"] = duty(("v(xclock.rclk)", "v(xclock.rclkb)"))
    figures["rx_clock_duty_pct"] = duty(("v(rx_clk)", "v(rx_clkb)"))
    figures["divider_duty_pct"] = duty([name for name, _ in DIVIDERS])
    ratios = [periods(time, run[name], half, DUTY_FROM, stop) / (count * PERIOD) for name, count in DIVIDERS]
    figures["divider_period_error_pct"] = (farthest(np.concatenate(ratios), 1.0) - 1) * 100
    return figures


def transmit(folder, corner):
    before = children_seconds()
    clock_level = characterise.clock_plate(folder, corner.vdd)
    seconds = children_seconds() - before
    stream = transmit_stream()
    stop = stimulus.data_change(len(stream) // 8) + 2 * stimulus.WORD_PERIOD
    _, deck_seconds = run_deck(folder, "transmit", transmit_deck(stream, clock_level, stop), levels=True)
    run = wave.read_wrdata(folder / "transmit.txt", TRANSMIT_PROBES)
    return transmit_figures(run, stream, corner.vdd), seconds + deck_seconds


def front_end_drift(folder, name, params, bits, first):
    data = wave.read_wrdata(folder / f"{name}.txt", ["v(rx)", "v(amp)"])
    predicted = lane.crossing(params, first)
    t_first = eye.bit_start(data["time"], data["v(amp)"], UI, bits, predicted - UI / 2, predicted + UI / 2)
    opening = eye.fold(data["time"], data["v(amp)"], UI, t_first, bits)
    return eye.baseline_drift(data["time"], data["v(rx)"], UI, t_first, bits, opening.phase) * 1e3


def front_end(folder, corner):
    params = {"tx_b0_ps": FRONT_END_B0 * 1e12}
    stream = lane.serial_stream()
    first = lane.first_compared()
    bits = stream[first:first + lane.PRBS_BITS]
    figures, seconds = {}, 0.0
    for name, bit, release in (("front_end_idle_high", 0, lane.settle_release(params) + UI / 2),
                               ("front_end_idle_low", 1, lane.settle_release(params))):
        _, deck_seconds = run_deck(folder, name, lane.front_end_deck(params, stream, STEER, bit, name, release))
        seconds += deck_seconds
        figures[f"baseline_drift_{name.removeprefix('front_end_')}_mv"] = front_end_drift(
            folder, name, params, bits, first)
    return figures, seconds


# jobs

# slicer, deskew and deser4 last, as their netlists move most
BENCHES = {"rx_amp": rx_amp, "ref_dac": ref_dac, "transmit": transmit, "front_end": front_end, "slicer": slicer,
           "deskew": deskew, "deser4": deser4}


def job(corner, block):
    """Figures of one block at one corner: rows of (block, figure, value, limit, passed), cpu seconds, failure."""
    try:
        folder = prepare(corner, block)
        figures, seconds = BENCHES[block](folder, corner)
    except (DeckError, stimulus.DeckError, characterise.CharacteriseError, ValueError, KeyError, OSError) as error:
        return [], 0.0, f"{corner.name} {block}: {error}", {}
    rows = []
    for name, figure, limit in ROWS[block]:
        value = figures.get(figure, np.nan)
        rows.append((name, figure, value, limit.text(), limit.holds(value)))
    stimulus.log(f"{corner.name} {block}: {seconds:.1f} s of cpu, "
                 + ", ".join(f"{figure} {value:.4g}" for _, figure, value, _, _ in rows))
    return rows, seconds, None, figures


def main():
    available = corners()
    parser = argparse.ArgumentParser(description="leaf-block benches at the crossed corners, outside signoff")
    parser.add_argument("--corner", action="append", choices=sorted(available),
                        help="corner to run, repeatable (default: every crossing)")
    parser.add_argument("--block", action="append", choices=list(BENCHES), help="block to run, repeatable (default: all)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one a core")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("crossed: PDK_ROOT not set")
    chosen = [available[name] for name in arguments.corner] if arguments.corner else list(CROSSINGS)
    blocks = arguments.block or list(BENCHES)
    work = [(corner, block) for block in blocks for corner in chosen]

    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(job, *zip(*work)))

    lines = ["| block | corner | figure | value | limit | result | cpu s |", "|---|---|---|---|---|---|---|"]
    failures = 0
    for (corner, block), (rows, seconds, error, figures) in zip(work, results):
        if error:
            failures += 1
            lines.append(f"| {block} | {corner.name} | run failed: {error} | | | fail | |")
            continue
        for index, (name, figure, value, limit, passed) in enumerate(rows):
            failures += not passed
            cpu = f"{seconds:.1f}" if index == 0 else ""
            lines.append(f"| {name} | {corner.name} | {figure} | {value:.4g} | {limit} | "
                         f"{'pass' if passed else 'fail'} | {cpu} |")
        (OUTPUT / corner.name / block / "figures.txt").write_text(
            "".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))
    table = "\n".join(lines) + "\n"
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "results.md").write_text(table)
    print(table, end="")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(own.ru_utime + own.ru_stime + children_seconds()) / 60:.2f}")
    print(f"crossed: {failures} rows failed" if failures else "crossed: every row passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
