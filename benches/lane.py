#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes, energy, eye, prbs, wave  # noqa: E402

UI = 78.125e-12
PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
PREAMBLE_BITS = 64
SETTLE_BITS = 32
PRBS_BITS = 127
PRE_RUN_PRBS_BITS = 24
PRE_RUN_PREAMBLE_BITS = 40
# bits simulated after the stream ends: the pre-run needs the slicer input only,
# the lane the deserialiser outputs too
PRE_RUN_FLUSH_BITS = 16
FLUSH_BITS = 36
SHARED_OVER = 16
EDGE = 15e-12
SOURCE_OHMS = 200
SAMPLE_AFTER_STROBE = 600e-12
NEIGHBOUR_PHASES = (42, 85)
# lag of the strobe's rising edge after the even clock's rising edge at which deser4
# retimes on the rising edge; outside it, strobe_sel takes the falling edge
STROBE_RISING_WINDOW = (46.5e-12, 124.6e-12)

CHARACTERISATION = {
    "char_rx_amp": ("rx_amp_gain", "rx_amp_linearity_pct", "rx_amp_trip_v", "rx_amp_supply_ua"),
    "char_plate": ("plate_swing_pos0_mv", "plate_swing_pos1_mv", "plate_swing_pos2_mv"),
    "char_slicer": ("slicer_resolve_low_ps", "slicer_resolve_high_ps"),
    "char_ref_dac": ("ref_dac_low_v", "ref_dac_high_v", "ref_dac_max_step_mv", "ref_dac_min_step_mv"),
    "deskew": ("max_step_ps", "min_step_ps", "range_ps", "delay_code0_ps"),
}
LEVELS = ("tx_slice", "rx_slice", "clk_group", "lane")
FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix|no convergence|fatal", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"lane: {', '.join(missing)} not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        sys.exit(f"lane: {osdi} not found")
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")
    return folder, float(os.environ["SIGNOFF_VDD"])


def log(text):
    print(text, file=sys.stderr, flush=True)


def start(folder, name, body, levels=False):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if levels:
        includes += [str(ROOT / "netlist" / f"{level}.sp") for level in LEVELS]
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n" + "".join(f".include {path}\n" for path in includes) + body)
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return name, process


