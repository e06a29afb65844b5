import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "netlist").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))

# junction rule per fin: (area m2, perimeter m) for end and shared diffusion
END = (1.458e-15, 1.62e-7)
SHARED = (9.18e-16, 1.22e-7)
TERMINALS = {"source": ("asej", "psej"), "drain": ("adej", "pdej")}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def device_lines(text):
    """(line number, text) of every N device, continuations joined, comments and .control left out."""
    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif in_control or not word or word.startswith("*"):
            continue
        elif word.startswith("+") and lines and lines[-1] is not None:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.strip()[1:])
        elif word.startswith("n"):
            lines.append((number, line.strip()))
        else:
            lines.append(None)
    return [entry for entry in lines if entry is not None]


def junction_errors(line):
    tokens = line.split()
    if len(tokens) < 6 or any("=" in token for token in tokens[:6]):
        return ["not a device line with four nodes and a model"]
    params = {}
    for token in tokens[6:]:
        key, sign, value = token.partition("=")
        if not sign or not key or not value:
            return [f"cannot read {token!r}"]
        params[key.lower()] = value
    if "nfin" not in params or not params["nfin"].isdigit() or int(params["nfin"]) < 1:
        return [f"nfin {params.get('nfin')!r} is not a positive integer"]
    fins = int(params["nfin"])

    errors = []
    for terminal, (area_name, perimeter_name) in TERMINALS.items():
        values = []
        for name in (area_name, perimeter_name):
            if name not in params:
                errors.append(f"{name} missing")
            elif not NUMBER.match(params[name]):
                errors.append(f"{name}={params[name]} is not a plain number")
            else:
                values.append(float(params[name]))
        if len(values) < 2:
            continue
        kinds = [kind for kind in (END, SHARED)
                 if all(abs(value - fins * rule) <= 1e-6 * fins * rule for value, rule in zip(values, kind))]
        if not kinds:
            errors.append(f"{terminal} {area_name}={values[0]:g} {perimeter_name}={values[1]:g} is neither "
                          f"end nor shared diffusion for {fins} fins")
    return errors


def deck_errors(text):
    return [f"line {number}: {error}" for number, line in device_lines(text) for error in junction_errors(line)]


@pytest.mark.parametrize("deck", DECKS, ids=[f"{path.parent.name}/{path.name}" for path in DECKS])
def test_every_device_has_its_junctions(deck):
    assert deck_errors(deck.read_text()) == []


GOOD = ("Nkp2 store en keep_p vdd pmos_lvt l=20n nfin=2 "
        "asej=1.836e-15 adej=2.916e-15 psej=2.44e-07 pdej=3.24e-07 ; series pair")


def test_end_and_shared_lines_pass():
    assert deck_errors(GOOD) == []
    assert deck_errors("Nin x1 inp tail vss nmos_lvt l=20n nfin=8\n+ asej=1.1664e-14 adej=1.1664e-14 "
                       "psej=1.296e-06 pdej=1.296e-06 delvtrand={dv}") == []


def test_missing_parameter_fails():
    errors = deck_errors(GOOD.replace("pdej=3.24e-07", ""))
    assert errors == ["line 1: pdej missing"]


def test_twice_the_area_fails():
    errors = deck_errors(GOOD.replace("adej=2.916e-15", "adej=5.832e-15"))
    assert len(errors) == 1 and "drain" in errors[0]


def test_fins_count():
    assert deck_errors(GOOD.replace("nfin=2", "nfin=4")) != []
    assert deck_errors(GOOD.replace("nfin=2", "nfin={fins}")) != []


def test_mixed_end_and_shared_on_one_terminal_fails():
    errors = deck_errors(GOOD.replace("psej=2.44e-07", "psej=3.24e-07"))
    assert len(errors) == 1 and "source" in errors[0]


def test_garbled_lines_fail():
    assert deck_errors("Nbad x1 inp tail") != []
    assert deck_errors(GOOD.replace("asej=1.836e-15", "asej=1.836f")) != []
    assert deck_errors(GOOD.replace("asej=1.836e-15", "asej")) != []
    assert deck_errors(GOOD.replace("asej=1.836e-15", "asej={2*1e-15}")) != []


def test_comments_and_control_are_not_devices():
    text = "* Nfoo a b c d nmos_lvt nfin=1\n.control\nnoise v(out) vin\n.endc\nR1 a b 1k\n"
    assert device_lines(text) == []


def instances(text):
    """(name, nodes) of every element of a subcircuit, continuations joined."""
    elements = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and elements:
            elements[-1] = (elements[-1][0], elements[-1][1] + line[1:].split())
        elif line and line[0].upper() in "RCXN":
            elements.append((line.split()[0], line.split()[1:]))
    return elements


def spine_stages(elements, far):
    """Nets from a clock's far end back to its root: a clk_buf, a resistor, a clk_buf, a resistor."""
    def resistor_from(node):
        found = [nodes[:2] for name, nodes in elements if name[0] in "Rr" and node in nodes[:2]]
        assert len(found) == 1, f"{node}: {len(found)} resistors"
        return [other for other in found[0] if other != node][0]

    def buffer_driving(node):
        found = [nodes[0] for name, nodes in elements if nodes[-1] == "clk_buf" and nodes[1] == node]
        assert len(found) == 1, f"{node}: driven by {len(found)} clk_buf"
        return found[0]

    repeated = resistor_from(far)
    near = buffer_driving(repeated)
    root = resistor_from(near)
    return root, near, repeated


@pytest.mark.parametrize("clock", ["tx_clk", "tx_clkb", "tx_clk3g2", "tx_clk1g6", "rx_clk", "rx_clkb", "rx_strobe"])
def test_every_group_clock_runs_through_a_spine(clock):
    elements = instances((ROOT / "netlist" / "clk_group.sp").read_text().split(".subckt clk_group", 1)[1])
    root, near, repeated = spine_stages(elements, clock)
    assert near == f"{clock}_near"
    for node in (root, near, repeated, clock):
        loads = [name for name, nodes in elements if name[0] in "Cc" and nodes[0] == node]
        assert len(loads) == 1, f"{node}: {loads}"
    # the dividers and the forwarded clock stay at the clock site, on the root
    assert [name for name, nodes in elements if name[0] in "Xx" and clock in nodes[:-1]] == []


def test_spine_stages_find_a_missing_repeater():
    elements = instances("Rw1 root near 128\nRw2 rep far 128\nXbuf root2 rep vdd vss clk_buf\n")
    with pytest.raises(AssertionError):
        spine_stages(elements, "far")
