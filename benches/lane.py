#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
import stimulus  # noqa: E402
from measure import codes, energy, eye, margins, prbs, resolution, wave  # noqa: E402
from stimulus import EDGE, UI, WORD_PERIOD, log, source  # noqa: E402

TRAIN = ROOT / "build" / "model" / "train"
REPLAY = ROOT / "build" / "model" / "replay"

# stream as seen at the rx_amp output, 1 a low segment; word 0 is the transmitter's idle state
IDLE_WORDS = 1
WAKE_BITS = 40
SETTLE_BITS = 32
LEVEL_BITS = [1, 1, 1, 1, 0, 0, 0, 0]
PRBS_BITS = 127
FLUSH_BITS = 24
NEIGHBOUR_PHASES = (42, 85)
# the neighbour source's edge leads the bit's crossing at the amp by the plate and amp delay
NEIGHBOUR_LEAD = 12e-12
SHARED_OVER = 16
SAMPLE_AFTER_STROBE = 600e-12
# the specification's temperature range; at each end the lane also runs on the other end's codes
TEMPERATURE_RANGE = (0.0, 105.0)
TEMPERATURE_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)
OTHER_END = "other_end"

CHECKS = {
    "char_rx_amp": ("rx_amp_gain", "rx_amp_linearity_pct"),
}
SLICER_CHECK = ROOT / "benches" / "char_slicer.sp"
PROBES = ("v(xlane.xrx.amp)", "v(xlane.xrx.clk_even)", "v(xlane.xrx.clk_odd)",
          "v(rx_strobe)", "v(xlane.xrx.vref_even)", "v(xlane.xrx.vref_odd)",
          "v(qe0)", "v(qe1)", "v(qe2)", "v(qe3)", "v(qo0)", "v(qo1)", "v(qo2)", "v(qo3)",
          "i(vtx)", "i(vrx)", "i(vctx)", "i(vcrx)")


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def other_temperature(temp):
    """The other end of the temperature range, or None inside it."""
    low, high = TEMPERATURE_RANGE
    if temp == low:
        return high
    if temp == high:
        return low
    return None


def header_at(text, temp, other):
    """A corner's header with its one .temp line moved from temp to other."""
    lines = TEMPERATURE_LINE.findall(text)
    if len(lines) != 1:
        raise ValueError(f"the header holds {len(lines)} .temp lines, not one")
    if float(lines[0]) != temp:
        raise ValueError(f"the header's .temp {lines[0]} is not the corner's {temp:g}")
    return TEMPERATURE_LINE.sub(f".temp {other:g}", text)


