import concurrent.futures
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import stimulus  # noqa: E402
from measure import edges, flip, parameters, response, wave  # noqa: E402
from stimulus import EDGE, PERIOD, UI, WORD_PERIOD  # noqa: E402

NOMINAL = (1.0, 0.0)
SLOTS = threading.BoundedSemaphore(2)

# the devices' thermal nodes leave the first newton matrix of an operating point singular, and
# source stepping from the start takes a quarter of the iterations of gmin stepping; where it
# fails (a floating node held off its dc point, or some trials at the extreme corners) the deck
# is run again with gmin stepping
QUICK_OPERATING_POINT = "klu noopiter gminsteps=0"
OPERATING_POINT = "klu"
SOURCE_STEPPING_FAILED = "source stepping failed"

# plate steps, one segment or neighbour at a time
PLATE_STEP = 100e-12
PLATE_START = 60e-12
ENABLE_AFTER = 15e-12
NEIGHBOUR_LAG = 20e-12
PLATE_BEFORE = (-45e-12, -22e-12)
PLATE_AFTER = (35e-12, 62e-12)
STEERED = (1, 2, 3, 4)

# clock and transmit paths: word 1 carries a pulse of two ones from b0
PATH_WORD = 1
PATH_BITS = [0] * 8 + [1, 1, 0, 0, 0, 0, 0, 0] + [0] * 8
# with doubled wire loads at ss_cold the receive clocks come within 0.5 ps of their steady phase only
# from about 1080 ps, and the three rising edges before 1310 ps spread over 0.66 ps, so the deck runs
# two source periods longer; the path pulse ends by 1220 ps at ss_hot
PATH_STOP = 1622.5e-12
CLOCK_PLATE_CYCLES = 6

# slicer trials
OFFSET_SPAN = 0.02
OFFSET_RESOLUTION = 0.2e-3
DELAY_SPAN = 40e-12
APERTURE_SPAN = 30e-12
TIME_RESOLUTION = 0.5e-12
SLICER_CLOCK = 70e-12
DECIDE_AFTER = UI - 3e-12
DATA_SWING = 0.2
SMALL_STEP = 0.02
CLK_Q_INPUT = 0.02
DATA_EDGE_FAST = 2e-12

# deser4 trials: a strobe taken on the retiming edge reaches strobe_out a period before one
# that is not, so a trial is read half a period after a strobe well ahead reaches it
DESER_EDGE = 85e-12
DESER_ADVANCES = (-30e-12, 70e-12)
DESER_RESOLUTION = 2e-12
DESER_REFERENCE_STOP = 320e-12


class CharacteriseError(RuntimeError):
    pass


def run(folder, name, circuit, analyses, levels=False, params=None, options=QUICK_OPERATING_POINT):
    """Run one deck in a free slot.

    analyses: (commands, suffix, vectors) in order; each writes NAME_SUFFIX.txt.
    Returns {suffix: vectors read back}."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for commands, suffix, vectors in analyses:
        control += [commands, f"wrdata {name}_{suffix}.txt {' '.join(vectors)}"]

    def body(choice):
        return circuit + f".options {choice}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    with SLOTS:
        try:
            stimulus.finish(folder, stimulus.start(folder, name, body(options), levels=levels, params=params))
        except stimulus.DeckError:
            if options != QUICK_OPERATING_POINT or SOURCE_STEPPING_FAILED not in (folder / f"{name}.log").read_text():
                raise
            stimulus.log(f"{name}: {SOURCE_STEPPING_FAILED}, run again with gmin stepping")
            stimulus.finish(folder, stimulus.start(folder, name, body(OPERATING_POINT), levels=levels, params=params))
    return {suffix: wave.read_wrdata(folder / f"{name}_{suffix}.txt", vectors)
            for _, suffix, vectors in analyses}


def parked_slicers(node, supply="vdd"):
    """The lane's two slicers on node, clocks parked low, as the input pairs and tails that node sees.

    With the clock low both tails are off, the fall nodes sit at the supply and the rise nodes at
    ground, and the other 30 devices of each slicer only add cpu: the front-end decks gave the same
    drift within 0.001 mV and the same amp output within 0.07 mV at tt and ff_cold, in 57 % of the cpu."""
    text = stimulus.source("park_ref", "park_ref", "{vdd/2}")
    for slicer in ("even", "odd"):
        text += stimulus.device(f"{slicer}_tail_n", f"{slicer}_tail_n", "0", "0", "0", "nmos_lvt", 6)
        text += stimulus.device(f"{slicer}_tail_p", f"{slicer}_tail_p", supply, supply, supply, "pmos_lvt", 10)
        for side, gate in (("1", node), ("2", "park_ref")):
            for half in "ab":
                text += stimulus.device(f"{slicer}_input_n{side}{half}", supply, gate, f"{slicer}_tail_n", "0",
                                        "nmos_lvt", 2)
                text += stimulus.device(f"{slicer}_input_p{side}{half}", "0", gate, f"{slicer}_tail_p", supply,
                                        "pmos_lvt", 5)
        text += "".join(f"Cw{slicer}_{tail} {slicer}_{tail} 0 {{0.15f*cap_scale*wire_scale}}\n"
                        for tail in ("tail_n", "tail_p"))
    return text


def ramp(start, stop, t_edge, edge=EDGE):
    return [(t_edge - edge / 2, start), (t_edge + edge / 2, stop)]


def steps(initial, changes):
    """PWL points from an initial level and (time, level) changes, EDGE-long ramps centred on each."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        points += ramp(level, new, time)
        level = new
    return points


