#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import level_search, wave  # noqa: E402

MISMATCH_SEEDS = tuple(range(1001, 1021))
MISMATCH_SIGMA = 0.010
CODES = 128

# 6.4 GHz clock; each cycle starts with the clock's rising ramp
PERIOD_PS = 156.25
EDGE_PS = 15
FIRST_CYCLE_PS = 62.5
SOURCE_OHMS = 200
# every corner of a source costs the solver a few short steps, so the bench's sources turn only on
# the clock's corners and on two more points a cycle: q is followed while the clock is high and
# held once it is low; inputs move in [93.125, 125] ps of a cycle and hold still through the next
# clock high phase
LOW_PS = PERIOD_PS / 2 + EDGE_PS
MOVE_PEAK_PS = 109.375
MOVE_END_PS = 125
# the held decision and the inputs are read on the 31.25 ps grid that the deck writes out, so
# twenty units write a few megabytes instead of a few hundred
HELD_PS = 125
INPUT_PS = 31.25
GRID_PS = 31.25
# q within about 1.5 mV of vdd/2 as the clock falls: the decision came late, read by its side; q is
# also followed while the clock is low, and a side that differs at the next rising edge, which is
# what the deser4 takes, is a decision changed after the clock fell
MARGINAL = 0.9
# the search integrator adds a step's height over the triangle of the move
STEP_AREA_PS = (MOVE_END_PS - LOW_PS) / 2
CODE_VOLTS = 0.01
PRESET_VOLTS = 0.06

# cases: separation scales with vdd from 200 mV at 0.7 V; the outer level of an end case lies
# 0.07 of vdd (three sigma of a 14 mV offset and two steps) inside the measured span; the 1 um
# case keeps its ff_cold levels at the same fractions of vdd
SEPARATION = 0.2 / 0.7
END_MARGIN = 0.07
LEVELS_1UM = (0.14 / 0.735, 0.56 / 0.735)

MEMORY_LIMIT = 2e-3
MEMORY_WINDOW = 0.004
RESOLUTION = 0.25e-3
SEED_RESOLUTION = 0.5e-3
RAW_WINDOW = 0.064
WIDE_WINDOW = 0.256
NOMINAL_WINDOW = 0.016
THRESHOLD_WINDOW = 0.008
CODE_WINDOW_BITS = 4
# against a 1 ps step, a 2 ps step moved the flips of five seeds at 0.2 to 0.8 of vdd by at most
# 0.5 mV at ss_cold and 1 mV at ff_hot, where two of the 25 moved by more than 0.5 mV, both at 0.2
# of vdd
MAX_STEP_PS = 2

FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix|no convergence|fatal", re.IGNORECASE)
JUNCTION = "asej=1.458e-15 adej=1.458e-15 psej=1.62e-07 pdej=1.62e-07"


@dataclass(frozen=True)
class Case:
    name: str
    low: float
    high: float

    @property
    def centre(self):
        return (self.low + self.high) / 2


@dataclass
class Segment:
    kind: str              # "input": search of inp; "code": search of the reference code
    tests: int
    steps: list            # after each test but the last; volts for "input", codes for "code"
    preset: int = 0        # +1 or -1: each test follows a decision forced to that value


@dataclass
class Unit:
    dv: dict
    base_p: list           # per segment, volts
    base_n: list           # per segment, volts; unused with a dac
    start: list = field(default_factory=list)   # per segment, first trial code of a code search
    dac_code: int = None   # reference from ref_dac at a fixed code instead of a source
    table: np.ndarray = None   # reference volts of each code for code searches


