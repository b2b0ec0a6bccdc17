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

import study_runner  # noqa: E402
from study_runner import OUT, StudyError, read_figures  # noqa: E402

BASE = study_runner.BASE_NETLIST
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

# Variants of the drawn netlist: {device: (w, l, fingers)} with sizes in um
# and None for the drawn value, {"=device": line} for a whole line,
# {"+": [line, ...]} for added lines and {"nodeset": text} for a new guess
VARIANTS = {
    "drawn": {},
    # the core pFET at its former 40/1 um
    "p40": {"MP1": (40, 1, 8), "MP2": (40, 1, 8)},
    # MST3 four times as long against its leakage into vbp, and the tail
    # ratio raised for the current that the leakage gave
    "mst3_16": {"MST3": (0.15, 16, None)},
    "mst3_16_t165": {"MST3": (0.15, 16, None), "MPT": (165, 4, None)},
    "mst3_16_t180": {"MST3": (0.15, 16, None), "MPT": (180, 4, None)},
    # the nfet_widened fault: one core nFET ten times as wide
    "nfet_widened": {"MN1": (50, 1, None)},
    # without the pull-downs that hold vtail and cmp_tail while EN is low
    "no_tail_hold": {"=MNTOFF": "", "=MNCTOFF": ""},
}


def resize(text, name, width=None, length=None, fingers=None):
    """Return text with instance X<name> given a new w, l or ng."""
    _, line = study_runner.device_line(text, name)
    fields = []
    for field in line.split():
        if field.startswith("w=") and width is not None:
            field = f"w={width}u"
        elif field.startswith("l=") and length is not None:
            field = f"l={length}u"
        elif field.startswith("ng=") and fingers is not None:
            field = f"ng={fingers}"
        fields.append(field)
    return study_runner.replace_device(text, name, " ".join(fields))


def variant_text(base, changes):
    """Apply resizes {device: (w, l, ng)}, whole lines {"=device": line} and added lines {"+": [line, ...]}."""
    text = base
    for name, change in changes.items():
        if name == "nodeset":
            text = re.sub(r"^\.nodeset .*$", ".nodeset " + change, text, count=1, flags=re.MULTILINE)
        elif name == "+":
            text = text.replace("\n.ends", "\n" + "\n".join(change) + "\n.ends", 1)
        elif name.startswith("="):
            text = study_runner.replace_device(text, name[1:], change)
        else:
            text = resize(text, name, *change)
    return text


def op_deck(corner, vdd, netlist):
    reads = "\n".join(f"let {name} = @n.xdut.{path}[ids]" for name, path in BRANCHES.items())
    return study_runner.deck_header("bias operating point", corner, vdd, netlist) + f"""Xload_xin1 xin1 vdd 0 pin_load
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
    code, text = study_runner.run_ngspice(folder, op_deck(corner, vdd, netlist))
    if code != 0 or re.search(r"error|singular matrix|gmin stepping|source stepping|stepping failed|transient op", text, re.IGNORECASE):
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
        loop = study_runner.run_bench("loop", corner, vdd, netlist)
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
            netlists[name] = study_runner.write_netlist(f"bias_{name}", variant_text(base, VARIANTS[name]))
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