# plate

def plate_schedule():
    """Changes of the driver input, enables and neighbour plate, and the edges they make.

    Each segment rises and falls alone with the driver's data input, then the neighbour, then
    the lane's four segments together. Enables change just after the input has risen, while
    every segment is held low, so their kick is over before the next measurement."""
    data, enables, edges_at = [], {segment: [] for segment in range(6)}, []
    t = PLATE_START
    enables[0].append((t - PLATE_STEP / 2, 1))
    for segment in range(6):
        data += [(t, 0), (t + PLATE_STEP, 1)]
        edges_at.append((f"seg{segment}", t, t + PLATE_STEP))
        enables[segment].append((t + PLATE_STEP + ENABLE_AFTER, 0))
        following = [segment + 1] if segment < 5 else STEERED
        for other in following:
            enables[other].append((t + PLATE_STEP + ENABLE_AFTER, 1))
        t += 2 * PLATE_STEP
    # the neighbour's source has no driver delay, so its steps lag to land where a segment's would
    edges_at.append(("agg_a", t + NEIGHBOUR_LAG, t + PLATE_STEP + NEIGHBOUR_LAG))
    t += 2 * PLATE_STEP
    data += [(t, 0), (t + PLATE_STEP, 1)]
    return data, enables, edges_at, (t, t + PLATE_STEP), t + 2 * PLATE_STEP


def plate_deck(vdd_value):
    data, enables, edges_at, steered, stop = plate_schedule()
    vdd = "{vdd}"
    text = "* supply\nVdd vdd 0 {vdd}\n"
    text += "\n* driver input through the mux's source impedance, and the enables\n"
    text += stimulus.source("in", "in", stimulus.pwl(steps(vdd, [(t, vdd if v else 0) for t, v in data])))
    for segment in range(6):
        wave_text = stimulus.pwl(steps(0, [(t, vdd if v else 0) for t, v in enables[segment]]))
        text += f"Ven{segment} en{segment} 0 {wave_text}\n"
    text += ("Xdriver in en0 en1 en2 en3 en4 en5 seg0 seg1 drive2 seg3 seg4 seg5 vdd 0 tx_driver\n"
             "Vprobe drive2 seg2 dc 0 ac 1\n")
    text += "\n* plate and neighbours\nXplate seg0 seg1 seg2 seg3 seg4 seg5 rx agg_a agg_b 0 plate_pair\n"
    neighbour = next(item for item in edges_at if item[0] == "agg_a")
    text += stimulus.source("agg_a", "agg_a", stimulus.pwl(steps(0, [(neighbour[1], vdd), (neighbour[2], 0)])))
    text += stimulus.source("agg_b", "agg_b", "0")
    text += "Cseg_agg_a agg_a 0 {40f*cap_scale}\nCseg_agg_b agg_b 0 {40f*cap_scale}\n"
    # the slicers on the amplifier's output move no plate figure by more than 0.02 %
    text += "\n* receiver\nVsettle settle 0 0\nXamp rx settle amp vdd 0 rx_amp\n"
    plate = "let plate_re = real(v(rx)/v(seg2))\nlet plate_im = imag(v(rx)/v(seg2))"
    analyses = [
        (f"ac dec 20 100k 1t\n{plate}", "ac_low", ["plate_re", "plate_im"]),
        (f"tran 1p {stop * 1e12:.1f}p", "tran",
         ["v(rx)"] + [f"v(seg{segment})" for segment in range(6)] + ["v(agg_a)"]),
        (f"alter vsettle dc = {vdd_value}\nac dec 20 100k 1t\n{plate}", "ac_high", ["plate_re", "plate_im"]),
    ]
    return text, analyses, edges_at, steered


def plate_figures(data, edges_at, steered, vdd):
    tran = data["tran"]
    time = tran["time"]
    before, after = PLATE_BEFORE, PLATE_AFTER
    figures = {}
    for node, rise, fall in edges_at:
        signal = tran[f"v({node})"]
        ratios = []
        for start, direction in ((rise, 1), (fall, -1)):
            edge = edges.first_crossing(time, signal, vdd / 2, direction, start, start + PLATE_STEP / 2)
            height = response.step_height(time, tran["v(rx)"], edge, [edge + t for t in before],
                                          [edge + t for t in after])
            swing = wave.value_at(time, signal, edge + after[1]) - wave.value_at(time, signal, edge + before[0])
            ratios.append(height / swing)
        figures["plate_k_neighbour" if node == "agg_a" else f"plate_k_{node}"] = float(np.mean(ratios))
    transitions = []
    for segment in STEERED:
        signal = tran[f"v(seg{segment})"]
        for start in steered:
            transitions.append(edges.transition_time(time, signal, start, start + PLATE_STEP - 10e-12))
    figures["seg_edge_ps"] = float(np.mean(transitions)) * 1e12
    for suffix, name in (("ac_low", "plate_tau_ps"), ("ac_high", "settle_tau_ps")):
        ac = data[suffix]
        figures[name] = response.highpass_tau(ac["time"], ac["plate_re"] + 1j * ac["plate_im"]) * 1e12
    return figures


