#!/usr/bin/env python3
# Bias of xtal32k: current budget, tail headroom and loop gain of variants
#
# For each variant of the schematic's netlist (device sizes changed by the
# table VARIANTS), runs an operating point with the stated crystals and pin
# loads, which gives the current of each branch and the headroom of the
# tail, and the loop bench, at every corner and supply.
#
#   python3 benches/study/bias.py [--variants a,b] [--workers N] [--no-loop]

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep  # noqa: E402
from sweep import OUT, StudyError, read_figures  # noqa: E402

BASE = sweep.BASE_NETLIST
POINTS = [(corner, vdd) for corner in ("typical", "slow_cold", "fast_hot") for vdd in (0.75, 1.0)]

# Branch currents read at the operating point, each the drain current of one
# instance (all fingers), in A
BRANCHES = {
    "core": "xmpt.nsg13_lv_pmos",
    "ref_a": "xmpr1.nsg13_lv_pmos",
    "ref_b": "xmpr2.nsg13_lv_pmos",
    "comparator": "xmpct.nsg13_lv_pmos",
    "startup": "xmst1a.nsg13_lv_pmos",
}
OP_NAMES = ["idd", "core", "ref_a", "ref_b", "comparator", "startup", "vtail", "vdss_tail", "vbp", "vbn", "start_a", "start_b"]

# The drawn guess of the bias nodes, with the clock path's nodes as they are
# with the comparator balanced: its output low, the starved stage high
NODESET_A2 = ("v(vbp)={vdd-0.38} v(vbn)={0.25} v(vtail)={vdd-0.25} v(start_a)={vdd-0.06} v(start_b)={vdd-0.14} "
              "v(cmp_out)={0.15} v(clk_b)={vdd} v(kp)={vdd} v(kn)={0}")

NODESET_A3 = ("v(vbp)={vdd-0.38} v(vbn)={0.25} v(vtail)={vdd-0.25} v(start_a)={vdd-0.06} v(start_b)={vdd-0.14} "
              "v(cmp_out)={0.15} v(clk_b)={vdd}")

