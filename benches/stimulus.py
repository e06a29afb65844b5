import functools
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import coupling  # noqa: E402

UI = 78.125e-12
PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
EDGE = 15e-12
SOURCE_OHMS = 200

# the clock source's rising crossings fall at k periods and it rests low until k = 1; the
# transmit dividers start so that tx_clk1g6 rises on that first edge and every fourth after it
CLOCK_START = PERIOD
DATA_LAG = 55e-12
DIVIDER_STATES = {"xtx_div3g2": 1, "xtx_div1g6": 1, "xrx_div3g2": 0, "xrx_div1g6": 0, "xrx_div800": 0}

# junction area and perimeter of an unshared diffusion, per fin
FIN_AREA = 1.458e-15
FIN_PERIMETER = 1.62e-7

# gate fins that one bit puts on each shared clock net, both polarities
PIN_FINS = {"tx_clk": 4, "tx_clkb": 4, "tx_clk3g2": 8, "tx_clk1g6": 8,
            "rx_clk": 6, "rx_clkb": 6, "rx_strobe": 2}
NEAR_BITS = 12

LEVELS = ("tx_slice", "rx_slice", "clk_group", "lane")
FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix|no convergence|fatal", re.IGNORECASE)
# only a warning, but the pin it names is lost
LOST_PIN = re.compile(r"ic on non-existent node", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DeckError(RuntimeError):
    pass


def environment(bench):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: {', '.join(missing)} not set")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        sys.exit(f"{bench}: {osdi} not found")
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")
    return folder, float(os.environ["SIGNOFF_VDD"])


def log(text):
    print(text, file=sys.stderr, flush=True)


def pwl(times_values):
    points = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in times_values)
    return f"pwl({points})"


def level(value):
    return "{vdd}" if value else "0"


def bit_wave(bits, t_start, bit_time, high="{vdd}", low=0):
    """PWL of NRZ bits with EDGE-long ramps centred on each boundary."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = t_start + index * bit_time
        points.append((boundary - EDGE / 2, high if bits[index - 1] else low))
        points.append((boundary + EDGE / 2, high if bits[index] else low))
    return pwl(points)


def source(name, node, wave_text, ohms=SOURCE_OHMS):
    return f"V{name} {name}_src 0 {wave_text}\nR{name} {name}_src {node} {ohms}\n"


def code_sources(prefix, code, width):
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {level((code >> bit) & 1)}\n" for bit in range(width))


def clock_source(name, node, inverted=False):
    """6.4 GHz source through SOURCE_OHMS whose rising crossings fall at whole periods from CLOCK_START."""
    start = (CLOCK_START - EDGE / 2) * 1e12
    timing = f"{start:.3f}p {EDGE * 1e12:.3f}p {EDGE * 1e12:.3f}p {(UI - EDGE) * 1e12:.3f}p {PERIOD * 1e12:.3f}p"
    levels = "{vdd} 0" if inverted else "0 {vdd}"
    return f"V{name} {name}_src 0 pulse({levels} {timing})\nR{name} {name}_src {node} {SOURCE_OHMS}\n"


def clock_sources():
    return clock_source("clk", "clk_in") + clock_source("clkb", "clkb_in", inverted=True)


def data_change(word):
    """Time at which the tx_mux4 data inputs change to word `word`, DATA_LAG after the source edge
    that makes tx_clk1g6's rising edge `word`; word 0 is their start value."""
    return CLOCK_START + 4 * (word - 1) * PERIOD + DATA_LAG


def data_sources(stream):
    """Sources for de0..de3 and do0..do3 that send the serial stream, 8 bits a word."""
    words = (len(stream) + 7) // 8
    padded = list(stream) + [0] * (8 * words - len(stream))
    text = ""
    for side, offset in (("de", 0), ("do", 1)):
        for pin in range(4):
            bits = [padded[8 * word + 2 * pin + offset] for word in range(words)]
            text += source(f"{side}{pin}", f"{side}{pin}", bit_wave(bits, data_change(0), WORD_PERIOD))
    return text