def plate(folder, vdd, geometry, couplings=None):
    """Plate step figures at geometry, with plate_pair's couplings from the table there unless given."""
    gap_um, offset_um = geometry
    text, analyses, edges_at, steered = plate_deck(vdd)
    name = f"char_plate_{gap_um:g}um_{offset_um:g}um".replace(".", "p")
    data = run(folder, name, text, analyses, params={"gap_um": gap_um, "offset_um": offset_um} | (couplings or {}))
    return plate_figures(data, edges_at, steered, vdd)


# rx_amp

def rx_amp_deck(vdd_value):
    text = ("* supply\nVdd vdd 0 {vdd}\nVsettle settle 0 0\n"
            "\n* dc transfer from a source on the input\n"
            f"Vin in_src 0 0\nRin in_src in {stimulus.SOURCE_OHMS}\n"
            "Xamp in settle out vdd 0 rx_amp\n"
            "\n* ac from plate to output, the plate biased by the amplifier itself\n"
            "Vac ac_src 0 dc 0 ac 1\nCac ac_src plate 1p\n"
            "Xamp_ac plate settle amp vdd 0 rx_amp\n" + parked_slicers("amp"))
    analyses = [
        (f"dc vin 0 {vdd_value:.6f} {vdd_value / 64:.9f}", "dc", ["v(in)", "v(out)"]),
        ("ac dec 20 10meg 1t\nlet amp_re = real(v(amp)/v(plate))\nlet amp_im = imag(v(amp)/v(plate))",
         "ac", ["amp_re", "amp_im"]),
    ]
    return text, analyses


def rx_amp(folder, vdd):
    data = run(folder, "char_rx_amp", *rx_amp_deck(vdd))
    transfer = data["dc"]
    if transfer["v(in)"].size != 65:
        raise CharacteriseError(f"char_rx_amp: {transfer['v(in)'].size} dc points, not 65")
    figures = {f"amp_in_v{point}": float(value) for point, value in enumerate(transfer["v(in)"])}
    figures |= {f"amp_out_v{point}": float(value) for point, value in enumerate(transfer["v(out)"])}
    figures["amp_trip_v"] = response.unity_crossing(transfer["v(in)"], transfer["v(out)"])
    ac = data["ac"]
    poles = response.two_pole_fit(ac["time"], ac["amp_re"] + 1j * ac["amp_im"])
    figures["amp_pole1_ps"], figures["amp_pole2_ps"] = (pole * 1e12 for pole in poles)
    return figures


# ref_dac

def ref_dac_table_deck(vdd):
    text = ("* supply and code\nVdd vdd 0 {vdd}\n" + stimulus.code_sources("c", 0, 7)
            + "Xdac c0 c1 c2 c3 c4 c5 c6 ref vdd 0 ref_dac\n")
    loop = ("setplot new\nset table = $curplot\n"
            "let code = vector(128)\nlet level = vector(128)\nsetscale code\n"
            "let k = 0\nwhile k < 128\n"
            + "".join(f"  alter vc{bit} = {vdd} * (floor(k / {2 ** bit}) % 2)\n" for bit in range(7))
            + "  op\n  set point = $curplot\n  setplot $table\n  let level[k] = {$point}.v(ref)\n"
              "  destroy $point\n  let k = k + 1\nend")
    return text, [(loop, "table", ["level"])]


def ref_dac_table(folder, vdd):
    data = run(folder, "char_ref_dac", *ref_dac_table_deck(vdd))["table"]
    if not np.array_equal(data["time"], np.arange(128)):
        raise CharacteriseError("char_ref_dac: the table does not hold codes 0 to 127")
    return {f"dac_v{code}": float(value) for code, value in enumerate(data["level"])}


DAC_HOLD = 30e-9
DAC_CHANGES = [(DAC_HOLD, "{vdd}"), (2 * DAC_HOLD, 0)]


def ref_dac_step_deck():
    text = ("* supply, code 32 to 96 and back on the msb\nVdd vdd 0 {vdd}\n"
            + "".join(f"Vc{bit} c{bit} 0 {stimulus.level(bit == 5)}\n" for bit in range(6))
            + f"Vc6 c6 0 {stimulus.pwl(steps(0, DAC_CHANGES))}\n"
            + "Xdac c0 c1 c2 c3 c4 c5 c6 ref vdd 0 ref_dac\n"
            + "\n* slicer reference input as the load\n"
            + f"Vdata data 0 {{vdd/2}}\nRdata data inp {stimulus.SOURCE_OHMS}\nVpark park 0 0\n"
            + "Xslicer inp ref park q qb vdd 0 slicer\n")
    # the slow settling lets the solver take long steps; at 200 ps the step collapsed on a code
    # inverter at ss_hot with the slicer as the load, at 50 and 100 ps it did not
    return text, [(f"tran 1p {3 * DAC_HOLD * 1e12:.0f}p 0 50p", "tran", ["v(c6)", "v(ref)"])]