def log(text):
    print(text, file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"slicer: {', '.join(missing)} not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        sys.exit(f"slicer: {osdi} not found")
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")
    return folder, float(os.environ["SIGNOFF_VDD"])


def subcircuit(text, name):
    """Header parameters and device lines of one subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if body is not None:
                raise ValueError(f"subcircuit {name} defined twice")
            body = [line]
        elif body is not None and body[-1] is not None:
            if keyword == ".ends":
                body.append(None)
            else:
                body.append(line)
    if body is None or body[-1] is not None:
        raise ValueError(f"no complete subcircuit {name}")
    return body[0], [line for line in body[1:-1] if line.strip() and not line.lstrip().startswith("*")]


def mismatch_parameters(text):
    """dv_ parameter of every slicer device, in netlist order; every device must have one."""
    header, devices = subcircuit(text, "slicer")
    defaults = re.findall(r"\b(dv_\w+)\s*=\s*0\b", header)
    if not defaults or len(set(defaults)) != len(defaults):
        raise ValueError(f"slicer header has no distinct dv_ parameters: {defaults}")
    used = []
    for line in devices:
        if line.lstrip()[0].lower() != "n":
            continue
        match = re.search(r"\bdelvtrand\s*=\s*\{(\w+)\}", line)
        if not match or match.group(1) not in defaults:
            raise ValueError(f"slicer device without its mismatch parameter: {line.strip()}")
        used.append(match.group(1))
    if sorted(used) != sorted(defaults):
        raise ValueError(f"slicer devices use {sorted(used)}, header declares {sorted(defaults)}")
    return defaults


def mismatch(seed, names, sigma=MISMATCH_SIGMA):
    draws = np.random.default_rng(seed).normal(0.0, sigma, len(names))
    return dict(zip(names, draws))


def cases(vdd, dac):
    separation = SEPARATION * vdd
    low_end = dac[0] + END_MARGIN * vdd
    high_end = dac[-1] - END_MARGIN * vdd
    result = (
        Case("low_end", low_end, low_end + separation),
        Case("high_end", high_end - separation, high_end),
        Case("common_mode", vdd / 2 - separation / 2, vdd / 2 + separation / 2),
        Case("gap_1um", LEVELS_1UM[0] * vdd, LEVELS_1UM[1] * vdd),
    )
    for case in result:
        if not dac[0] < case.low < case.high < dac[-1]:
            raise ValueError(f"case {case.name} levels {case.low:.4f} and {case.high:.4f} V "
                             f"outside the span {dac[0]:.4f} to {dac[-1]:.4f} V")
    return result


def kick(points):
    """Quadratic through the (reference volts, shift volts) points of ref_dac's kickback."""
    points = sorted(points)
    if len(points) != 3 or len({volts for volts, _ in points}) != 3:
        raise ValueError(f"kickback needs three distinct points: {points}")
    volts, shifts = zip(*points)
    coefficients = np.polyfit(volts, shifts, 2)
    return lambda value: float(np.polyval(coefficients, value))


def threshold_error(flip, case):
    return flip - case.centre


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def sample_std(values):
    values = np.asarray(list(values), dtype=float)
    if values.size < 2:
        raise ValueError("a spread needs at least two values")
    return float(np.std(values, ddof=1))


# deck

def pwl(points):
    return "pwl(" + " ".join(f"{time:.3f}p {value:.9g}" for time, value in points) + ")"


def schedule(segments):
    """(segment, role, value) of every cycle: a search test or a forced decision before one."""
    cycles = []
    for index, segment in enumerate(segments):
        if segment.kind not in ("input", "code"):
            raise ValueError(f"segment {index}: unknown kind {segment.kind}")
        if segment.tests < 1 or len(segment.steps) != segment.tests - 1:
            raise ValueError(f"segment {index}: {segment.tests} tests need {segment.tests - 1} steps")
        if segment.preset not in (0, 1, -1) or (segment.preset and segment.kind != "input"):
            raise ValueError(f"segment {index}: forced decision {segment.preset} needs +1 or -1 and an input search")
        for number in range(segment.tests):
            if segment.preset:
                cycles.append((index, "preset", segment.preset))
            cycles.append((index, "test", number))
    return cycles


def cycle_start(cycle):
    return FIRST_CYCLE_PS + cycle * PERIOD_PS


def triangle(points, start, height):
    points += [(start + LOW_PS, 0), (start + MOVE_PEAK_PS, height), (start + MOVE_END_PS, 0)]


def move(points, start, before, after):
    points += [(start + LOW_PS, before), (start + MOVE_END_PS, after)]


def shared_sources(segments, cycles):
    """Search timing that every unit follows: steps, resets, kind and forced decisions."""
    count = len(cycles)
    step, reset = [(0, 0)], [(0, 0)]
    mode = [(0, 1 if segments[0].kind == "code" else 0)]
    force = [(0, cycles[0][2] if cycles[0][1] == "preset" else 0)]
    # the first search's start value, before the first clock edge
    reset += [(5, 0), (10, 1), (20, 1), (25, 0)]
    for cycle, (index, role, value) in enumerate(cycles):
        start = cycle_start(cycle)
        segment = segments[index]
        following = cycles[cycle + 1] if cycle < count - 1 else None
        if role == "test" and value < segment.tests - 1:
            size = segment.steps[value]
            triangle(step, start, -size if segment.kind == "input" else size * CODE_VOLTS)
        if following and following[0] != index:
            triangle(reset, start, 1)
            move(mode, start, mode[-1][1], 1 if segments[following[0]].kind == "code" else 0)
        if role == "preset":
            move(force, start, force[-1][1], 0)
        if following and following[1] == "preset":
            move(force, start, force[-1][1], following[2])
    return [f"Vstep step 0 {pwl(step)}", f"Vreset reset 0 {pwl(reset)}", f"Vmode mode 0 {pwl(mode)}",
            f"Vforce force 0 {pwl(force)}", "Bsample sample 0 v=v(clock_source)/{vdd}"]


def unit_lines(k, unit, segments, cycles, vdd):
    if len(unit.base_p) != len(segments) or (unit.dac_code is None and len(unit.base_n) != len(segments)):
        raise ValueError(f"unit {k}: one base value per segment needed")
    starts = [unit.start[index] * CODE_VOLTS if segment.kind == "code" else 0.0
              for index, segment in enumerate(segments)]
    base_p, base_n, target = [(0, unit.base_p[0])], [(0, unit.base_n[0] if unit.base_n else 0)], [(0, starts[0])]
    for cycle in range(len(cycles) - 1):
        index, following = cycles[cycle][0], cycles[cycle + 1][0]
        if following != index:
            start = cycle_start(cycle)
            move(base_p, start, unit.base_p[index], unit.base_p[following])
            if unit.dac_code is None:
                move(base_n, start, unit.base_n[index], unit.base_n[following])
            # while the clock is high, before the reset that loads it
            target += [(start + EDGE_PS, starts[index]), (start + PERIOD_PS / 2, starts[following])]
    wire = "{0.15f*cap_scale*wire_scale}"
    dv = " ".join(f"{name}={value:.6e}" for name, value in unit.dv.items())
    lines = ["", f"* unit {k}", f"Rclock{k} clock_source clk{k} {SOURCE_OHMS}",
             f"Xslicer{k} inp{k} inn{k} clk{k} q{k} qb{k} vdd 0 slicer {dv}",
             "* deser4 input latch on q, open",
             f"Nshift{k}n shift{k} vdd q{k} 0 nmos_lvt l=20n nfin=1 {JUNCTION}",
             f"Nshift{k}p shift{k} 0 q{k} vdd pmos_lvt l=20n nfin=1 {JUNCTION}",
             f"Nforward{k}n forward{k} shift{k} 0 0 nmos_lvt l=20n nfin=1 {JUNCTION}",
             f"Nforward{k}p forward{k} shift{k} vdd vdd pmos_lvt l=20n nfin=1 {JUNCTION}"]
    lines += [f"Cw{net}{k} {net}{k} 0 {wire}" for net in ("clk", "shift", "forward", "q", "inp", "inn")]
    lines += [f"Vbase_p{k} base_p{k} 0 {pwl(base_p)}", f"Vtarget{k} target{k} 0 {pwl(target)}",
              f"Bdrive_p{k} drive_p{k} 0 v=v(base_p{k})+(1-v(mode))*v(acc{k})+{PRESET_VOLTS:g}*v(force)",
              f"Rdrive_p{k} drive_p{k} inp{k} {SOURCE_OHMS}"]
    if unit.dac_code is not None:
        lines += [f"Xdac{k} " + " ".join(f"code{k}_{bit}" for bit in range(7)) + f" inn{k} vdd 0 ref_dac"]
        lines += [f"Vcode{k}_{bit} code{k}_{bit} 0 {vdd if unit.dac_code >> bit & 1 else 0}" for bit in range(7)]
    else:
        reference = f"v(base_n{k})"
        if unit.table is not None:
            table = ", ".join(f"{code * CODE_VOLTS:g}, {value:.9g}" for code, value in enumerate(unit.table))
            reference = f"pwl(v(acc{k}), {table})"
        lines += [f"Vbase_n{k} base_n{k} 0 {pwl(base_n)}",
                  f"Bdrive_n{k} drive_n{k} 0 v=v(base_n{k})+v(mode)*({reference}-v(base_n{k}))",
                  f"Rdrive_n{k} drive_n{k} inn{k} {SOURCE_OHMS}"]
    gain = 1e-12 / (STEP_AREA_PS * 1e-12)
    side = f"tanh(1000*(v(q{k})-{vdd / 2:.6g}))"
    lines += ["* decision followed while the clock is high and held while it is low, q followed while the",
              "* clock is low, and the search integrator",
              f"Cseen{k} seen{k} 0 1p", f"Rseen{k} seen{k} 0 1e12",
              f"Bseen{k} 0 seen{k} i=({side}-v(seen{k}))*v(sample)",
              f"Cfinal{k} final{k} 0 1p", f"Rfinal{k} final{k} 0 1e12",
              f"Bfinal{k} 0 final{k} i=({side}-v(final{k}))*(1-v(sample))",
              f"Cacc{k} acc{k} 0 1p", f"Racc{k} acc{k} 0 1e12",
              f"Bacc{k} 0 acc{k} i={gain:.9g}*v(step)*(v(seen{k})>0?1:-1)+(v(target{k})-v(acc{k}))*v(reset)"]
    return lines


def deck_text(title, includes, vdd, segments, units):
    cycles = schedule(segments)
    lines = [title] + [f".include {path}" for path in includes]
    lines += ["", "* supply", "Vdd vdd 0 {vdd}", "", "* 6.4 GHz clock, 15 ps edges, through 200 ohm into each unit",
              f"Vclock clock_source 0 pulse(0 {{vdd}} {FIRST_CYCLE_PS}p {EDGE_PS}p {EDGE_PS}p "
              f"{PERIOD_PS / 2 - EDGE_PS:.3f}p {PERIOD_PS}p)", "", "* search timing, shared by every unit"]
    lines += shared_sources(segments, cycles)
    for k, unit in enumerate(units):
        lines += unit_lines(k, unit, segments, cycles, vdd)
    lines += ["", ".options reltol=2e-3", f".tran {GRID_PS}p {cycle_start(len(cycles)) + 5:.3f}p 0 {MAX_STEP_PS}p", "",
              ".control", "run",
              "linearize " + " ".join(f"v(seen{k}) v(drive_p{k}) v(acc{k}) v(final{k})" for k in range(len(units))),
              "set wr_singlescale",
              "wrdata search.txt " + " ".join(f"v(seen{k}) v(drive_p{k}) v(acc{k}) v(final{k})"
                                              for k in range(len(units))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", cycles


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    log_text = (folder / f"{name}.log").read_text()
    if status != 0:
        raise RuntimeError(f"{name}: ngspice exited {status}, see {name}.log")
    for line in log_text.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise RuntimeError(f"{name}: {line.strip()}")
    return log_text


def includes():
    return [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]


def dac_table(folder, vdd):
    """ref_dac output at every code, one operating point a code.

    a dc sweep over a code index left the output one code behind at some points at ff_cold."""
    lines = ["ref_dac code table"] + [f".include {path}" for path in includes()]
    lines += ["Vdd vdd 0 {vdd}"] + [f"Vcode{bit} code{bit} 0 0" for bit in range(7)]
    lines += ["Xdac " + " ".join(f"code{bit}" for bit in range(7)) + " reference vdd 0 ref_dac", ".control"]
    for code in range(CODES):
        lines += [f"alter Vcode{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(7)]
        lines += ["op", "let level = v(reference)", f"echo code {code} >> dac_table.txt",
                  "print level >> dac_table.txt", "destroy"]
    lines += [".endc", ".end"]
    (folder / "dac_table.txt").unlink(missing_ok=True)
    run(folder, "dac_table", "\n".join(lines) + "\n")
    return read_dac_table(folder / "dac_table.txt")


def read_dac_table(path):
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()
    if len(lines) != 2 * CODES:
        raise ValueError(f"{path}: {len(lines)} lines, not two for each of {CODES} codes")
    levels = []
    for code in range(CODES):
        label, value = lines[2 * code], lines[2 * code + 1]
        match = re.fullmatch(r"level = ([-+]?\d\.\d+e[-+]\d+)", value.strip())
        if label.strip() != f"code {code}" or not match:
            raise ValueError(f"{path}:{2 * code + 1}: {label.strip()!r} {value.strip()!r} is not code {code}")
        levels.append(float(match.group(1)))
    levels = np.array(levels)
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"{path}: ref_dac output does not rise with every code")
    return levels


@dataclass
class Tests:
    inputs: list = field(default_factory=list)
    decisions: list = field(default_factory=list)
    forced: list = field(default_factory=list)   # (forced decision, decision)
    marginal: int = 0
    changed: int = 0


def read_search(path, segments, cycles, units):
    """Tested input (volts) or code, and decision, of every test of every unit and segment."""
    names = [f"v({node}{k})" for k in range(len(units)) for node in ("seen", "drive_p", "acc", "final")]
    data = wave.read_wrdata(path, names)
    time = data["time"]
    results = []
    for k in range(len(units)):
        tests = [Tests() for _ in segments]
        decisions = []
        for cycle, (index, role, value) in enumerate(cycles):
            held = wave.value_at(time, data[f"v(seen{k})"], (cycle_start(cycle) + HELD_PS) * 1e-12)
            decisions.append(int(held > 0))
            tests[index].marginal += abs(held) < MARGINAL
            final = wave.value_at(time, data[f"v(final{k})"], cycle_start(cycle + 1) * 1e-12)
            tests[index].changed += int(final > 0) != decisions[-1]
            instant = (cycle_start(cycle) + INPUT_PS) * 1e-12
            if role == "preset":
                tests[index].forced.append((value, decisions[-1]))
            elif role == "test" and segments[index].kind == "code":
                code = wave.value_at(time, data[f"v(acc{k})"], instant) / CODE_VOLTS
                if abs(code - round(code)) > 1e-3 or not 0 <= round(code) < CODES:
                    raise RuntimeError(f"{path.name}: unit {k} cycle {cycle}: {code:.4f} is not a code")
                tests[index].inputs.append(int(round(code)))
                tests[index].decisions.append(decisions[-1])
            elif role == "test":
                tests[index].inputs.append(wave.value_at(time, data[f"v(drive_p{k})"], instant))
                tests[index].decisions.append(decisions[-1])
        results.append(tests)
    return results


# decisions of every search so far that came late or changed after the clock fell
late = {"decisions": 0, "changed": 0}


def search(folder, name, vdd, segments, units):
    text, cycles = deck_text(f"slicer {name}", includes(), vdd, segments, units)
    run(folder, name, text)
    results = read_search(folder / "search.txt", segments, cycles, units)
    late["decisions"] += sum(tests.marginal for unit in results for tests in unit)
    late["changed"] += sum(tests.changed for unit in results for tests in unit)
    return results


def input_segment(window, preset=0, resolution=RESOLUTION):
    tests = round(np.log2(2 * window / resolution))
    return Segment("input", tests, [window / 2 ** step for step in range(1, tests)], preset)


def code_segment(bits):
    return Segment("code", bits, [2 ** step for step in reversed(range(bits - 1))])


def flip(tests, resolution=RESOLUTION):
    lower, upper = level_search.flip_input(tests.inputs, tests.decisions, overlap=resolution)
    return (lower + upper) / 2


def forcing_failures(tests):
    """Forced decisions that did not come out as forced."""
    return sum(int(sign > 0) != decision for sign, decision in tests.forced)


def nominal_source(folder, vdd, names, dac, probes):
    """Flip of the slicer without mismatch at the probe codes, with a source as reference."""
    volts = [dac[code] for code in probes]
    segments = [input_segment(NOMINAL_WINDOW) for _ in probes]
    results = search(folder, "nominal_source", vdd, segments, [Unit(dict.fromkeys(names, 0.0), volts, volts)])[0]
    return [flip(tests) for tests in results]


def nominal_memory(folder, vdd, names, dac, probes, flips):
    """Half the move of the flip between a forced 1 and a forced 0 before each test, at each
    probe code; None where the move exceeds the search window or a forced decision failed."""
    volts = [dac[code] for code in probes]
    segments = [input_segment(MEMORY_WINDOW, sign) for _ in probes for sign in (1, -1)]
    bases = [value for value in flips for _ in (1, -1)]
    references = [value for value in volts for _ in (1, -1)]
    results = search(folder, "nominal_memory", vdd, segments, [Unit(dict.fromkeys(names, 0.0), bases, references)])[0]
    memory = []
    for after_high, after_low in zip(results[0::2], results[1::2]):
        try:
            if forcing_failures(after_high) or forcing_failures(after_low):
                raise level_search.ClippedSearch("forced decision failed")
            memory.append(abs(flip(after_high) - flip(after_low)) / 2)
        except level_search.ClippedSearch:
            memory.append(None)
    return memory


def nominal_ref_dac(folder, vdd, names, dac, probes, flips):
    """Shift of the flip with ref_dac as reference instead of a source, at each probe code."""
    units = [Unit(dict.fromkeys(names, 0.0), [dac[code]], [], dac_code=code) for code in probes]
    results = search(folder, "nominal_ref_dac", vdd, [input_segment(NOMINAL_WINDOW)], units)
    return [(dac[code], flip(tests[0]) - plain) for code, tests, plain in zip(probes, results, flips)]


def predicted_flip(reference, level):
    """Last code whose reference lies below the level."""
    below = np.nonzero(reference < level)[0]
    return int(below[-1]) if below.size else 0


def window_start(flip_code, bits=CODE_WINDOW_BITS):
    size = 2 ** bits
    return int(min(max(flip_code - size // 2 + 1, 0), CODES - size))


def retries(pending):
    """Units that need a second search, grouped by how many of their searches are repeated, so
    that the units of one group share a deck: {count: [(unit, [search indices])]}."""
    groups = {}
    for unit, indices in pending.items():
        if indices:
            groups.setdefault(len(indices), []).append((unit, indices))
    return groups


def level_codes(folder, name, vdd, dvs, reference, levels, offsets):
    """Flip code of each unit's levels: a short search around the code that the unit's raw
    offset predicts, and the whole seven-step search where the flip lies outside that window."""
    starts = [[window_start(predicted_flip(reference, level - offset)) for level in unit_levels]
              for unit_levels, offset in zip(levels, offsets)]
    segments = [code_segment(CODE_WINDOW_BITS) for _ in levels[0]]
    units = [Unit(dv, list(unit_levels), [0.0] * len(unit_levels),
                  start=[start + 2 ** (CODE_WINDOW_BITS - 1) for start in unit_starts], table=reference)
             for dv, unit_levels, unit_starts in zip(dvs, levels, starts)]
    codes, wide = [{} for _ in dvs], {}
    for k, results in enumerate(search(folder, name, vdd, segments, units)):
        wide[k] = []
        for index, (tests, start) in enumerate(zip(results, starts[k])):
            try:
                codes[k][index] = level_search.flip_code(tests.inputs, tests.decisions)
            except level_search.ClippedSearch:
                above = all(tests.decisions)
                if start == 0 and not above:
                    codes[k][index] = 0
                elif start + 2 ** CODE_WINDOW_BITS == CODES and above:
                    codes[k][index] = CODES - 1
                else:
                    wide[k].append(index)
    for count, group in retries(wide).items():
        segments = [code_segment(level_search.BITS) for _ in range(count)]
        units = [Unit(dvs[k], [levels[k][index] for index in indices], [0.0] * count, start=[CODES // 2] * count,
                      table=reference) for k, indices in group]
        for (k, indices), results in zip(group, search(folder, f"{name}_wide{count}", vdd, segments, units)):
            for index, tests in zip(indices, results):
                try:
                    codes[k][index] = level_search.flip_code(tests.inputs, tests.decisions)
                except level_search.ClippedSearch:
                    codes[k][index] = CODES - 1 if all(tests.decisions) else 0
    return [[unit_codes[index] for index in range(len(levels[0]))] for unit_codes in codes]


def level_offset(reference, level, code):
    """Offset that places the level's flip between the code and the next."""
    return level - (reference[code] + reference[code + 1]) / 2


def input_flips(folder, name, vdd, dvs, bases, references, window):
    """Input at which each unit flips with its reference at each of its references, searched
    around its bases; a search whose flip lies outside its window is repeated with a wide one."""
    segments = [input_segment(window, resolution=SEED_RESOLUTION) for _ in references[0]]
    units = [Unit(dv, list(unit_bases), list(unit_references))
             for dv, unit_bases, unit_references in zip(dvs, bases, references)]
    flips, wide = [{} for _ in dvs], {}
    for k, results in enumerate(search(folder, name, vdd, segments, units)):
        wide[k] = []
        for index, tests in enumerate(results):
            try:
                flips[k][index] = flip(tests, SEED_RESOLUTION)
            except level_search.ClippedSearch:
                wide[k].append(index)
    for count, group in retries(wide).items():
        segments = [input_segment(WIDE_WINDOW, resolution=SEED_RESOLUTION) for _ in range(count)]
        units = [Unit(dvs[k], [bases[k][index] for index in indices], [references[k][index] for index in indices])
                 for k, indices in group]
        for (k, indices), results in zip(group, search(folder, f"{name}_wide{count}", vdd, segments, units)):
            for index, tests in zip(indices, results):
                try:
                    flips[k][index] = flip(tests, SEED_RESOLUTION)
                except level_search.ClippedSearch as error:
                    raise RuntimeError(f"{name}_wide{count} unit {k} search {index}: {error}") from None
    return [[unit_flips[index] for index in range(len(references[0]))] for unit_flips in flips]


def train(reference, middle, raw_flip, study, codes):
    """rx_logic's training of each case from the level flip codes, and the prior of each trained
    reference's flip: the offset interpolated between the known ones."""
    levels = [level for case in study for level in (case.low, case.high)]
    known = sorted([(reference[middle], raw_flip - reference[middle])] + [
        (level, level_offset(reference, level, code)) for level, code in zip(levels, codes) if 0 < code < CODES - 1])
    trained, priors = [], []
    for index, case in enumerate(study):
        low, high = codes[2 * index], codes[2 * index + 1]
        training = level_search.train(lambda code: int(code <= low), lambda code: int(code <= high))
        trained.append(training)
        priors.append(float(np.interp(reference[training.threshold], *zip(*known))))
    return trained, priors


def seeds_run(folder, name, vdd, dvs, dac, reference, middle, study):
    """Raw offset, training and threshold error of each of the units' mismatch draws."""
    count = len(dvs)
    raw_flips = [flips[0] for flips in input_flips(folder, f"{name}_raw", vdd, dvs, [[reference[middle]]] * count,
                                                   [[reference[middle]]] * count, RAW_WINDOW)]
    levels = [level for case in study for level in (case.low, case.high)]
    codes = level_codes(folder, f"{name}_levels", vdd, dvs, reference, [levels] * count,
                        [value - reference[middle] for value in raw_flips])
    trainings = [train(reference, middle, raw_flip, study, unit_codes) for raw_flip, unit_codes in zip(raw_flips, codes)]
    references = [[reference[training.threshold] for training in trained] for trained, _ in trainings]
    bases = [[value + prior for value, prior in zip(unit_references, priors)]
             for unit_references, (_, priors) in zip(references, trainings)]
    flips = input_flips(folder, f"{name}_thresholds", vdd, dvs, bases, references, THRESHOLD_WINDOW)
    results = []
    for raw_flip, (trained, _), unit_flips in zip(raw_flips, trainings, flips):
        errors = [threshold_error(value, case) for value, case in zip(unit_flips, study)]
        results.append((raw_flip - dac[middle], trained, errors))
    return results


def report(figures):
    """One `name = value` line a figure; a figure that is not a finite number fails."""
    lines = []
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"figure {name} is {value!r}, not a number")
        lines.append(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return "\n".join(lines)


def cpu_minutes():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def main():
    folder, vdd = environment()
    names = mismatch_parameters(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    dac = dac_table(folder, vdd)
    study = cases(vdd, dac)
    middle = int(np.argmin(np.abs(dac - vdd / 2)))
    probes = [int(np.argmin(np.abs(dac - level))) for level in
              (min(case.low for case in study), vdd / 2, max(case.high for case in study))]
    log(f"slicer: span {dac[0]:.4f} to {dac[-1]:.4f} V; cases " +
        ", ".join(f"{case.name} {case.low:.4f}/{case.high:.4f}" for case in study))

    flips = nominal_source(folder, vdd, names, dac, probes)
    memory = nominal_memory(folder, vdd, names, dac, probes, flips)
    if None in memory:
        sys.exit(f"slicer: after a forced decision the flip moves beyond {MEMORY_WINDOW * 1e3:g} mV "
                 "or the forced decision fails, so the slicer has no single offset to train out")
    print(f"memory_mv = {max(memory) * 1e3:.4g}", flush=True)
    if max(memory) > MEMORY_LIMIT:
        sys.exit(f"slicer: the flip moves by {max(memory) * 1e3:.2f} mV with the previous decision, "
                 f"more than {MEMORY_LIMIT * 1e3:g} mV")
    points = nominal_ref_dac(folder, vdd, names, dac, probes, flips)
    shift = kick(points)
    reference = dac + np.array([shift(value) for value in dac])

    raws, errors, clipped = [], {case.name: [] for case in study}, 0
    # one seed a deck: the sparse solver's work grows faster than the device count, and twenty units
    # in one deck took 2.2 s a unit for a raw search against 1.6 s alone
    for seed in MISMATCH_SEEDS:
        [(raw, trained, case_errors)] = seeds_run(folder, f"seed{seed}", vdd, [mismatch(seed, names)], dac, reference,
                                                  middle, study)
        raws.append(raw)
        for case, training, error in zip(study, trained, case_errors):
            errors[case.name].append(error)
            clipped += training.low.clipped + training.high.clipped
        log(f"slicer: seed {seed} raw {raw * 1e3:+.2f} mV, errors " +
            " ".join(f"{error * 1e3:+.2f}" for error in case_errors))

    figures = {"threshold_error_mv": abs(worst(value for values in errors.values() for value in values)) * 1e3}
    for case in study:
        figures[f"threshold_error_{case.name}_mv"] = abs(worst(errors[case.name])) * 1e3
    figures["seeds"] = len(raws)
    figures["raw_offset_sigma_mv"] = sample_std(raws) * 1e3
    figures["raw_offset_mean_mv"] = float(np.mean(raws)) * 1e3
    figures["clipped_levels"] = clipped
    figures["ref_dac_kick_mv"] = max(abs(shift) for _, shift in points) * 1e3
    figures["late_decisions"] = late["decisions"]
    figures["changed_decisions"] = late["changed"]
    figures["cpu_minutes"] = cpu_minutes()
    print(report(figures))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"slicer: {error}")