def finish(folder, job):
    name, process = job
    status = process.wait()
    text = (folder / f"{name}.log").read_text()
    if status != 0:
        raise RuntimeError(f"{name}: ngspice exited {status}, see {name}.log")
    figures = {}
    for line in text.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise RuntimeError(f"{name}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def start_bench(folder, bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return start(folder, bench, text.split("\n", 1)[1])


def finish_bench(folder, job):
    result = finish(folder, job)
    names = CHARACTERISATION[job[0]]
    missing = [name for name in names if name not in result]
    if missing:
        raise RuntimeError(f"{job[0]}: no figure {', '.join(missing)}")
    return {name: result[name] for name in names}


def deskew_table(folder):
    table = np.loadtxt(folder / "deskew_table.txt")
    if table.shape != (64, 2) or not np.array_equal(table[:, 0], np.arange(64)):
        raise RuntimeError("deskew_table.txt does not hold 64 codes")
    return table[:, 1] * 1e-12


def serial_stream(prbs_bits, preamble_bits=PREAMBLE_BITS, tail=16):
    # the level pattern starts half a run in, so settle ends in the middle of a run,
    # where the plate passes through its balanced mean
    level = ([1] * 8 + [0] * 8) * (preamble_bits // 16 + 1)
    level = level[4:4 + preamble_bits]
    return level + prbs.prbs7(prbs_bits + tail)


def neighbour(stream, phase):
    pattern = prbs.prbs7(PRBS_BITS)
    return [pattern[(index + phase) % PRBS_BITS] for index in range(len(stream))]


def pwl(times_values):
    points = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in times_values)
    return f"pwl({points})"


def bit_wave(bits, t_start, bit_time, high="{vdd}"):
    """PWL of NRZ bits with EDGE-long ramps centred on each boundary."""
    points = [(0.0, high if bits[0] else 0)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = t_start + index * bit_time
        points.append((boundary - EDGE / 2, high if bits[index - 1] else 0))
        points.append((boundary + EDGE / 2, high if bits[index] else 0))
    return pwl(points)


def source(name, node, wave_text, ohms=SOURCE_OHMS):
    return f"V{name} {name}_src 0 {wave_text}\nR{name} {name}_src {node} {ohms}\n"


def level(value):
    return "{vdd}" if value else "0"


def code_sources(prefix, code, width):
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {level((code >> bit) & 1)}\n" for bit in range(width))


# transmit timing from the clock source: first 50% crossing of clk_in, and
# the change of the data for word w at CLOCK_START + (4 w - 1) periods + DATA_LAG
CLOCK_START = 107.5e-12
DATA_LAG = 55e-12
DIVIDERS = ("xtx_div3g2", "xtx_div1g6", "xrx_div3g2", "xrx_div1g6", "xrx_div800")

# gate fins that one bit puts on each shared clock net, both polarities; the
# other 15 bits hang on these nets as inverters on vdd_dummy
PIN_FINS = {"tx_clk": 16, "tx_clkb": 16, "tx_clk3g2": 8, "tx_clk1g6": 8,
            "rx_clk": 6, "rx_clkb": 6, "rx_strobe": 2}
NEAR_BITS = 12
PROBES = ("v(xlane.xrx.amp)", "v(xlane.rx)", "v(xlane.xrx.clk_even)", "v(xlane.xrx.clk_odd)",
          "v(rx_strobe)", "v(xlane.xrx.vref_even)", "v(xlane.xrx.vref_odd)",
          "v(qe0)", "v(qe1)", "v(qe2)", "v(qe3)", "v(qo0)", "v(qo1)", "v(qo2)", "v(qo3)",
          "i(vtx)", "i(vrx)", "i(vctx)", "i(vcrx)")


def dummy(name, node, bits):
    fins = max(1, round(PIN_FINS[name.split(":")[0]] * bits / 2))
    tag = name.replace(":", "_")
    return (f"Ndum_{tag}_n dum_{tag} {node} 0 0 nmos_lvt l=20n nfin={fins}\n"
            f"Ndum_{tag}_p dum_{tag} {node} vdd_dummy vdd_dummy pmos_lvt l=20n nfin={fins}\n")


def lane_deck(stream, settings, stop, data_file):
    words = (len(stream) + 7) // 8
    padded = stream + [0] * (8 * words - len(stream))
    text = ["* supplies, split for the energy figure"]
    for name in ("tx", "rx", "ctx", "crx", "dummy"):
        text.append(f"V{name} vdd_{name} 0 {{vdd}}")

    text.append("\n* forwarded-rate clock source, complementary")
    start = CLOCK_START - EDGE / 2
    text.append(f"Vclk clk_src 0 pulse(0 {{vdd}} {start * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
                f"{(UI - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.3f}p)")
    text.append(f"Vclkb clkb_src 0 pulse({{vdd}} 0 {start * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
                f"{(UI - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.3f}p)")
    text.append(f"Rclk clk_src clk_in {SOURCE_OHMS}\nRclkb clkb_src clkb_in {SOURCE_OHMS}")

    text.append("\n* transmit data, one word of 8 serial bits every 1.6 GHz cycle")
    first_change = CLOCK_START - PERIOD + DATA_LAG
    for side, offset in (("de", 0), ("do", 1)):
        for pin in range(4):
            bits = [padded[8 * word + 2 * pin + offset] for word in range(words)]
            text.append(source(f"{side}{pin}", f"{side}{pin}", bit_wave(bits, first_change, 4 * PERIOD)).rstrip())

    text.append("\n* neighbour plates, full swing PRBS7 at their own phases")
    launch = CLOCK_START + settings["launch_s"]
    for name, phase in zip(("agg_a", "agg_b"), NEIGHBOUR_PHASES):
        text.append(source(name, name, bit_wave(neighbour(stream, phase), launch, UI)).rstrip())
        text.append(f"Cseg_{name} {name} 0 {{40f*cap_scale}}")

    text.append("\n* settle for the first preamble bits at the plate")
    settle_end = launch + SETTLE_BITS * UI
    text.append(source("settle", "settle", pwl([(0, "{vdd}"), (settle_end, "{vdd}"), (settle_end + EDGE, 0)])).rstrip())

    text.append("\n* steering and codes, static")
    for segment in range(6):
        on = settings["position"] <= segment < settings["position"] + 4
        text.append(f"Ven{segment} en{segment} 0 {level(on)}")
    text.append(code_sources("ve", settings["vref_even"], 7).rstrip())
    text.append(code_sources("vo", settings["vref_odd"], 7).rstrip())
    text.append(code_sources("ke", settings["deskew_even"], 6).rstrip())
    text.append(code_sources("ko", settings["deskew_odd"], 6).rstrip())
    text.append(f"Vstrobe_sel strobe_sel 0 {level(settings['strobe_sel'])}")

    text.append("\n* the lane")
    text.append("Xlane de0 de1 de2 de3 do0 do1 do2 do3 clk_in clkb_in settle en0 en1 en2 en3 en4 en5 agg_a agg_b\n"
                "+ strobe_sel ve0 ve1 ve2 ve3 ve4 ve5 ve6 vo0 vo1 vo2 vo3 vo4 vo5 vo6\n"
                "+ ke0 ke1 ke2 ke3 ke4 ke5 ko0 ko1 ko2 ko3 ko4 ko5\n"
                "+ qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3\n"
                "+ tx_clk tx_clkb tx_clk3g2 tx_clk1g6 rx_clk rx_clkb rx_strobe rx_clk_near rx_clkb_near rx_strobe_near rx_clk800\n"
                "+ vdd_tx vdd_rx vdd_ctx vdd_crx 0 lane")

    text.append("\n* receive logic inputs")
    for output in ("qe0", "qe1", "qe2", "qe3", "qo0", "qo1", "qo2", "qo3", "rx_clk800"):
        text.append(f"Nlogic_{output}_n logic_{output} {output} 0 0 nmos_lvt l=20n nfin=2")
        text.append(f"Nlogic_{output}_p logic_{output} {output} vdd_dummy vdd_dummy pmos_lvt l=20n nfin=2")

    text.append("\n* the other 15 bits on the shared clock nets")
    for name in ("tx_clk", "tx_clkb", "tx_clk3g2", "tx_clk1g6"):
        text.append(dummy(name, name, 15).rstrip())
    for name in ("rx_clk", "rx_clkb", "rx_strobe"):
        text.append(dummy(f"{name}:near", f"{name}_near", NEAR_BITS).rstrip())
        text.append(dummy(f"{name}:far", name, 15 - NEAR_BITS).rstrip())

    text.append("\n* divider phases")
    text.append(".ic " + " ".join(f"v(xlane.xclock.{divider}.state)=0" for divider in DIVIDERS))
    text.append(".options klu")
    text.append(".save " + " ".join(PROBES))
    text.append(f"\n.tran 1p {stop * 1e12:.1f}p")
    text.append(".control\nrun\n"
                f"wrdata {data_file} {' '.join(PROBES)}\n"
                ".endc\n.end\n")
    return "\n".join(text)


def start_lane(folder, name, stream, settings, flush_bits):
    stop = CLOCK_START + (len(stream) + flush_bits) * UI
    return start(folder, name, lane_deck(stream, settings, stop, f"{name}.txt"), levels=True)


def finish_lane(folder, job):
    finish(folder, job)
    names = [probe.replace("xlane.", "").replace("xrx.", "") for probe in PROBES]
    data = wave.read_wrdata(folder / f"{job[0]}.txt", names)
    return {probe: data[short] for probe, short in zip(PROBES, names)} | {"time": data["time"]}


def slicer_input_eye(run, stream, first, count, earliest, latest):
    time, amp = run["time"], run["v(xlane.xrx.amp)"]
    bits = stream[first:first + count]
    base = CLOCK_START + first * UI
    t_first = eye.bit_start(time, amp, UI, bits, base + earliest, base + latest)
    return t_first, eye.fold(time, amp, UI, t_first, bits)


def received_bits(run, vdd):
    time = run["time"]
    strobes = wave.rising_edges(time, run["v(rx_strobe)"], vdd / 2)
    samples = strobes + SAMPLE_AFTER_STROBE
    samples = samples[samples < time[-1]]
    even = [prbs.sample_bits(time, run[f"v(qe{pin})"], samples, vdd / 2) for pin in range(4)]
    odd = [prbs.sample_bits(time, run[f"v(qo{pin})"], samples, vdd / 2) for pin in range(4)]
    return prbs.interleave(even, odd)


def sampling_phase(run, t_first, name):
    edges = wave.rising_edges(run["time"], run[name], float(np.max(run[name])) / 2)
    edges = edges[edges > t_first]
    return float(np.median(np.mod(edges - t_first, UI))), edges


def main():
    folder, vdd = environment()

    # block characterisation, side by side, and the pre-run as soon as the front end is known
    jobs = {bench: start_bench(folder, bench) for bench in CHARACTERISATION}
    figures = finish_bench(folder, jobs["char_rx_amp"]) | finish_bench(folder, jobs["char_plate"])
    gain = figures["rx_amp_gain"]
    nominal_low, nominal_high = 0.2 * vdd, vdd * (0.2 + 0.6 * 127 / 128)
    separations = [figures[f"plate_swing_pos{index}_mv"] * gain for index in range(3)]
    settings = {
        "position": codes.steering_position(separations, tie=2 * 0.6 * vdd / 128 * 1e3),
        "vref_even": codes.dac_code(figures["rx_amp_trip_v"], nominal_low, nominal_high),
        "vref_odd": codes.dac_code(figures["rx_amp_trip_v"], nominal_low, nominal_high),
        "deskew_even": 32, "deskew_odd": 32,
        "strobe_sel": 0,
        "launch_s": 0.6e-9,
    }

    # short run for the sampling phases and levels
    stream = serial_stream(PRE_RUN_PRBS_BITS, PRE_RUN_PREAMBLE_BITS, tail=0)
    log(f"lane: pre-run with {settings}")
    pre_job = start_lane(folder, "lane_pre", stream, settings, PRE_RUN_FLUSH_BITS)
    for bench in ("char_slicer", "char_ref_dac", "deskew"):
        figures |= finish_bench(folder, jobs[bench])
    delays = deskew_table(folder)
    low, high = figures["ref_dac_low_v"], figures["ref_dac_high_v"]
    pre = finish_lane(folder, pre_job)
    t_first, opening = slicer_input_eye(pre, stream, PRE_RUN_PREAMBLE_BITS, PRE_RUN_PRBS_BITS, 0.1e-9, 1.0e-9)
    even_phase, even_edges = sampling_phase(pre, t_first, "v(xlane.xrx.clk_even)")
    odd_phase, _ = sampling_phase(pre, t_first, "v(xlane.xrx.clk_odd)")
    even_code, odd_code = codes.deskew_pair(delays, 32, 32, codes.wrap(opening.phase - even_phase, UI),
                                             codes.wrap(opening.phase - odd_phase, UI), UI)
    bits = stream[PRE_RUN_PREAMBLE_BITS:PRE_RUN_PREAMBLE_BITS + PRE_RUN_PRBS_BITS]
    level_high, level_low = eye.levels(pre["time"], pre["v(xlane.xrx.amp)"], UI, t_first, bits, opening.phase)
    middle = (level_high + level_low) / 2

    strobe_edges = wave.rising_edges(pre["time"], pre["v(rx_strobe)"], vdd / 2)
    moved = even_edges + delays[even_code] - delays[32]
    settings |= {
        "vref_even": codes.dac_code(middle, low, high),
        "vref_odd": codes.dac_code(middle, low, high),
        "deskew_even": even_code, "deskew_odd": odd_code,
        "strobe_sel": codes.strobe_select(moved, strobe_edges[strobe_edges > t_first], PERIOD, *STROBE_RISING_WINDOW),
        "launch_s": t_first - PRE_RUN_PREAMBLE_BITS * UI - CLOCK_START,
    }
    (folder / "codes.txt").write_text("".join(f"{key} = {value}\n" for key, value in settings.items()))

    # the lane with the codes
    stream = serial_stream(PRBS_BITS)
    log(f"lane: run with {settings}")
    run = finish_lane(folder, start_lane(folder, "lane", stream, settings, FLUSH_BITS))
    earliest = settings["launch_s"] - WORD_PERIOD
    t_first, opening = slicer_input_eye(run, stream, PREAMBLE_BITS, PRBS_BITS, earliest, earliest + 2 * WORD_PERIOD)
    bits = stream[PREAMBLE_BITS:PREAMBLE_BITS + PRBS_BITS]
    drift = eye.baseline_drift(run["time"], run["v(xlane.rx)"], UI, t_first, bits, opening.phase)

    received = received_bits(run, vdd)
    shift, errors, checked = prbs.locate(received, stream, PREAMBLE_BITS, PRBS_BITS)

    window = (t_first, t_first + PRBS_BITS * UI)
    joules = {name: energy.supply_energy(run["time"], run[f"i(v{name})"], vdd, *window)
              for name in ("tx", "rx", "ctx", "crx")}
    per_bit = energy.energy_per_bit(joules["tx"] + joules["rx"], joules["ctx"] + joules["crx"],
                                    SHARED_OVER, PRBS_BITS)
    np.savetxt(folder / "eye.txt", np.column_stack([run["time"], run["v(xlane.xrx.amp)"]]),
               header=f"t_first {t_first:.6e} ui {UI:.6e} bits {''.join(map(str, bits))}")

    results = {
        "bit_errors": errors,
        "bits_checked": checked,
        "eye_height_mv": opening.height * 1e3,
        "eye_width_ui": opening.width,
        "energy_pj_per_bit": per_bit * 1e12,
        "energy_tx_pj_per_bit": joules["tx"] / PRBS_BITS * 1e12,
        "energy_rx_pj_per_bit": joules["rx"] / PRBS_BITS * 1e12,
        "energy_clock_pj_per_bit": (joules["ctx"] + joules["crx"]) / SHARED_OVER / PRBS_BITS * 1e12,
        "baseline_drift_mv": drift * 1e3,
        "rx_amp_gain": gain,
        "rx_amp_linearity_pct": figures["rx_amp_linearity_pct"],
        "slicer_resolve_low_ps": figures["slicer_resolve_low_ps"],
        "slicer_resolve_high_ps": figures["slicer_resolve_high_ps"],
        "steer_position": settings["position"],
        "vref_even_code": settings["vref_even"],
        "vref_odd_code": settings["vref_odd"],
        "deskew_even_code": settings["deskew_even"],
        "deskew_odd_code": settings["deskew_odd"],
        "strobe_sel": settings["strobe_sel"],
        "latency_bits": shift,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