def start_states(instance, clock_plate):
    """Pins for the clock group's nodes that the operating point leaves open.

    The dividers start in DIVIDER_STATES, the forwarded clock's odd retiming latch holds what a
    running clock leaves in it while the source is low (the complement of its 0 input), and the
    forwarded plate starts at clock_plate, where settle holds it on the running clock at the
    source's rising crossings. From its dc point instead, the receive dividers come up a source
    period later, and the receive clocks take nanoseconds to reach their phase."""
    pins = [f"v({instance}.{divider}.state)={'{vdd}' if state else 0}" for divider, state in DIVIDER_STATES.items()]
    pins += [f"v({instance}.xfwd_mux.xoddb.store)={{vdd}}", f"v({instance}.fwd_rx)={clock_plate:.6f}"]
    return ".ic " + " ".join(pins) + "\n"


def device(name, drain, gate, source, bulk, model, fins):
    """A device line whose drain and source are both unshared diffusion."""
    area, perimeter = f"{FIN_AREA * fins:.6g}", f"{FIN_PERIMETER * fins:.6g}"
    return (f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={fins} "
            f"asej={area} adej={area} psej={perimeter} pdej={perimeter}\n")


def inverter(name, node, fins, supply="vdd"):
    """An inverter's input on node, as a gate load."""
    return (device(f"{name}_n", name, node, "0", "0", "nmos_lvt", fins)
            + device(f"{name}_p", name, node, supply, supply, "pmos_lvt", fins))


def dummy(name, node, bits, supply="vdd_dummy"):
    """Clock pin load of `bits` bits on a shared net, as inverters on their own supply."""
    fins = max(1, round(PIN_FINS[name.split(":")[0]] * bits / 2))
    return inverter("dum_" + name.replace(":", "_"), node, fins, supply)


def clock_loads(receive_bits, transmit_bits=15):
    """Clock pin loads of the bits a deck does not hold on both spines, NEAR_BITS of them on the near
    taps and the rest at the far end beside the deck's own bit."""
    text = ""
    for names, bits in ((("tx_clk", "tx_clkb", "tx_clk3g2", "tx_clk1g6"), transmit_bits),
                        (("rx_clk", "rx_clkb", "rx_strobe"), receive_bits)):
        if not NEAR_BITS < bits <= 16:
            raise ValueError(f"{bits} bits on the clock spine, not {NEAR_BITS + 1} to 16")
        for name in names:
            text += dummy(f"{name}:near", f"{name}_near", NEAR_BITS)
            text += dummy(f"{name}:far", name, bits - NEAR_BITS)
    return text


@functools.cache
def coupling_table():
    return coupling.read_table()


def plate_parameters(params=None):
    """plate_pair's couplings from layout/coupling.txt at the deck's gap and offset: those of params
    where it sets them, else the run's corner. A deck whose params hold the couplings keeps them."""
    params = params or {}
    try:
        gap_um = float(params.get("gap_um", os.environ.get("SIGNOFF_GAP_UM", "")))
        offset_um = float(params.get("offset_um", os.environ.get("SIGNOFF_OFFSET_UM", "")))
    except ValueError:
        raise DeckError("no gap_um and offset_um for the plate coupling") from None
    try:
        return coupling.plate_parameters(coupling_table(), gap_um, offset_um)
    except coupling.TableError as error:
        raise DeckError(f"plate coupling: {error}") from None


def start(folder, name, body, levels=False, params=None):
    """Write NAME.sp from the run's header, netlist and body, and start ngspice on it."""
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if levels:
        includes += [str(ROOT / "netlist" / f"{level_name}.sp") for level_name in LEVELS]
    values = params or {}
    if "plate_c0" not in values:
        values = values | plate_parameters(params)
    overrides = "".join(f".param {key}={value}\n" for key, value in values.items())
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n" + "".join(f".include {path}\n" for path in includes) + overrides + body)
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return name, process


def finish(folder, job):
    """Wait for a deck; fail on its exit code or any failure line in its log; return its figures."""
    name, process = job
    _, status, usage = os.wait4(process.pid, 0)
    status = os.waitstatus_to_exitcode(status)
    process.returncode = status
    log(f"{name}: {usage.ru_utime + usage.ru_stime:.1f} s of cpu")
    text = (folder / f"{name}.log").read_text()
    if status != 0:
        raise DeckError(f"{name}: ngspice exited {status}, see {name}.log")
    figures = {}
    for line in text.splitlines():
        if (FAILURE.search(line) and "warning" not in line.lower()) or LOST_PIN.search(line):
            raise DeckError(f"{name}: {line.strip()}")
        match = FIGURE.match(line)
        if match and NUMBER.fullmatch(match.group(2)):
            figures[match.group(1)] = float(match.group(2))
    return figures