def start_other_end(folder, temp):
    """Characterise and train at the other end of the temperature range in a folder of its own, so
    its decks take that end's header; None inside the range."""
    other = other_temperature(temp)
    if other is None:
        return None
    sub = folder / OTHER_END
    sub.mkdir(exist_ok=True)
    header = sub / "header.spice"
    header.write_text(header_at(Path(os.environ["SIGNOFF_HEADER"]).read_text(), temp, other))
    environment = os.environ | {"SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(sub),
                                "SIGNOFF_TEMP": f"{other:g}"}
    with open(sub / "codes.log", "w") as output:
        return subprocess.Popen([sys.executable, __file__, "--codes"], env=environment, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def finish_other_end(folder, process):
    if process.wait() != 0:
        raise RuntimeError(f"training at the other end of the temperature range failed, see {OTHER_END}/codes.log")
    return codes.read_codes(folder / OTHER_END / "train" / "codes.txt")[0]


def serial_stream():
    wake = [0, 1] * (WAKE_BITS // 2)
    pattern = wake + LEVEL_BITS + prbs.prbs7(PRBS_BITS + FLUSH_BITS)
    return [1] * (8 * IDLE_WORDS) + pattern


def first_compared():
    return 8 * IDLE_WORDS + WAKE_BITS + len(LEVEL_BITS)


def crossing(params, index):
    """Time at which stream bit `index` crosses the amp's trip point (tx_b0 is word 1's bit 0)."""
    return (params["tx_b0_ps"] * 1e-12 + (index // 8 - 1) * WORD_PERIOD + (index % 8) * UI)


def neighbour(stream, phase):
    pattern = prbs.prbs7(PRBS_BITS)
    return [pattern[(index + phase) % PRBS_BITS] for index in range(len(stream))]


def neighbour_sources(params, stream):
    text = ""
    start = crossing(params, 0) - NEIGHBOUR_LEAD
    for name, phase in zip(("agg_a", "agg_b"), NEIGHBOUR_PHASES):
        text += source(name, name, stimulus.bit_wave(neighbour(stream, phase), start, UI))
        text += f"Cseg_{name} {name} 0 {{40f*cap_scale}}\n"
    return text


def settle_release(params):
    """At the bit boundary after the settle bits; the front end releases half a UI later."""
    return crossing(params, 8 * IDLE_WORDS + SETTLE_BITS)


def lane_deck(params, settings, stream, clock_plate, stop, name="lane"):
    text = "* supplies, split for the energy figure\n"
    text += "".join(f"V{name} vdd_{name} 0 {{vdd}}\n" for name in ("tx", "rx", "ctx", "crx", "dummy"))
    text += "\n* forwarded-rate clock and transmit data\n" + stimulus.clock_sources() + stimulus.data_sources(stream)
    text += "\n* neighbour plates, full swing PRBS7 at their own phases\n" + neighbour_sources(params, stream)

    wake = crossing(params, 8 * IDLE_WORDS) - UI
    text += "\n* idle with every segment low, then the trained steering position\n"
    for segment, enabled in enumerate(codes.enables(settings["steer"])):
        if enabled:
            text += source(f"en{segment}", f"en{segment}", stimulus.pwl([(0, 0), (wake - EDGE, 0), (wake, "{vdd}")]))
        else:
            text += f"Ven{segment} en{segment} 0 0\n"
    release = settle_release(params)
    text += "\n* settle for the first wake bits; the forwarded clock has run since reset, so clk_rx's stays low\n"
    text += "Vclk_settle clk_settle 0 0\n"
    text += source("settle", "settle", stimulus.pwl([(0, "{vdd}"), (release - EDGE / 2, "{vdd}"), (release + EDGE / 2, 0)]))

    text += "\n* trained codes\n"
    text += stimulus.code_sources("ve", settings["vref_even"], 7) + stimulus.code_sources("vo", settings["vref_odd"], 7)
    text += stimulus.code_sources("ke", settings["deskew_even"], 6) + stimulus.code_sources("ko", settings["deskew_odd"], 6)
    text += f"Vstrobe_sel strobe_sel 0 {stimulus.level(settings['strobe_sel'])}\n"

    text += ("\n* the lane\n"
             "Xlane de0 de1 de2 de3 do0 do1 do2 do3 clk_in clkb_in settle clk_settle en0 en1 en2 en3 en4 en5 agg_a agg_b\n"
             "+ strobe_sel ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6\n"
             "+ ke0 ke1 ke2 ke3 ke4 ke5 ko0 ko1 ko2 ko3 ko4 ko5\n"
             "+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3\n"
             "+ tx_clk tx_clkb tx_clk3g2 tx_clk1g6 tx_clk_near tx_clkb_near tx_clk3g2_near tx_clk1g6_near\n"
             "+ rx_clk rx_clkb rx_strobe rx_clk_near rx_clkb_near rx_strobe_near rx_clk800\n"
             "+ vdd_tx vdd_rx vdd_ctx vdd_crx 0 lane\n")
    text += "\n* receive logic inputs\n"
    text += "".join(stimulus.inverter(f"logic_{name}", name, 2, "vdd_dummy")
                    for name in ("qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3", "rx_clk800"))
    text += "\n* the other 15 bits on the shared clock nets\n"
    text += stimulus.clock_loads(15)

    text += "\n* start states\n" + stimulus.start_states("xlane.xclock", clock_plate) + latch_states()
    text += ".options klu\n.save " + " ".join(PROBES) + "\n"
    # a 2 ps maximum step moved the amp by at most 1.8 mV and the clock edges by 0.6 ps against 1 ps
    # over the first 5 ns at tt, for 36 % less cpu; 3 ps moved them by 2.6 mV and 0.9 ps against 2 ps
    # over the whole tt deck, the centring error by 0.56 ps and the eye by 0.04 mV, for 30 % less
    text += f".tran 1p {stop * 1e12:.1f}p 0 3p\n"
    text += f".control\nrun\nwrdata {name}.txt " + " ".join(PROBES) + "\n.endc\n.end\n"
    return text


def latch_states():
    """Storage nodes of every latch pinned, so the operating point is unique."""
    rx = "xlane.xrx"
    pins = []
    for q, qb in (("de", "deb"), ("do", "dob")):
        pins += [f"v({rx}.{q})=0", f"v({rx}.{qb})={{vdd}}"]
    # deser4 with its strobe and data low: every stage holds 0
    for deser, strobe_out in (("xdeser_even", "strobe_odd"), ("xdeser_odd", "strobe_spare")):
        cell = f"{rx}.{deser}"
        pins += [f"v({rx}.{strobe_out})=0", f"v({cell}.frame_b)={{vdd}}", f"v({cell}.xframe_late.x)={{vdd}}",
                 f"v({cell}.frame_late_b)={{vdd}}", f"v({cell}.frame_late)=0"]
        for true, false in (("rise", "rise_b"), ("fall", "fall_b")):
            pins += [f"v({cell}.{true})=0", f"v({cell}.{false})={{vdd}}"]
        for stage in range(4):
            for latch in ("master", "shift"):
                pins += [f"v({cell}.x{latch}{stage}.x)=0", f"v({cell}.{latch}{stage})=0",
                         f"v({cell}.{latch}{stage}_b)={{vdd}}"]
            pins += [f"v({cell}.xout{stage}.x)=0", f"v({cell}.xout{stage}.qb)={{vdd}}"]
    # the transmit latches hold what the idle word of ones leaves in them
    tx = "xlane.xtx"
    for mux in ("xmux_even", "xmux_odd"):
        for latch, inverse, stored in (("x0", "d0_b", 1), ("x2a", "d2_b", 1), ("x2b", "d2_r", 0), ("x1", "d1_b", 1),
                                       ("x3a", "d3_b", 1), ("x3b", "d3_r", 0), ("xeven", "even_b", 1),
                                       ("xodda", "odd_b", 1), ("xoddb", "odd_r", 0)):
            pins += [f"v({tx}.{mux}.{latch}.store)={stimulus.level(stored)}",
                     f"v({tx}.{mux}.{inverse})={stimulus.level(not stored)}"]
    for latch, inverse, stored in (("xeven", "even_b", 1), ("xodda", "odd_b", 1), ("xoddb", "odd", 0)):
        pins += [f"v({tx}.xmux2.{latch}.store)={stimulus.level(stored)}",
                 f"v({tx}.xmux2.{inverse})={stimulus.level(not stored)}"]
    return "".join(f".ic {pin}\n" for pin in pins)


def front_end_deck(params, stream, steer, idle_bit, name, release):
    """Driver, plate and amplifier alone from the idle state that idle_bit gives, settle released at
    release (s).

    The plate's baseline drift is read on these decks at ngspice's 1 ps step: at tt the drift from
    the high idle state read 0.68, 0.72 and 2.22 mV at 0.5, 1 and 2 ps steps, and the lane deck
    runs at a longer one."""
    text = "Vdd vdd 0 {vdd}\n"
    start = crossing(params, 0) - NEIGHBOUR_LEAD
    bits = [idle_bit] * (8 * IDLE_WORDS) + stream[8 * IDLE_WORDS:]
    text += "\n* serial data through a driver stage like tx_mux2's output buffer\n"
    text += source("data", "data", stimulus.bit_wave(bits, start, UI))
    text += stimulus.inverter("buffer", "data", 4) + stimulus.inverter("serial", "buffer", 12)
    text += "".join(f"Ven{segment} en{segment} 0 {stimulus.level(enabled)}\n"
                    for segment, enabled in enumerate(codes.enables(steer)))
    text += ("Xdriver serial en0 en1 en2 en3 en4 en5 seg0 seg1 seg2 seg3 seg4 seg5 vdd 0 tx_driver\n"
             "Xplate seg0 seg1 seg2 seg3 seg4 seg5 rx agg_a agg_b 0 plate_pair\n")
    text += neighbour_sources(params, stream)
    text += source("settle", "settle", stimulus.pwl([(0, "{vdd}"), (release - EDGE / 2, "{vdd}"), (release + EDGE / 2, 0)]))
    text += "Xamp rx settle amp vdd 0 rx_amp\n" + characterise.parked_slicers("amp")
    stop = crossing(params, len(stream) - FLUSH_BITS) + 2 * UI
    text += f".options klu\n.save v(rx) v(amp)\n.tran 1p {stop * 1e12:.1f}p\n"
    text += f".control\nrun\nwrdata {name}.txt v(rx) v(amp)\n.endc\n.end\n"
    return text


def train(folder, params_file):
    """Cold training and warm wake of 16 bits on the model; the codes of every bit."""
    if not TRAIN.is_file():
        raise RuntimeError(f"{TRAIN} is not built (make model)")
    out = folder / "train"
    out.mkdir(exist_ok=True)
    result = subprocess.run([str(TRAIN), f"+params={params_file}", f"+out={out}", "+train_only"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "train.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"train exited {result.returncode}, see train.log")
    return codes.read_codes(out / "codes.txt")


def replay(folder, params_file, settings, stream, params):
    """bit 0 on the model with the transistor lane's codes and streams; its slicer input."""
    if not REPLAY.is_file():
        raise RuntimeError(f"{REPLAY} is not built (make model)")
    model_stream = stream[8 * IDLE_WORDS:]
    lines = [f"{name} {settings[name]}" for name in ("steer", "vref_even", "vref_odd", "deskew_even",
                                                     "deskew_odd", "strobe_sel")]
    lines.append(f"settle_release_ps {settle_release(params) * 1e12:.3f}")
    lines.append("stream_bit0 " + "".join(map(str, model_stream)))
    # the model's neighbour plates fall for a 1, the bench's rise
    for name, phase in zip(("stream_bit1", "stream_outer"), NEIGHBOUR_PHASES):
        lines.append(f"{name} " + "".join(str(1 - bit) for bit in neighbour(stream, phase)[8 * IDLE_WORDS:]))
    (folder / "replay.stim").write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(REPLAY), f"+params={params_file}", "+stimulus=replay.stim", "+wave=replay_wave.txt",
                             "+bits=replay_bits.txt"], cwd=folder, capture_output=True, text=True)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"replay exited {result.returncode}, see replay.log")
    table = np.loadtxt(folder / "replay_wave.txt", ndmin=2)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 100:
        raise RuntimeError("replay_wave.txt does not hold a waveform")
    # the model writes its starting step twice
    repeated = np.concatenate(([False], (np.diff(table[:, 0]) == 0) & (np.diff(table[:, 1]) == 0)))
    return table[~repeated, 0] * 1e-12, table[~repeated, 1]


def received_bits(run, vdd):
    time = run["time"]
    strobes = wave.rising_edges(time, run["v(rx_strobe)"], vdd / 2)
    samples = strobes + SAMPLE_AFTER_STROBE
    samples = samples[samples < time[-1]]
    even = [prbs.sample_bits(time, run[f"v(qe{pin})"], samples, vdd / 2) for pin in range(4)]
    odd = [prbs.sample_bits(time, run[f"v(qo{pin})"], samples, vdd / 2) for pin in range(4)]
    return prbs.interleave(even, odd)


def slicer_margins(run, t_first, bits, clock, vref, delay, vdd):
    """Sampling margins of one slicer, and its margin against a moved sampling instant."""
    edges = wave.rising_edges(run["time"], run[clock], vdd / 2) + delay
    times, expected = margins.bits_at(edges, t_first, UI, bits)
    reference = float(np.mean(run[vref][run["time"] > t_first]))
    amp = run["v(xlane.xrx.amp)"]
    return (margins.sampling_margins(run["time"], amp, reference, times, expected, UI),
            margins.margin_curve(run["time"], amp, reference, times, expected, UI))


def slicer_resolution(folder, vdd):
    """Resolution figures of the slicer check's sweep over the reference codes."""
    decisions = resolution.sweep(folder, SLICER_CHECK.read_text(), vdd)
    for code, decision in decisions.items():
        log(f"slicer code {code} at {decision.level:.4f} V: +20 mV {decision.rise * 1e12:.1f} ps, "
            f"-20 mV {decision.fall * 1e12:.1f} ps")
    return resolution.span_figures(decisions)


def read_run(folder, name):
    names = [probe.replace("xlane.", "").replace("xrx.", "") for probe in PROBES]
    data = wave.read_wrdata(folder / f"{name}.txt", names)
    return {probe: data[short] for probe, short in zip(PROBES, names)} | {"time": data["time"]}


def sampling(run, results, stream, vdd, t_first=None):
    """Bit errors and both slicers' sampling margins of one lane run, with the bits starting at t_first
    or, without it, where this run's slicer input puts them."""
    first = first_compared()
    bits = stream[first:first + PRBS_BITS]
    if t_first is None:
        predicted = crossing(results, first)
        t_first = eye.bit_start(run["time"], run["v(xlane.xrx.amp)"], UI, bits, predicted - UI / 2,
                                predicted + UI / 2)
    shift, errors, checked = prbs.locate(received_bits(run, vdd), stream, first, PRBS_BITS)
    delay = results["slicer_delay_ps"] * 1e-12
    even = slicer_margins(run, t_first, bits, "v(xlane.xrx.clk_even)", "v(xlane.xrx.vref_even)", delay, vdd)
    odd = slicer_margins(run, t_first, bits, "v(xlane.xrx.clk_odd)", "v(xlane.xrx.vref_odd)", delay, vdd)
    return t_first, bits, shift, errors, checked, even, odd


def margin_figures(even, odd, prefix=""):
    """Both slicers' voltage and timing margins, the times in UI."""
    return {f"{prefix}{name}_{figure}": value
            for name, margins in (("even", even), ("odd", odd))
            for figure, value in (("margin_mv", margins.volts * 1e3), ("early_ui", margins.early / UI),
                                  ("late_ui", margins.late / UI))}


def code_figures(settings, prefix=""):
    """Bit 0's trained codes and flags."""
    return {f"{prefix}steer_position": settings["steer"],
            f"{prefix}vref_even_code": settings["vref_even"],
            f"{prefix}vref_odd_code": settings["vref_odd"],
            f"{prefix}deskew_even_code": settings["deskew_even"],
            f"{prefix}deskew_odd_code": settings["deskew_odd"],
            f"{prefix}strobe_sel": settings["strobe_sel"],
            f"{prefix}training_flags": settings["flags"]}


def codes_only():
    """Characterise and train at the run's corner; the logic writes the codes to train/codes.txt."""
    folder, vdd = stimulus.environment("lane")
    geometry = (float(os.environ["SIGNOFF_GAP_UM"]), float(os.environ["SIGNOFF_OFFSET_UM"]))
    characterise.characterise(folder, vdd, [geometry])
    settings = train(folder, characterise.parameter_file(folder, geometry))[0]
    log(f"lane at {os.environ['SIGNOFF_TEMP']} C: codes of bit 0 {settings}")


def main():
    folder, vdd = stimulus.environment("lane")
    geometry = (float(os.environ["SIGNOFF_GAP_UM"]), float(os.environ["SIGNOFF_OFFSET_UM"]))
    other_end = start_other_end(folder, float(os.environ["SIGNOFF_TEMP"]))
    checks = {name: stimulus.start(folder, name.replace("char_", "check_"),
                                   (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1])
              for name in CHECKS}
    slicer_check = stimulus.start(folder, "check_slicer", SLICER_CHECK.read_text().split("\n", 1)[1])

    # characterise, then train 16 bits on the model
    results = characterise.characterise(folder, vdd, [geometry])[geometry]
    params_file = characterise.parameter_file(folder, geometry)
    trained = train(folder, params_file)
    settings = trained[0]
    if settings["flags"]:
        log(f"lane: bit 0 ends training with flags {settings['flags']:05b}")
    log(f"lane: codes of bit 0 {settings}")

    # the transistor lane on bit 0's codes, and the front end from each idle state for the drift
    stream = serial_stream()
    # the last compared bit leaves its deser4 within two words and is read 600 ps after a strobe
    stop = crossing(results, first_compared() + PRBS_BITS) + 3 * WORD_PERIOD
    lane_job = stimulus.start(folder, "lane", lane_deck(results, settings, stream, results["clock_plate_v"], stop),
                              levels=True)
    # from the lane's idle state released as the lane deck is, and from the other released mid-bit
    releases = {"low": (1, settle_release(results)), "high": (0, settle_release(results) + UI / 2)}
    front_jobs = {idle: stimulus.start(folder, f"front_end_idle_{idle}",
                                       front_end_deck(results, stream, settings["steer"], bit, f"front_end_idle_{idle}",
                                                      release))
                  for idle, (bit, release) in releases.items()}

    # the same lane on the codes trained at the other end of the temperature range
    held = None
    if other_end is not None:
        held = finish_other_end(folder, other_end)
        log(f"lane: codes of bit 0 trained at the other end of the temperature range {held}")
        held_job = stimulus.start(folder, "lane_held",
                                  lane_deck(results, held, stream, results["clock_plate_v"], stop, "lane_held"),
                                  levels=True)
    model_time, model_amp = replay(folder, params_file, settings, stream, results)
    figures = {}
    for name, job in checks.items():
        found = stimulus.finish(folder, job)
        missing = [figure for figure in CHECKS[name] if figure not in found]
        if missing:
            raise RuntimeError(f"{name}: no figure {', '.join(missing)}")
        figures |= {figure: found[figure] for figure in CHECKS[name]}
    stimulus.finish(folder, slicer_check)
    figures |= slicer_resolution(folder, vdd)
    for job in front_jobs.values():
        stimulus.finish(folder, job)
    stimulus.finish(folder, lane_job)
    if held is not None:
        stimulus.finish(folder, held_job)

    run = read_run(folder, "lane")
    t_first, bits, shift, errors, checked, (even, even_curve), (odd, odd_curve) = sampling(run, results, stream, vdd)
    first = first_compared()
    predicted = crossing(results, first)
    opening = eye.fold(run["time"], run["v(xlane.xrx.amp)"], UI, t_first, bits)
    drift = {}
    for idle in front_jobs:
        front = wave.read_wrdata(folder / f"front_end_idle_{idle}.txt", ["v(rx)", "v(amp)"])
        front_first = eye.bit_start(front["time"], front["v(amp)"], UI, bits, predicted - UI / 2, predicted + UI / 2)
        front_eye = eye.fold(front["time"], front["v(amp)"], UI, front_first, bits)
        drift[idle] = eye.baseline_drift(front["time"], front["v(rx)"], UI, front_first, bits, front_eye.phase)

    model_first = eye.bit_start(model_time, model_amp, UI, bits, predicted - UI / 2, predicted + UI / 2)
    model_eye = eye.fold(model_time, model_amp, UI, model_first, bits)

    window = (t_first, t_first + PRBS_BITS * UI)
    joules = {name: energy.supply_energy(run["time"], run[f"i(v{name})"], vdd, *window)
              for name in ("tx", "rx", "ctx", "crx")}
    np.savetxt(folder / "margins.txt", np.column_stack([even_curve[0] * 1e12, even_curve[1] * 1e3, odd_curve[1] * 1e3]),
               header=f"offset_ps even_mv odd_mv; even early {even.early * 1e12:.2f} late {even.late * 1e12:.2f}, "
                      f"odd early {odd.early * 1e12:.2f} late {odd.late * 1e12:.2f}")
    np.savetxt(folder / "eye.txt", np.column_stack([run["time"], run["v(xlane.xrx.amp)"]]),
               header=f"t_first {t_first:.6e} ui {UI:.6e} bits {''.join(map(str, bits))}")

    figures |= {
        "bit_errors": errors,
        "bits_checked": checked,
        "eye_height_mv": opening.height * 1e3,
        "eye_width_ui": opening.width,
        "model_eye_height_mv": model_eye.height * 1e3,
        "eye_height_error_pct": eye.eye_height_error_pct(model_eye.height * 1e3, opening.height * 1e3),
        "energy_pj_per_bit": energy.lane_energy_per_bit(joules, PRBS_BITS, SHARED_OVER) * 1e12,
        "energy_tx_pj_per_bit": joules["tx"] / PRBS_BITS * 1e12,
        "energy_rx_pj_per_bit": joules["rx"] / PRBS_BITS * 1e12,
        "energy_clock_pj_per_bit": (joules["ctx"] + joules["crx"]) / SHARED_OVER / PRBS_BITS * 1e12,
        "energy_tx_clock_pj_per_bit": energy.energy_per_bit(0.0, joules["ctx"], SHARED_OVER, PRBS_BITS) * 1e12,
        "energy_rx_clock_pj_per_bit": energy.energy_per_bit(0.0, joules["crx"], SHARED_OVER, PRBS_BITS) * 1e12,
        "baseline_drift_mv": max(drift.values()) * 1e3,
        "baseline_drift_idle_low_mv": drift["low"] * 1e3,
        "baseline_drift_idle_high_mv": drift["high"] * 1e3,
        **margin_figures(even, odd),
        "centring_error_ps": max(abs(even.centring_error), abs(odd.centring_error)) * 1e12,
        **code_figures(settings),
        "latency_bits": shift,
        "transistor_bits": round(stop / UI),
    }
    if held is not None:
        # the held deck sends the same data, and its slicers' kickback at other instants moved the best
        # fit of the bit start by up to 26 ps at ff_cold, which put sampling instants in the wrong bit
        *_, held_shift, held_errors, held_checked, (held_even, _), (held_odd, _) = sampling(
            read_run(folder, "lane_held"), results, stream, vdd, t_first)
        held_margins = (held_even.early, held_even.late, held_odd.early, held_odd.late)
        figures |= {
            "held_bit_errors": held_errors,
            "held_bits_checked": held_checked,
            "held_margin_ui": min(held_margins) / UI,
            **margin_figures(held_even, held_odd, "held_"),
            "held_latency_bits": held_shift,
            **code_figures(held, "held_"),
        }
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", action="store_true", help="characterise and train only")
    try:
        codes_only() if parser.parse_args().codes else main()
    except (RuntimeError, ValueError, KeyError) as error:
        sys.exit(f"lane: {error}")
