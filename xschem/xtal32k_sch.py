#!/usr/bin/env python3
# xtal32k schematic writer

import sys

PORTS = [
    ("VDD", "iopin"), ("VSS", "iopin"), ("EN", "ipin"), ("BOOST", "ipin"),
    ("CLK", "opin"), ("xin1", "iopin"), ("xout1", "iopin"),
    ("xin2", "iopin"), ("xout2", "iopin"),
]

# name, kind, drain, gate, source, body, w, l
MOS = [
    # Core inverters, pFET sources on the shared tail node. The pFETs are
    # short for their width, so that the tail keeps 100 mV at the boosted
    # current at slow_cold 0.75 V (80/1 um left 93 mV).
    ("MN1", "n", "xout1", "xin1", "VSS", "VSS", 5, 1),
    ("MP1", "p", "xout1", "xin1", "vtail", "vtail", 104, 0.8),
    ("MN2", "n", "xout2", "xin2", "VSS", "VSS", 5, 1),
    ("MP2", "p", "xout2", "xin2", "vtail", "vtail", 104, 0.8),

    # run tail current, 37.5 times the reference pFET
    ("MPT", "p", "vtail", "vbp", "VDD", "VDD", 150, 4),

    # Boost tail leg, 0.28 times the run tail. Its gate is switched between
    # vbp and VDD, because a switch in its drain left a node that Newton could
    # not solve without gmin stepping at slow_cold 0.75 V.
    ("MPTB", "p", "vtail", "vbpb", "VDD", "VDD", 42, 4),
    ("MPGB", "p", "vbpb", "boost_b", "vbp", "VDD", 0.15, 4),
    ("MNGB", "n", "vbpb", "BOOST", "vbp", "VSS", 0.15, 4),
    ("MPUB", "p", "vbpb", "BOOST", "VDD", "VDD", 0.3, 0.13),

    # BOOST inverter
    ("MPBI", "p", "boost_b", "BOOST", "VDD", "VDD", 0.3, 0.5),
    ("MNBI", "n", "boost_b", "BOOST", "VSS", "VSS", 0.15, 0.5),

    # Load switches in the middle of each differential load, where the
    # antiphase mode sees an AC ground. The input load opens in boost, and
    # the second output load closes.
    ("MNRI", "n", "rin_2", "boost_b", "rin_3", "VSS", 20, 0.13),
    ("MNRD", "n", "rdb_1", "BOOST", "rdb_2", "VSS", 20, 0.13),

    # outputs held low when disabled
    ("MNPD1", "n", "xout1", "en_b", "VSS", "VSS", 0.3, 0.5),
    ("MNPD2", "n", "xout2", "en_b", "VSS", "VSS", 0.3, 0.5),

    # Hold both tail nodes at VSS when disabled, so that no node floats at
    # the operating point. At VDD the core pFETs would fight MNPD1 and MNPD2
    # with the inputs low (about 15 uA at typical 0.9 V). The holds are of
    # minimum length, because at 0.5 um the one on vtail lowered the loop gain
    # at fast_hot 0.75 V from 3.104 to 3.094, and at 0.13 um only to 3.103.
    ("MNTOFF", "n", "vtail", "en_b", "VSS", "VSS", 0.3, 0.13),
    ("MNCTOFF", "n", "cmp_tail", "en_b", "VSS", "VSS", 0.3, 0.13),

    # enable inverter
    ("MPE", "p", "en_b", "EN", "VDD", "VDD", 0.3, 0.5),
    ("MNE", "n", "en_b", "EN", "VSS", "VSS", 0.15, 0.5),

    # constant-gm reference; the second branch carries a quarter of the
    # first (MPR2 against MPR1), and MNR2 is 32 times MNR1, so that the
    # product of the two ratios is 8
    ("MNR1", "n", "vbn", "vbn", "VSS", "VSS", 0.5, 8),
    ("MNR2", "n", "vbp", "vbn", "ref_res", "VSS", 8, 4),
    ("MPR1", "p", "vbp", "vbp", "VDD", "VDD", 4, 4),
    ("MPR2", "p", "vbn", "vbp", "VDD", "VDD", 1, 4),
    ("MPOFF", "p", "vbp", "EN", "VDD", "VDD", 0.3, 0.5),
    ("MNOFF", "n", "vbn", "en_b", "VSS", "VSS", 0.3, 0.5),

    # reference start-up, a weak stacked pull-up, about 13 nA at fast_hot 1.0 V
    ("MST1A", "p", "start_a", "en_b", "VDD", "VDD", 0.15, 100),
    ("MST1B", "p", "start_b", "en_b", "start_a", "VDD", 0.15, 100),
    ("MST1C", "p", "start", "en_b", "start_b", "VDD", 0.15, 100),
    ("MST2", "n", "start", "vbn", "VSS", "VSS", 4, 1),
    ("MST3", "n", "vbp", "start", "VSS", "VSS", 0.15, 4),
    ("MSTOFF", "n", "start", "en_b", "VSS", "VSS", 0.3, 0.5),

    # clock comparator on xin1 against xin2
    ("MPCT", "p", "cmp_tail", "vbp", "VDD", "VDD", 4, 4),
    ("MPCA", "p", "cmp_a", "xin1", "cmp_tail", "VDD", 2, 1),
    ("MPCB", "p", "cmp_out", "xin2", "cmp_tail", "VDD", 2, 1),
    ("MNCA", "n", "cmp_a", "cmp_a", "VSS", "VSS", 1, 2),
    ("MNCB", "n", "cmp_out", "cmp_a", "VSS", "VSS", 1, 2),
    ("MNCOFF", "n", "cmp_out", "en_b", "VSS", "VSS", 0.3, 0.5),

    # clock output buffer, both stages long against their crowbar current
    # while the slow comparator output crosses the first one
    ("MPK1", "p", "clk_b", "cmp_out", "VDD", "VDD", 0.15, 16),
    ("MNK1", "n", "clk_b", "cmp_out", "VSS", "VSS", 0.15, 16),
    ("MPK2", "p", "CLK", "clk_b", "VDD", "VDD", 0.3, 1),
    ("MNK2", "n", "CLK", "clk_b", "VSS", "VSS", 0.15, 1),
]