def ref_dac_step(folder, vdd, table):
    data = run(folder, "char_ref_dac_step", *ref_dac_step_deck())["tran"]
    time = data["time"]
    moments = [edges.first_crossing(time, data["v(c6)"], vdd / 2, direction, t - DAC_HOLD / 2, t + DAC_HOLD / 2)
               for (t, _), direction in zip(DAC_CHANGES, (1, -1))]
    # the mean step over the span the table covers, so a table that is not monotonic still gives one
    levels = [table[f"dac_v{code}"] for code in range(128)]
    step = (max(levels) - min(levels)) / 127
    finals = (table["dac_v96"], table["dac_v32"])
    settle, tau = response.slowest_step(time, data["v(ref)"], list(zip(moments, finals)), step / 2)
    return {"dac_settle_ps": settle * 1e12, "dac_tau_ps": tau * 1e12}


# slicer

def amp_edge(tau1, tau2, start, stop, t_mid):
    """PWL points of a two-pole step from start to stop whose half-way point falls at t_mid."""
    t = np.arange(0, 6 * tau1 + 1e-12, 1e-12)
    if abs(tau1 - tau2) < 1e-3 * tau1:
        shape = 1 - (1 + t / tau1) * np.exp(-t / tau1)
    else:
        shape = 1 - (tau1 * np.exp(-t / tau1) - tau2 * np.exp(-t / tau2)) / (tau1 - tau2)
    shift = t_mid - float(np.interp(0.5, shape, t))
    points = [(shift + tk, start + (stop - start) * sk) for tk, sk in zip(t, shape) if shift + tk > 0]
    return [(0.0, start)] + points + [(points[-1][0] + 1e-12, stop)]


def slicer_deck(vdd, code, data_points, previous):
    """One decision: clock pin rising at SLICER_CLOCK, q and qb starting at the previous decision."""
    q, qb = (vdd, 0) if previous else (0, vdd)
    text = ("* supply and reference\nVdd vdd 0 {vdd}\n" + stimulus.code_sources("c", code, 7)
            + "Xdac c0 c1 c2 c3 c4 c5 c6 ref vdd 0 ref_dac\n"
            + "\n* data and clock through their source impedance\n"
            + stimulus.source("data", "inp", stimulus.pwl([(t, f"{v:.6f}") for t, v in data_points]))
            + stimulus.source("clock", "clk", stimulus.pwl(steps(0, [(SLICER_CLOCK, "{vdd}")])))
            + "Xslicer inp ref clk q qb vdd 0 slicer\n"
            + "\n* deser4 data input\n" + stimulus.inverter("load", "q", 2)
            + f".ic v(q)={q} v(qb)={qb}\n")
    stop = SLICER_CLOCK + UI + 2e-12
    # a decision of 1 from q low ends the run once q is past half way
    early = "" if previous else f"stop when time > {SLICER_CLOCK * 1e12:.1f}p when v(q) > {vdd / 2}\n"
    return text, [(f"{early}tran 1p {stop * 1e12:.1f}p", "tran", ["v(clk)", "v(inp)", "v(q)", "v(qb)"])]


def slicer_trial(folder, name, vdd, code, data_points, previous):
    return run(folder, name, *slicer_deck(vdd, code, data_points, previous))["tran"]


def decision(trial, vdd):
    """The slicer's decision, q above qb just before the clock would fall again, or q risen before that."""
    time = trial["time"]
    clock = edges.first_crossing(time, trial["v(clk)"], vdd / 2, 1)
    if time[-1] < clock + DECIDE_AFTER:
        return bool(trial["v(q)"][-1] > vdd / 2)
    return bool(wave.value_at(time, trial["v(q)"] - trial["v(qb)"], clock + DECIDE_AFTER) > 0)


class Slicer:
    """Trials of one slicer and its reference, numbered in the order they run."""

    def __init__(self, folder, vdd, code):
        self.folder, self.vdd, self.code = folder, vdd, code
        self.count = 0
        self.last = None

    def trial(self, data_points, previous=0):
        self.count += 1
        name = f"char_slicer_{self.count:02d}"
        self.last = slicer_trial(self.folder, name, self.vdd, self.code, data_points, previous)
        return self.last

    def decide(self, data_points):
        return decision(self.trial(data_points), self.vdd)

    def level(self, volts):
        return self.decide([(0.0, volts)])

    def edge_flip(self, edge, window, above):
        """Edge time at which the decision flips, and the edge time of the last trial."""
        tried = []

        def decide(t_mid):
            tried.append(t_mid)
            return self.decide(edge(t_mid))
        return flip.flip_point(decide, *window, TIME_RESOLUTION, above=above), tried[-1]

    def pin_lag(self, t_mid, threshold, direction):
        """Data pin's crossing of the threshold after its source's, less the clock pin's after its source's."""
        time = self.last["time"]
        data = edges.first_crossing(time, self.last["v(inp)"], threshold, direction, t_mid - 20e-12)
        clock = edges.first_crossing(time, self.last["v(clk)"], self.vdd / 2, 1)
        return (data - t_mid) - (clock - SLICER_CLOCK)