# name: {device: (w, l, fingers)}; sizes in um, None keeps the drawn one
VARIANTS = {
    "drawn": {},
    # reference at K = 4, comparator at half the reference, tail mirror of 49
    # drawn reference, tail at 0.8 of the drawn, nFET width swept
    "t128": {"MPT": (128, 4, 16)},
    "t128_n7": {"MPT": (128, 4, 16), "MN1": (7, 1, None), "MN2": (7, 1, None)},
    "t128_n10": {"MPT": (128, 4, 16), "MN1": (10, 1, None), "MN2": (10, 1, None)},
    "t128_n3": {"MPT": (128, 4, 16), "MN1": (3, 1, None), "MN2": (3, 1, None)},
    "t128_p80": {"MPT": (128, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8)},
    "t128_n7l2": {"MPT": (128, 4, 16), "MN1": (14, 2, None), "MN2": (14, 2, None)},
    # the second clock buffer stage long and weak, against its crowbar current
    "buf_weak": {"MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    # reference devices 2.5 times as long, at the same W/L, against its supply dependence
    "ref_l10": {"MNR1": (2.5, 10, None), "MNR2": (20, 10, None), "MPR1": (10, 10, None), "MPR2": (10, 10, None),
                "MPCT": (10, 10, None)},
    "ref_l10_t128_p80": {"MNR1": (2.5, 10, None), "MNR2": (20, 10, None), "MPR1": (10, 10, None),
                         "MPR2": (10, 10, None), "MPCT": (5, 10, None), "MPT": (128, 4, 16),
                         "MP1": (80, 1, 8), "MP2": (80, 1, 8)},
    # reference branch b at a quarter of branch a (MPR2 1/4, M = 1/4) with K = 32,
    # so that M K = 8 as drawn; comparator at half the reference
    "mk_t128_p80": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
                    "MPT": (128, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8)},
    "mk_t128_p120": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
                     "MPT": (128, 4, 16), "MP1": (120, 1, 12), "MP2": (120, 1, 12)},
    "mk_t128_p160": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
                     "MPT": (128, 4, 16), "MP1": (160, 1, 16), "MP2": (160, 1, 16)},
    # the M K reference with its two devices that see the supply twice as long
    "a1_t152": {"MNR1": (0.5, 8, None), "MNR2": (16, 8, None), "MPR2": (2, 8, None), "MPCT": (2, 4, None),
                "MPT": (152, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
                "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "a1_t144": {"MNR1": (0.5, 8, None), "MNR2": (16, 8, None), "MPR2": (2, 8, None), "MPCT": (2, 4, None),
                "MPT": (144, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
                "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "mk_t152": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
                "MPT": (152, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
                "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "mk_t160": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
                "MPT": (160, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
                "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "buf_long": {"MPK1": (0.15, 16, None), "MNK1": (0.15, 16, None), "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "cmp_half": {"MPCT": (2, 4, None)},
    # attempt 1: M K reference, half comparator, longer start-up stack and
    # first clock stage, 80 um core pFET
    "a1_148": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
               "MPT": (148, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
               "MST1A": (0.15, 100, None), "MST1B": (0.15, 100, None), "MST1C": (0.15, 100, None),
               "MPK1": (0.15, 40, None), "MNK1": (0.15, 40, None), "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "a1_152": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
               "MPT": (152, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
               "MST1A": (0.15, 100, None), "MST1B": (0.15, 100, None), "MST1C": (0.15, 100, None),
               "MPK1": (0.15, 40, None), "MNK1": (0.15, 40, None), "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "a1_152_nost": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
                    "MPT": (152, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
                    "MPK1": (0.15, 40, None), "MNK1": (0.15, 40, None), "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    "a1_152_nobuf": {"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
                     "MPT": (152, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
                     "MST1A": (0.15, 100, None), "MST1B": (0.15, 100, None), "MST1C": (0.15, 100, None)},
    # attempt 1 with the first clock stage starved by mirrors of the
    # reference, a quarter of its current each way, and released to VDD
    # with EN low; second stage long against its crowbar current
    "a2_148": {"nodeset": NODESET_A2,"MNR1": (0.5, 8, None), "MPR2": (1, 4, None), "MPCT": (2, 4, None),
               "MPT": (148, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
               "MST1A": (0.15, 100, None), "MST1B": (0.15, 100, None), "MST1C": (0.15, 100, None),
               "=MPK1": "XMPK1 clk_b cmp_out kp VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1",
               "=MNK1": "XMNK1 clk_b cmp_out kn VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1",
               "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None),
               "+": ["XMPKS kp vbp VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1",
                     "XMNKS kn vbn VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1",
                     "XMPKOFF clk_b EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1"]},
    "a2_148_cmpfull": {"nodeset": NODESET_A2,"MNR1": (0.5, 8, None), "MPR2": (1, 4, None),
               "MPT": (148, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
               "MST1A": (0.15, 100, None), "MST1B": (0.15, 100, None), "MST1C": (0.15, 100, None),
               "=MPK1": "XMPK1 clk_b cmp_out kp VDD sg13_lv_pmos w=0.15u l=4u ng=1 m=1",
               "=MNK1": "XMNK1 clk_b cmp_out kn VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1",
               "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None),
               "+": ["XMPKS kp vbp VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1",
                     "XMNKS kn vbn VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 m=1",
                     "XMPKOFF clk_b EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1"]},
    # attempt 1 as drawn: M K reference, full comparator, longer start-up
    # stack, both first clock devices 16 um long and a weak second stage
    "a3_150": {"nodeset": NODESET_A3, "MNR1": (0.5, 8, None), "MPR2": (1, 4, None),
               "MPT": (150, 4, 16), "MP1": (80, 1, 8), "MP2": (80, 1, 8),
               "MST1A": (0.15, 100, None), "MST1B": (0.15, 100, None), "MST1C": (0.15, 100, None),
               "MPK1": (0.15, 16, None), "MNK1": (0.15, 16, None), "MPK2": (0.3, 1, None), "MNK2": (0.15, 1, None)},
    # the drawn bias with the core pFET at its former 40/1 um
    "p40": {"MP1": (40, 1, 8), "MP2": (40, 1, 8)},
    # MST3 four times as long against its leakage into vbp, and the tail
    # ratio raised for the current that the leakage gave
    "mst3_16": {"MST3": (0.15, 16, None)},
    "mst3_16_t165": {"MST3": (0.15, 16, None), "MPT": (165, 4, None)},
    "mst3_16_t180": {"MST3": (0.15, 16, None), "MPT": (180, 4, None)},
    # the nfet_widened fault: one core nFET ten times as wide
    "nfet_widened": {"MN1": (50, 1, None)},
    "k4_t196": {"MNR2": (4, 4, None), "MPCT": (2, 4, None), "MPT": (196, 4, 14)},
    "k4_t184": {"MNR2": (4, 4, None), "MPCT": (2, 4, None), "MPT": (184, 4, 16)},
    "k4_t208": {"MNR2": (4, 4, None), "MPCT": (2, 4, None), "MPT": (208, 4, 16)},
    "k4_t196_p64": {"MNR2": (4, 4, None), "MPCT": (2, 4, None), "MPT": (196, 4, 14),
                    "MP1": (64, 1, 8), "MP2": (64, 1, 8)},
    "k4_t196_p80": {"MNR2": (4, 4, None), "MPCT": (2, 4, None), "MPT": (196, 4, 14),
                    "MP1": (80, 1, 8), "MP2": (80, 1, 8)},
}


class BiasError(Exception):
    pass


def resize(text, name, width=None, length=None, fingers=None):
    """Return text with instance X<name> given a new w, l or ng."""
    _, line = sweep.device_line(text, name)
    fields = []
    for field in line.split():
        if field.startswith("w=") and width is not None:
            field = f"w={width}u"
        elif field.startswith("l=") and length is not None:
            field = f"l={length}u"
        elif field.startswith("ng=") and fingers is not None:
            field = f"ng={fingers}"
        fields.append(field)
    return sweep.replace_device(text, name, " ".join(fields))


def variant_text(base, changes):
    """Apply resizes {device: (w, l, ng)}, whole lines {"=device": line} and added lines {"+": [line, ...]}."""
    text = base
    for name, change in changes.items():
        if name == "nodeset":
            text = re.sub(r"^\.nodeset .*$", ".nodeset " + change, text, count=1, flags=re.MULTILINE)
        elif name == "+":
            text = text.replace("\n.ends", "\n" + "\n".join(change) + "\n.ends", 1)
        elif name.startswith("="):
            text = sweep.replace_device(text, name[1:], change)
        else:
            text = resize(text, name, *change)
    return text


def op_deck(corner, vdd, netlist):
    reads = "\n".join(f"let {name} = @n.xdut.{path}[ids]" for name, path in BRANCHES.items())
    return sweep.deck_header("bias operating point", corner, vdd, netlist) + f"""Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load
.control
op
let idd = -i(vsupply)
{reads}
let vtail = v(xdut.vtail)
let vbp = v(xdut.vbp)
let vbn = v(xdut.vbn)
let start_a = v(xdut.start_a)
let start_b = v(xdut.start_b)
let vdss_tail = @n.xdut.xmpt.nsg13_lv_pmos[vdss]
print {' '.join(OP_NAMES)}
.endc
.end
"""


def run_op(corner, vdd, netlist):
    folder = OUT / "bias" / f"{netlist.stem}-{corner}-{vdd}"
    code, text = sweep.run_ngspice(folder, op_deck(corner, vdd, netlist))
    if code != 0 or re.search(r"error|singular matrix|stepping failed|transient op", text, re.IGNORECASE):
        raise StudyError(f"op failed, see {folder / 'ngspice.log'}")
    row = read_figures(folder / "ngspice.log", OP_NAMES)
    for name in BRANCHES:
        row[name] = abs(row[name])
    row["rest"] = row["idd"] - sum(row[name] for name in BRANCHES)
    row["headroom"] = vdd - row["vtail"]
    return row


def run_point(case):
    variant, corner, vdd, netlist, with_loop = case
    row = {"variant": variant, "corner": corner, "vdd": vdd, "error": ""}
    try:
        row.update(run_op(corner, vdd, netlist))
    except StudyError as failure:
        row["error"] = str(failure)
    if with_loop:
        loop = sweep.run_bench("loop", corner, vdd, netlist)
        if loop.get("error"):
            row["error"] += f" loop: {loop['error']}"
        row.update({key: value for key, value in loop.items() if key != "error"})
    return row


def main():
    parser = argparse.ArgumentParser(description="bias variants of xtal32k")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--no-loop", action="store_true")
    parser.add_argument("--nodes", action="store_true", help="print the bias nodes too")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("bias: set PDK_ROOT to the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    names = arguments.variants.split(",")
    unknown = [name for name in names if name not in VARIANTS]
    if unknown or not BASE.is_file():
        print(f"bias: unknown variants {unknown} or no {BASE}", file=sys.stderr)
        return 1
    base = BASE.read_text()
    netlists = {}
    try:
        for name in names:
            netlists[name] = sweep.write_netlist(f"bias_{name}", variant_text(base, VARIANTS[name]))
    except StudyError as failure:
        print(f"bias: {failure}", file=sys.stderr)
        return 1
    cases = [(name, corner, vdd, netlists[name], not arguments.no_loop) for name in names for corner, vdd in POINTS]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(run_point, cases))
    shown = ["idd", "core", "ref_a", "ref_b", "comparator", "startup", "rest", "headroom", "vdss_tail"]
    if arguments.nodes:
        shown += ["vbp", "vbn", "start_a", "start_b"]
    print(f"{'variant':12} {'corner':10} {'vdd':>5} " + " ".join(f"{name:>10}" for name in shown) + f" {'gain_fs':>8}")
    for row in rows:
        cells = []
        for name in shown:
            if name not in row:
                cells.append(f"{'--':>10}")
            elif name in ("headroom", "vdss_tail", "vbp", "vbn", "start_a", "start_b"):
                cells.append(f"{row[name] * 1e3:8.1f}mV")
            else:
                cells.append(f"{row[name] * 1e9:8.1f}nA")
        gain = f"{row['gain_fs']:8.3f}" if "gain_fs" in row else f"{'--':>8}"
        print(f"{row['variant']:12} {row['corner']:10} {row['vdd']:5.2f} {' '.join(cells)} {gain} {row['error']}")
    return 1 if any(row["error"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
