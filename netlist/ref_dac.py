#!/usr/bin/env python3
import sys

UNIT_OHMS = 100.0
DECOUPLING = "180f"
# fins of the tap switches (level 1) and of the tree switches at each level
FINS = {1: 8, 2: 16, 3: 16, 4: 32, 5: 32, 6: 64}


def netlist():
    lines = []
    add = lines.append
    add("* ref_dac, written by netlist/ref_dac.py")
    add(".subckt ref_dac c0 c1 c2 c3 c4 c5 c6 out vdd vss")

    add("")
    add("* string")
    add(f"Rbot t0 vss {{{UNIT_OHMS * 128 * 0.2 / 0.6:.4f}*res_scale}} ; code 0 at 0.2 of vdd")
    for tap in range(127):
        add(f"Rs{tap} t{tap} t{tap + 1} {{{UNIT_OHMS:g}*res_scale}}")
    add(f"Rtop t127 vdd {{{UNIT_OHMS * 128 * 0.2 / 0.6 + UNIT_OHMS:.4f}*res_scale}} ; 33 uA at tt")

    add("")
    add("* code complements")
    for bit in range(7):
        add(f"Ni{bit}p c{bit}b c{bit} vdd vdd pmos_lvt l=20n nfin=1")
        add(f"Ni{bit}n c{bit}b c{bit} vss vss nmos_lvt l=20n nfin=1")

    add("")
    add("* c0 c1 decode, one-hot high for the nmos half and low for the pmos half")
    literals = {0: ("c0", "c1"), 1: ("c0b", "c1"), 2: ("c0", "c1b"), 3: ("c0b", "c1b")}
    for index in range(4):
        first, second = literals[index]
        add(f"Nh{index}pa h{index}m {first} vdd vdd pmos_lvt l=20n nfin=1")
        add(f"Nh{index}pb h{index} {second} h{index}m vdd pmos_lvt l=20n nfin=1")
        add(f"Nh{index}na h{index} {first} vss vss nmos_lvt l=20n nfin=1")
        add(f"Nh{index}nb h{index} {second} vss vss nmos_lvt l=20n nfin=1")
    for index in range(4):
        add(f"Nl{index}p l{index} h{index} vdd vdd pmos_lvt l=20n nfin=1")
        add(f"Nl{index}n l{index} h{index} vss vss nmos_lvt l=20n nfin=1")

    add("")
    add("* tap switches")
    add("* nmos switches pass the lower half of the span and pmos the upper half, so no switch needs a complementary partner")
    for tap in range(128):
        group = tap // 4
        if tap < 64:
            add(f"Nt{tap} t{tap} h{tap % 4} n2_{group} vss nmos_lvt l=20n nfin={FINS[1]} ; settling at mid-scale")
        else:
            add(f"Nt{tap} t{tap} l{tap % 4} n2_{group} vdd pmos_lvt l=20n nfin={FINS[1]} ; settling at mid-scale")
    for level in range(2, 7):
        add("")
        add(f"* tree level c{level}")
        for node in range(128 >> level):
            parent = f"n{level + 1}_{node // 2}" if level < 6 else "out"
            odd = node % 2
            if (node << level) < 64:
                gate = f"c{level}" if odd else f"c{level}b"
                add(f"Ns{level}_{node} n{level}_{node} {gate} {parent} vss nmos_lvt l=20n nfin={FINS[level]} ; settling at mid-scale")
            else:
                gate = f"c{level}b" if odd else f"c{level}"
                add(f"Ns{level}_{node} n{level}_{node} {gate} {parent} vdd pmos_lvt l=20n nfin={FINS[level]} ; settling at mid-scale")

    add("")
    add("* decoupling")
    add(f"Cdec out vss {{{DECOUPLING}*cap_scale}} ; slicer kickback under 2 mV at ff")

    add("")
    add("* wire loads")
    nets = [f"t{tap}" for tap in range(128)] + [f"c{bit}b" for bit in range(7)]
    nets += [f"h{index}" for index in range(4)] + [f"h{index}m" for index in range(4)] + [f"l{index}" for index in range(4)]
    for level in range(2, 7):
        nets += [f"n{level}_{node}" for node in range(128 >> level)]
    nets += ["out"]
    for net in nets:
        add(f"Cw{net} {net} vss {{0.15f*cap_scale*wire_scale}}")
    add(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1], "w") as output:
        output.write(netlist())