def slicer(folder, vdd, amp, table):
    code = int(np.argmin([abs(table[f"dac_v{code}"] - amp["amp_trip_v"]) for code in range(128)]))
    reference = table[f"dac_v{code}"]
    bench = Slicer(folder, vdd, code)
    threshold = flip.flip_point(bench.level, reference - OFFSET_SPAN, reference + OFFSET_SPAN, OFFSET_RESOLUTION)
    figures = {"slicer_offset_mv": (threshold - reference) * 1e3}

    # full edges of the amplifier's shape either way, timed where the data pin crosses the
    # threshold against the clock pin's crossing; a rising edge that comes early gives a 1
    tau1, tau2 = amp["amp_pole1_ps"] * 1e-12, amp["amp_pole2_ps"] * 1e-12
    window = (SLICER_CLOCK - DELAY_SPAN, SLICER_CLOCK + DELAY_SPAN)
    delays = []
    for start, stop, above in ((-1, 1, False), (1, -1, True)):
        levels = (threshold + start * DATA_SWING / 2, threshold + stop * DATA_SWING / 2)
        t_flip, t_last = bench.edge_flip(lambda t_mid: amp_edge(tau1, tau2, *levels, t_mid), window, above)
        delays.append(t_flip - SLICER_CLOCK + bench.pin_lag(t_last, threshold, stop))
    delay = float(np.mean(delays))
    figures["slicer_delay_ps"] = delay * 1e12

    # a 20 mV step moved off the threshold by 0.8 of its half, so the decision flips where a tenth
    # or nine tenths of the slicer's weight lies before the step
    half = SMALL_STEP / 2
    window = (SLICER_CLOCK + delay - APERTURE_SPAN, SLICER_CLOCK + delay + APERTURE_SPAN)
    flips = [bench.edge_flip(lambda t_mid: [(0.0, start)] + ramp(start, start + SMALL_STEP, t_mid, DATA_EDGE_FAST),
                             window, above=False)[0]
             for start in (threshold - 1.8 * half, threshold - 0.2 * half)]
    figures["slicer_aperture_ps"] = (flips[1] - flips[0]) * 1e12

    trials = []
    for sign, previous in ((1, 0), (-1, 1)):
        trial = bench.trial([(0.0, threshold + sign * CLK_Q_INPUT)], previous)
        trials.append((trial["time"], trial["v(clk)"], trial["v(q)"], sign))
    figures["slicer_clk_q_ps"] = edges.slowest_delay(trials, vdd / 2) * 1e12
    return figures


# deser4

def deser4_deck(select, advance, stop, vdd=None, rise_after=None):
    """Strobe rising `advance` ahead of the retiming edge at DESER_EDGE: rising clock for select 0, falling for 1.

    With rise_after, the run ends once strobe_out has risen after that time."""
    first, second = ("0", "{vdd}") if select == 0 else ("{vdd}", "0")
    clock = steps(first, [(DESER_EDGE, second), (DESER_EDGE + UI, first), (DESER_EDGE + PERIOD, second)])
    text = ("* supply and phase\nVdd vdd 0 {vdd}\n" + f"Vsel strobe_sel 0 {stimulus.level(select)}\n"
            + "\n* clock, strobe and data through their source impedance\n"
            + stimulus.source("clock", "clk", stimulus.pwl(clock))
            + stimulus.source("strobe", "strobe", stimulus.pwl(steps(0, [(DESER_EDGE - advance, "{vdd}")])))
            + stimulus.source("data", "d", "0")
            + "Xdeser d clk strobe strobe_sel strobe_out q0 q1 q2 q3 vdd 0 deser4\n"
            # the outputs' logic loads do not reach the strobe's retiming
            + "\n* odd deser4 strobe input\n" + stimulus.inverter("load", "strobe_out", 1))
    early = "" if rise_after is None else f"stop when time > {rise_after * 1e12:.1f}p when v(strobe_out) > {vdd / 2}\n"
    return text, [(f"{early}tran 1p {stop * 1e12:.1f}p", "tran", ["v(clk)", "v(strobe)", "v(strobe_out)"])]


def deser4_trial(folder, name, select, advance, stop, vdd=None, rise_after=None):
    return run(folder, name, *deser4_deck(select, advance, stop, vdd, rise_after))["tran"]


def deser4_setup(folder, vdd, select):
    """Least time from the strobe's rising crossing to the retiming edge's crossing at the pins
    for the strobe to be taken on that edge."""
    names = (f"char_deser4_{select}_{index:02d}" for index in range(100))
    reference = deser4_trial(folder, next(names), select, DESER_ADVANCES[1], DESER_REFERENCE_STOP)
    arrival = edges.first_crossing(reference["time"], reference["v(strobe_out)"], vdd / 2, 1, DESER_EDGE)
    check = arrival + UI

    # a run that ends before the check time was ended by strobe_out rising after it had arrived
    def taken(advance):
        trial = deser4_trial(folder, next(names), select, advance, check + 5e-12, vdd, arrival + 10e-12)
        return bool(trial["time"][-1] < check or wave.value_at(trial["time"], trial["v(strobe_out)"], check) > vdd / 2)

    advance = flip.flip_point(taken, *DESER_ADVANCES, DESER_RESOLUTION)
    # the pins lag their sources by their own rc
    direction = 1 if select == 0 else -1
    clock = edges.first_crossing(reference["time"], reference["v(clk)"], vdd / 2, direction, DESER_EDGE - UI / 2)
    strobe = edges.first_crossing(reference["time"], reference["v(strobe)"], vdd / 2, 1)
    return advance + (clock - DESER_EDGE) - (strobe - (DESER_EDGE - DESER_ADVANCES[1]))


