#!/usr/bin/env python3
# Schematics of the resistor cells
#
# Writes xschem/CELL.sch for each serpentine resistor cell of the core. The
# legs are drawn as the layout runs them: side by side, joined in series at
# alternate ends by wires, plus at the first leg and minus at the last. The
# counts and lengths are the ones that cells/CELL.tcl gives to
# xtal::rhigh_serpentine; LVS holds the two to each other.

import sys
from pathlib import Path

# name, kind, legs, leg length in um, caption
# rhigh is 3,238 ohm a um of 0.5 um line with 160 ohm at each end, rppd
# 507.8 ohm a um with 70 ohm at each end (the kit's models at res_typ, 27 C).
CELLS = [
    ("rhigh_serpentine", "rhigh", 76, 64.92, "16 MOhm feedback resistor of one core inverter, rhigh"),
    ("load_in", "rppd", 18, 65.37, "600 kOhm differential load between xin1 and xin2, rppd"),
    ("load_out", "rppd", 9, 65.37, "300 kOhm differential load between xout1 and xout2, rppd"),
]
PITCH = 80


def um(value):
    return f"{value:g}u"


def write(name, kind, legs, length, caption, folder):
    lines = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        f"T {{{caption}: {legs} legs of 0.5 x {length:g} um in series}} 0 -160 0 0 0.3 0.3 {{}}",
        "T {Written by xschem/resistor_cells_sch.py from its table; edit the table, not this file.} "
        "0 -130 0 0 0.2 0.2 {}",
    ]
    nets = ["plus"] + [f"n{k}" for k in range(1, legs)] + ["minus"]
    for k in range(legs):
        x = k * PITCH
        # even legs run up from the bottom, odd legs down from the top
        rotation = 2 if k % 2 == 0 else 0
        lines.append(f"C {{sg13g2_pr/{kind}.sym}} {x} 0 {rotation} 0 {{name=R{k}\nw=0.5u\nl={um(length)}\n"
                     f"model={kind}\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}}")
        # joint to the next leg: at the top after an even leg, at the bottom after an odd one
        if k < legs - 1:
            y = -30 if k % 2 == 0 else 30
            lines.append(f"N {x} {y} {x + PITCH} {y} {{lab={nets[k + 1]}}}")
    last_x = (legs - 1) * PITCH
    last_y = -30 if (legs - 1) % 2 == 0 else 30
    lines.append("N 0 30 0 80 {lab=plus}")
    lines.append(f"C {{iopin.sym}} 0 80 1 0 {{name=p1 lab=plus}}")
    lines.append(f"N {last_x} {last_y} {last_x} {last_y + (-50 if last_y < 0 else 50)} {{lab=minus}}")
    lines.append(f"C {{iopin.sym}} {last_x} {last_y + (-50 if last_y < 0 else 50)} {3 if last_y < 0 else 1} 0 "
                 f"{{name=p2 lab=minus}}")
    lines.append("C {iopin.sym} -120 0 0 1 {name=p3 lab=vss}")
    lines.append("T {vss: body of every leg, the ring and the dummy legs} -120 20 0 0 0.2 0.2 {}")
    path = Path(folder) / f"{name}.sch"
    path.write_text("\n".join(lines) + "\n")
    print(f"resistor_cells_sch: wrote {path} with {legs} {kind} legs of {length:g} um")


def main(folder):
    for cell in CELLS:
        write(*cell, folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parent))