# Wide devices are drawn in fingers, because the kit's model of one finger
# over 10 um gave a fraction of the mirrored current.
FINGERS = {"MPT": 16, "MPTB": 6, "MP1": 13, "MP2": 13}

# name, kind, plus, minus, w, l, value in ohm at res_typ and 27 C
# The 16 MOhm feedback resistors are rhigh, sized at 3.24 kOhm a um of 0.5 um
# line. The differential loads set the stage gain and the pulling, so they are
# rppd, which moves far less over the corners than rhigh. Every rppd leg is
# the same 150 kOhm line, apart from the two boost legs.
FEEDBACK_LEGS = 4
FEEDBACK_LEG_UM = 1235.0
FEEDBACK_LEG_OHM = 4e6
LOAD_LEG_UM = 295.1
LOAD_LEG_OHM = 150e3
INPUT_LOAD_LEGS = 4
OUTPUT_LOAD_LEGS = 2
RES = []


def series(name, kind, first, last, legs, length, ohm):
    nodes = [first] + [f"{name.lower()}_{k}" for k in range(1, legs)] + [last]
    for k in range(legs):
        RES.append((f"{name}{k}", kind, nodes[k], nodes[k + 1], 0.5, length, ohm))


for side in (1, 2):
    series(f"RF{side}", "rhigh", f"xout{side}", f"xin{side}", FEEDBACK_LEGS, FEEDBACK_LEG_UM, FEEDBACK_LEG_OHM)
# The reference resistor sets the bias gm, so it is rppd too: 2.85 MOhm
REFERENCE_LEGS = 19
series("RREF", "rppd", "ref_res", "VSS", REFERENCE_LEGS, LOAD_LEG_UM, LOAD_LEG_OHM)