def deser4(folder, vdd):
    return {"deser4_setup_rise_ps": deser4_setup(folder, vdd, 0) * 1e12,
            "deser4_setup_fall_ps": deser4_setup(folder, vdd, 1) * 1e12}


# clock and transmit paths

def clock_plate_deck():
    stop = CLOCK_PLATE_CYCLES * PERIOD + stimulus.CLOCK_START
    text = ("* supply\nVdd vdd 0 {vdd}\n"
            + "\n* forwarded clock into a driver with every segment on\n" + stimulus.clock_source("clk", "clk_in")
            + "Xdriver clk_in vdd vdd vdd vdd vdd vdd seg0 seg1 seg2 seg3 seg4 seg5 vdd 0 tx_driver\n"
            + "Xplate seg0 seg1 seg2 seg3 seg4 seg5 fwd_rx 0 0 0 plate_pair\n"
            + "\n* receiver with settle asserted, into the spine and dividers\nVsettle settle 0 {vdd}\n"
            + "Xclk_rx fwd_rx settle rclk rclkb vdd 0 clk_rx\n"
            + "Xroot rclk root vdd 0 clk_buf\nXrootb rclkb rootb vdd 0 clk_buf\n"
            + "Croot root 0 {32f*cap_scale*wire_scale}\nCrootb rootb 0 {32f*cap_scale*wire_scale}\n")
    return text, [(f"tran 1p {stop * 1e12:.1f}p", "tran", ["v(fwd_rx)", "v(seg0)"])]


def clock_plate(folder, vdd):
    """Level of the forwarded plate at a rising crossing of the source once settle has balanced it.

    The driver follows the source as the forwarded mux and driver do, so the plate's side of
    its mean at those instants is the one the clock group's plate starts on."""
    data = run(folder, "char_clock_plate", *clock_plate_deck())["tran"]
    time, plate_v = data["time"], data["v(fwd_rx)"]
    mean = response.geometric_limit(
        response.period_means(time, plate_v, stimulus.CLOCK_START, PERIOD, CLOCK_PLATE_CYCLES - 1))
    swings = []
    for direction in (1, -1):
        edge = edges.crossings(time, data["v(seg0)"], vdd / 2, direction)[-1]
        swings.append(abs(response.step_height(time, plate_v, edge, (edge - 30e-12, edge - 10e-12),
                                               (edge + 25e-12, edge + 40e-12))))
    side = np.sign(wave.value_at(time, plate_v, time[-1] - PERIOD) - mean)
    return mean + side * float(np.mean(swings)) / 2


def path_deck(clock_level):
    text = "* supplies, the other bits' loads on their own\n"
    text += "".join(f"V{name} vdd_{name} 0 {{vdd}}\n" for name in ("tx", "rx", "ctx", "crx", "dummy"))
    text += "\n* clock source and transmit data\n" + stimulus.clock_sources() + stimulus.data_sources(PATH_BITS)
    text += "".join(f"Ven{segment} en{segment} 0 {stimulus.level(segment in STEERED)}\n" for segment in range(6))
    text += ("\n* transmit slice, plate and amplifier with settle low\n"
             "Xtx de0 de1 de2 de3 do0 do1 do2 do3 tx_clk1g6 tx_clk3g2 tx_clk tx_clkb en0 en1 en2 en3 en4 en5\n"
             "+ seg0 seg1 seg2 seg3 seg4 seg5 vdd_tx 0 tx_slice\n"
             "Xplate seg0 seg1 seg2 seg3 seg4 seg5 rx agg_a agg_b 0 plate_pair\n")
    text += "".join(stimulus.source(name, name, "0") + f"Cseg_{name} {name} 0 {{40f*cap_scale}}\n"
                    for name in ("agg_a", "agg_b"))
    text += "Vsettle settle 0 0\nXamp rx settle amp vdd_rx 0 rx_amp\n"
    text += parked_slicers("amp", "vdd_rx")
    text += ("\n* clock group\n"
             "Xclock clk_in clkb_in settle tx_clk tx_clkb tx_clk3g2 tx_clk1g6\n"
             "+ tx_clk_near tx_clkb_near tx_clk3g2_near tx_clk1g6_near\n"
             "+ rx_clk rx_clkb rx_strobe rx_clk_near rx_clkb_near rx_strobe_near rx_clk800\n"
             "+ vdd_ctx vdd_crx 0 clk_group\n")
    text += "\n* the other 15 bits on the transmit clocks, every bit on the receive clocks\n"
    text += stimulus.clock_loads(16)
    text += stimulus.inverter("logic", "rx_clk800", 2, "vdd_dummy")
    text += "\n* start states, the forwarded plate balanced\n" + stimulus.start_states("xclock", clock_level)
    vectors = ["v(tx_clk1g6)", "v(amp)", "v(rx_clk)", "v(rx_clkb)", "v(rx_strobe)", "v(xclock.fwd_rx)"]
    # a 2 ps maximum step moved the tt path delays by 0.10 to 0.37 ps against 1 ps and gave the tt lane the
    # same codes and eye and its centring error within 0.005 ps, in two thirds of the path deck's cpu
    return text, [(f"tran 1p {PATH_STOP * 1e12:.1f}p 0 2p", "tran", vectors)]


