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
    # core inverters, pFET sources on the shared tail node
    ("MN1", "n", "xout1", "xin1", "VSS", "VSS", 1, 1),
    ("MP1", "p", "xout1", "xin1", "vtail", "vtail", 8, 1),
    ("MN2", "n", "xout2", "xin2", "VSS", "VSS", 1, 1),
    ("MP2", "p", "xout2", "xin2", "vtail", "vtail", 8, 1),

    # run tail current
    ("MPT", "p", "vtail", "vbp", "VDD", "VDD", 40, 4),

    # boost load switch
    ("MNRD", "n", "rdb_1", "BOOST", "rdb_2", "VSS", 8, 0.13),

    # outputs held low when disabled
    ("MNPD1", "n", "xout1", "en_b", "VSS", "VSS", 0.3, 0.5),
    ("MNPD2", "n", "xout2", "en_b", "VSS", "VSS", 0.3, 0.5),

    # enable inverter
    ("MPE", "p", "en_b", "EN", "VDD", "VDD", 0.3, 0.5),
    ("MNE", "n", "en_b", "EN", "VSS", "VSS", 0.15, 0.5),

    # constant-gm reference
    ("MNR1", "n", "vbn", "vbn", "VSS", "VSS", 1, 4),
    ("MNR2", "n", "vbp", "vbn", "ref_res", "VSS", 8, 4),
    ("MPR1", "p", "vbp", "vbp", "VDD", "VDD", 4, 4),
    ("MPR2", "p", "vbn", "vbp", "VDD", "VDD", 4, 4),
    ("MPOFF", "p", "vbp", "EN", "VDD", "VDD", 0.3, 0.5),
    ("MNOFF", "n", "vbn", "en_b", "VSS", "VSS", 0.3, 0.5),

    # reference start-up, a weak stacked pull-up
    ("MST1A", "p", "start_a", "en_b", "VDD", "VDD", 0.15, 40),
    ("MST1B", "p", "start_b", "en_b", "start_a", "VDD", 0.15, 40),
    ("MST1C", "p", "start", "en_b", "start_b", "VDD", 0.15, 40),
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

    # clock output buffer
    ("MPK1", "p", "clk_b", "cmp_out", "VDD", "VDD", 0.15, 4),
    ("MNK1", "n", "clk_b", "cmp_out", "VSS", "VSS", 0.15, 4),
    ("MPK2", "p", "CLK", "clk_b", "VDD", "VDD", 0.6, 0.13),
    ("MNK2", "n", "CLK", "clk_b", "VSS", "VSS", 0.3, 0.13),
]

# Wide devices are drawn in fingers, because the kit's model of one finger
# over 10 um gave a fraction of the mirrored current.
FINGERS = {"MPT": 4}

# name, plus, minus, w, l
FEEDBACK_LEGS = 4
FEEDBACK_LEG_UM = 1353.0
RES = []
for side in (1, 2):
    nodes = [f"xout{side}"] + [f"rf{side}_{k}" for k in range(1, FEEDBACK_LEGS)] + [f"xin{side}"]
    for k in range(FEEDBACK_LEGS):
        RES.append((f"RF{side}{k}", nodes[k], nodes[k + 1], 0.5, FEEDBACK_LEG_UM))
RES.append(("RREF", "ref_res", "VSS", 0.5, 880.0))

# differential loads, seen only by the antiphase mode; BOOST adds the second
RES.append(("RDA", "xout1", "xout2", 0.5, 1352.0))
RES.append(("RDB1", "xout1", "rdb_1", 0.5, 150.0))
RES.append(("RDB2", "rdb_2", "xout2", 0.5, 150.0))

# Start the operating point from the running state of the reference, as a
# fraction of the supply. From 0 V Newton fails on the start-up stack, whose
# inner nodes sit between two devices that are off, and ngspice then falls
# back to gmin stepping.
NODESET = [("vbp", 0.63), ("vbn", 0.235), ("vtail", 0.65), ("start_a", 0.9), ("start_b", 0.78)]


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

    # rhigh legs
    for k, (name, plus, minus, w, l) in enumerate(RES):
        x = (k % 8) * 240
        y = 1000 + (k // 8) * 200
        lines.append(
            f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name}\nw={um(w)}\nl={um(l)}\n"
            f"model=rhigh\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n}}")
        for dy, net in ((-30, plus), (30, minus)):
            index += 1
            label(lines, x, y + dy, net, 1, index)

    # operating-point guess, netlisted inside the subcircuit
    guess = " ".join(f"v({net})=\\{{{share}*vdd\\}}" for net, share in NODESET)
    lines.append(f"C {{devices/code_shown.sym}} 0 1400 0 0 {{name=operating_point only_toplevel=false value=\"\n"
                 f"* bias state at start, from the supply\n.nodeset {guess}\n\"}}")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"xtal32k_sch: wrote {path} with {len(MOS)} transistors and {len(RES)} resistors")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "xtal32k.sch")