# differential loads, seen only by the antiphase mode: 600 kOhm between the
# inputs, in two halves around MNRI, and 300 kOhm between the outputs
series("RINA", "rppd", "xin1", "rin_2", INPUT_LOAD_LEGS // 2, LOAD_LEG_UM, LOAD_LEG_OHM)
series("RINB", "rppd", "rin_3", "xin2", INPUT_LOAD_LEGS // 2, LOAD_LEG_UM, LOAD_LEG_OHM)
series("ROUT", "rppd", "xout1", "xout2", OUTPUT_LOAD_LEGS, LOAD_LEG_UM, LOAD_LEG_OHM)

# BOOST adds a second output load of 375 kOhm through MNRD, one leg of
# 187.5 kOhm a side. At 300 kOhm the boosted growth was too slow at slow_cold
# 0.75 V, and at 450 kOhm a fast root grew at 1.2 times the boosted current.
BOOST_LEG_UM = 369.0
BOOST_LEG_OHM = 187.5e3
series("RDB1", "rppd", "xout1", "rdb_1", 1, BOOST_LEG_UM, BOOST_LEG_OHM)
series("RDB2", "rppd", "rdb_2", "xout2", 1, BOOST_LEG_UM, BOOST_LEG_OHM)

# name, plus (top plate), minus (bottom plate), w, l
# A MIM capacitor from each inverter's input to its output damps the fast RC
# mode that the resistive nodes bring. Its bottom plate, the one with more
# capacitance to the substrate, is on the output.
CAPS = [
    ("CD1", "xin1", "xout1", 19.95, 19.95),
    ("CD2", "xin2", "xout2", 19.95, 19.95),
]

# Start the operating point near the running state of the reference and the
# core, in volts. From 0 V Newton fails on the start-up stack, whose
# inner nodes sit between two devices that are off, and ngspice then falls
# back to gmin stepping. The clock path is guessed as it stands with the
# comparator balanced, its output low and the first buffer stage high; with
# the long first stage Newton needs that guess at typical and slow_cold.
NODESET = [("vbp", "vdd-0.38"), ("vbn", "0.25"), ("vtail", "vdd-0.25"), ("start_a", "vdd-0.06"), ("start_b", "vdd-0.14"),
           ("cmp_out", "0.15"), ("clk_b", "vdd")]


def um(value):
    return f"{value:g}u"


def label(lines, x, y, net, flip, index):
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} sig_type=std_logic lab={net}}}")


def main(path):
    lines = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {Written by xschem/xtal32k_sch.py from its device table; edit the table, not this file.} 0 -300 0 0 0.3 0.3 {}",
    ]
    index = 0

    # ports
    for k, (name, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -400 {k * 40} 0 0 {{name=p{k + 1} lab={name}}}")

    # transistors on a grid, nets by label
    for k, (name, kind, drain, gate, source, body, w, l) in enumerate(MOS):
        x = (k % 8) * 240
        y = (k // 8) * 200
        symbol = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        lines.append(
            f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nl={um(l)}\nw={um(w)}\n"
            f"ng={FINGERS.get(name, 1)}\nm=1\nmodel={symbol}\nspiceprefix=X\n}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        for dx, dy, net, flip in ((-20, 0, gate, 0), (20, -30, top, 1), (20, 30, bottom, 1), (20, 0, body, 1)):
            index += 1
            label(lines, x + dx, y + dy, net, flip, index)

    # resistor legs
    for k, (name, kind, plus, minus, w, l, _) in enumerate(RES):
        x = (k % 8) * 240
        y = 1000 + (k // 8) * 200
        lines.append(
            f"C {{sg13g2_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nw={um(w)}\nl={um(l)}\n"
            f"model={kind}\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n}}")
        for dy, net in ((-30, plus), (30, minus)):
            index += 1
            label(lines, x, y + dy, net, 1, index)

    # damping capacitors
    for k, (name, plus, minus, w, l) in enumerate(CAPS):
        x = k * 240
        y = 1000 + (len(RES) // 8 + 1) * 200
        lines.append(
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nw={um(w)}\nl={um(l)}\n"
            f"model=cap_cmim\nspiceprefix=X\nm=1\n}}")
        for dy, net in ((-30, plus), (30, minus)):
            index += 1
            label(lines, x, y + dy, net, 1, index)

    # operating-point guess, netlisted inside the subcircuit
    guess = " ".join(f"v({net})=\\{{{value}\\}}" for net, value in NODESET)
    lines.append(f"C {{devices/code_shown.sym}} 0 2000 0 0 {{name=operating_point only_toplevel=false value=\"\n"
                 f"* bias state at start, from the supply\n.nodeset {guess}\n\"}}")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"xtal32k_sch: wrote {path} with {len(MOS)} transistors, {len(RES)} resistors and {len(CAPS)} capacitors")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xtal32k.sch")