def steady_high(time, values, threshold, count=3, spread=0.5e-12):
    """Mean of the last count high phases, each a rising crossing to the falling one before the next
    rising crossing; they must agree within spread."""
    if not np.all(np.isfinite(np.asarray(values, dtype=float))):
        raise ValueError("a value is not finite")
    highs = [falls[0] - rise for rise, falls, _ in edges.high_phases(time, values, threshold) if falls.size]
    highs = highs[-count:]
    if len(highs) < count:
        raise ValueError(f"{len(highs)} complete high phases, fewer than {count}")
    if np.ptp(highs) > spread:
        raise ValueError(f"the last {count} high phases spread over {np.ptp(highs):.3e}, not a steady duty cycle")
    return float(np.mean(highs))


def path(folder, vdd, clock_level):
    data = run(folder, "char_path", *path_deck(clock_level), levels=True, options=OPERATING_POINT)["tran"]
    time = data["time"]
    plate_v = data["v(xclock.fwd_rx)"][time > time[-1] - PERIOD]
    if min(abs(plate_v.min() - clock_level), abs(plate_v.max() - clock_level)) > 0.01:
        raise CharacteriseError(f"char_path: the forwarded plate moved from {clock_level:.4f} to "
                                f"{plate_v.min():.4f} to {plate_v.max():.4f}")
    tx_clock = edges.first_crossing(time, data["v(tx_clk1g6)"], vdd / 2, 1, 0)
    word = round((tx_clock - stimulus.data_change(0)) / WORD_PERIOD)
    if word != PATH_WORD:
        raise CharacteriseError(f"char_path: the first tx_clk1g6 edge presents word {word}, not {PATH_WORD}")
    turns = np.floor(tx_clock / WORD_PERIOD)
    b0 = edges.pulse_edge(time, data["v(amp)"], stimulus.data_change(word), 2 * UI)
    return {
        "tx_clk_ps": (tx_clock - turns * WORD_PERIOD) * 1e12,
        "tx_b0_ps": (b0 - turns * WORD_PERIOD) * 1e12,
        "rx_clk_ps": edges.steady_phase(time, data["v(rx_clk)"], vdd / 2, PERIOD) * 1e12,
        "rx_clkb_ps": edges.steady_phase(time, data["v(rx_clkb)"], vdd / 2, PERIOD) * 1e12,
        "rx_strobe_ps": edges.fold(edges.crossings(time, data["v(rx_strobe)"], vdd / 2, 1)[-1], WORD_PERIOD) * 1e12,
        "rx_clk_high_ps": steady_high(time, data["v(rx_clk)"], vdd / 2) * 1e12,
        "rx_clkb_high_ps": steady_high(time, data["v(rx_clkb)"], vdd / 2) * 1e12,
    }


# deskew

DESKEW_EDGES = ".param edges_per_code=2\n"
DESKEW_HIGH = ".param high_phase={period/2}\n"
DESKEW_TABLE = "wrdata deskew_table.txt "
DESKEW_CONTROL = ".options klu\n.control\n"
DESKEW_CPU = "shell sh $ROOT/benches/cpu_seconds.sh\n"
DESKEW_FRONT_PERIODS = 6
DESKEW_FRONT_TRIALS = 3
DESKEW_HIGH_TOLERANCE = 0.2e-12


def deskew_body(name, high_phase=None):
    """benches/deskew.sp without its title line, one edge a code, the source's high phase set (s),
    writing its table to NAME_table.txt."""
    body = (ROOT / "benches" / "deskew.sp").read_text().split("\n", 1)[1]
    for line in (DESKEW_EDGES, DESKEW_HIGH, DESKEW_TABLE, DESKEW_CONTROL, DESKEW_CPU):
        if body.count(line) != 1:
            raise CharacteriseError(f"deskew.sp: not one '{line.strip()}' to replace")
    # one edge a code read up to 1.7 ps off the bench's two at ss_hot, inside a slicer's margin;
    # the model warns on a dip
    body = body.replace(DESKEW_EDGES, ".param edges_per_code=1\n")
    body = body.replace(DESKEW_CPU, DESKEW_CPU.replace("$ROOT", str(ROOT)))
    if high_phase is not None:
        body = body.replace(DESKEW_HIGH, f".param high_phase={high_phase * 1e12:.4f}p\n")
    return body.replace(DESKEW_TABLE, f"wrdata {name}_table.txt ")


def deskew_front_deck(high_phase=None):
    circuit = deskew_body("deskew_front", high_phase).split(DESKEW_CONTROL)[0]
    stop = DESKEW_FRONT_PERIODS * PERIOD
    return circuit, [(f"tran 1p {stop * 1e12:.1f}p 0 2p", "tran", ["v(clock)", "v(in)"])]


def deskew_front(folder, vdd, name, high_phase=None):
    """Steady high phases (s) of the bench's source and of the line's input behind clk_buf and the spine."""
    data = run(folder, name, *deskew_front_deck(high_phase), options=OPERATING_POINT)["tran"]
    return tuple(steady_high(data["time"], data[vector], vdd / 2) for vector in ("v(clock)", "v(in)"))


def source_high(folder, vdd, name, target, first):
    """The bench source's high phase that gives the line's input the target one, by secant steps
    from first, the (source, input) pair of deskew_front at half a period.

    The spine does not settle at the rails within a phase at ss, so the input's high phase moves
    by more than the source's: at ss_hot it was the source's at 74 ps and 1.5 ps longer at 82 ps."""
    points = [first]
    high = target - (first[1] - first[0])
    for trial in range(1, DESKEW_FRONT_TRIALS + 1):
        points.append(deskew_front(folder, vdd, f"{name}_front{trial}", high))
        (source0, input0), (source1, input1) = points[-2:]
        if abs(input1 - target) <= DESKEW_HIGH_TOLERANCE:
            return source1
        if input1 == input0:
            break
        high = source1 + (target - input1) * (source1 - source0) / (input1 - input0)
    raise CharacteriseError(f"{name}: no source high phase gives the line {target * 1e12:.2f} ps within "
                            f"{DESKEW_HIGH_TOLERANCE * 1e12:g} ps in {DESKEW_FRONT_TRIALS} trials")


def deskew_sweep(folder, name, high_phase):
    if not EDGE < high_phase < PERIOD - EDGE:
        raise CharacteriseError(f"{name}: a source high phase of {high_phase * 1e12:.2f} ps leaves no pulse")
    (folder / f"{name}_table.txt").unlink(missing_ok=True)
    with SLOTS:
        stimulus.finish(folder, stimulus.start(folder, name, deskew_body(name, high_phase)))
    return parameters.read_deskew_table(folder / f"{name}_table.txt")


def deskew_line(folder, vdd, name, target, first):
    high = source_high(folder, vdd, name, target, first)
    stimulus.log(f"{name}: source high phase {high * 1e12:.2f} ps for {target * 1e12:.2f} ps at the line")
    return deskew_sweep(folder, name, high)


def deskew(folder, vdd, clocks, first):
    """Deskew tables of the even line on rx_clk and of the odd line on rx_clkb, each on its clock's
    high phase from clocks (path); the line's delay follows its input's high phase."""
    lines = {"deskew": clocks["rx_clk_high_ps"], "deskew_odd": clocks["rx_clkb_high_ps"]}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(lines)) as pool:
        tables = {name: pool.submit(deskew_line, folder, vdd, name, high_ps * 1e-12, first)
                  for name, high_ps in lines.items()}
        figures = {}
        for name, table in tables.items():
            figures |= {f"{name}_ps{code}": float(delay) for code, delay in enumerate(table.result())}
    return figures


# parameter files

def parameter_file(folder, geometry):
    return Path(folder) / "params_gap{:g}um_offset{:g}um.txt".format(*geometry)


def characterise(folder, vdd, geometries):
    """Characterise the blocks at the run's corner and write one parameter file per (gap_um, offset_um).

    Returns {geometry: figures}: each the parameter file's set, rx_clk_high_ps and rx_clkb_high_ps,
    the high phases the deskew tables were measured on, and clock_plate_v, the level at which the
    lane's forwarded plate starts (stimulus.start_states)."""
    geometries = list(dict.fromkeys(tuple(float(value) for value in geometry) for geometry in geometries))
    with concurrent.futures.ThreadPoolExecutor(max_workers=12) as pool:
        clock_level = pool.submit(clock_plate, folder, vdd)
        clocks = pool.submit(lambda: path(folder, vdd, clock_level.result()))
        front = pool.submit(deskew_front, folder, vdd, "deskew_front")
        shared = {"clock_plate": clock_level, "deskew_front": front, "path": clocks,
                  "deskew": pool.submit(lambda: deskew(folder, vdd, clocks.result(), front.result()))}
        amp = shared["rx_amp"] = pool.submit(rx_amp, folder, vdd)
        table = shared["ref_dac"] = pool.submit(ref_dac_table, folder, vdd)
        shared["ref_dac_step"] = pool.submit(lambda: ref_dac_step(folder, vdd, table.result()))
        shared["slicer"] = pool.submit(lambda: slicer(folder, vdd, amp.result(), table.result()))
        shared["deser4"] = pool.submit(deser4, folder, vdd)
        plates = {geometry: pool.submit(plate, folder, vdd, geometry) for geometry in geometries}
    failures = [f"{name}: {future.exception()}" for name, future in list(shared.items()) + list(plates.items())
                if future.exception() is not None]
    if failures:
        raise CharacteriseError("; ".join(failures))
    common = {"vdd_v": vdd, "ui_ps": UI * 1e12} | parameters.spread()
    for name, future in shared.items():
        if name not in ("clock_plate", "deskew_front"):
            common |= future.result()
    highs = {name: common.pop(name) for name in ("rx_clk_high_ps", "rx_clkb_high_ps")}
    results = {}
    for geometry, future in plates.items():
        figures = common | future.result()
        parameters.write(parameter_file(folder, geometry), figures,
                         [f"gap {geometry[0]:g} um, offset {geometry[1]:g} um, vdd {vdd:g} V",
                          "deskew_ps on a high phase of {rx_clk_high_ps:.2f} ps, deskew_odd_ps on "
                          "{rx_clkb_high_ps:.2f} ps".format(**highs)])
        results[geometry] = figures | highs | {"clock_plate_v": clock_level.result()}
    return results
