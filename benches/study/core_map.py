#!/usr/bin/env python3
# xtal32k map of the resistive-node core

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study_runner  # noqa: E402
from study_runner import FIGURES, OUT, ROOT, StudyError  # noqa: E402

sys.path.insert(0, str(ROOT / "xschem"))
import xtal32k_sch  # noqa: E402

BASE_NETLIST = ROOT / "build/netlist/xtal32k.spice"
WORKERS = 2

POINTS = [(corner, vdd) for corner in ("typical", "slow_cold", "fast_hot") for vdd in (0.75, 1.0)]
BOARDS = ["0.5p", "1p", "2p"]


def drawn_tail(mos=xtal32k_sch.MOS, fingers=xtal32k_sch.FINGERS):
    """Return the finger count and the finger width in um of the tail MPT in the schematic's device table."""
    rows = [row for row in mos if row[0] == "MPT"]
    if len(rows) != 1:
        raise StudyError(f"the device table has {len(rows)} rows for MPT, expected 1")
    count = fingers.get("MPT")
    if not isinstance(count, int) or count < 1:
        raise StudyError(f"the device table gives MPT no finger count ({count!r})")
    width = rows[0][6]
    if not width > 0:
        raise StudyError(f"MPT has a width of {width!r} um")
    return count, width / count


# The map's tail axis counts fingers of the drawn finger width, so that its
# drawn case is the schematic's tail itself.
DRAWN_FINGERS, FINGER_UM = drawn_tail()
TAIL_FINGERS = [6, 8, 11, 13, 16, 18, 20, 22, 24, 26, 29, 32]

# the drawn run point: input load, output load (ohm, None for open) and damping (pF)
NOMINAL = {"rin": xtal32k_sch.INPUT_LOAD_LEGS * xtal32k_sch.LOAD_LEG_OHM,
           "rout": xtal32k_sch.OUTPUT_LOAD_LEGS * xtal32k_sch.LOAD_LEG_OHM, "cd": 0.6}
# one factor at a time around the drawn point
FACTORS = [
    {},
    {"rin": None}, {"rin": 1.2e6}, {"rin": 400e3},
    {"rout": 600e3}, {"rout": 150e3},
    {"cd": 0.0}, {"cd": 0.3}, {"cd": 1.0},
]

# drawn values of the legs that the variants scale
LOAD_LEG_OHM = xtal32k_sch.LOAD_LEG_OHM
CMIM_AREA_FF_UM2 = 1.5
CMIM_EDGE_FF_UM = 0.04

OP_FIGURES = ["idd", "core", "head", "gm", "gds"]


def legs(text, prefix):
    return [line.split()[0][1:] for line in text.splitlines() if line.startswith(f"X{prefix}")
            and line.split()[0][1 + len(prefix):].isdigit()]


def scale_load(text, prefix, ohm):
    """Resize the rppd legs of one differential load to ohm in all, or remove them for None."""
    names = legs(text, prefix)
    if not names:
        raise StudyError(f"base netlist has no legs X{prefix}0 ...")
    if ohm is None:
        for name in names:
            text = study_runner.replace_device(text, name, "")
        return text
    for name in names:
        _, line = study_runner.device_line(text, name)
        length = float(next(f for f in line.split() if f.startswith("l="))[2:-1])
        text = study_runner.resize_device(text, name, 0.5, f"{length * ohm / (LOAD_LEG_OHM * len(names)):.4g}")
    return text


def cmim_side_um(cap_pf):
    """Side of a square MIM capacitor of cap_pf, from the kit's area and edge values."""
    if cap_pf <= 0:
        raise StudyError(f"capacitance {cap_pf} pF is not positive")
    area, edge = CMIM_AREA_FF_UM2, 4 * CMIM_EDGE_FF_UM
    return (-edge + math.sqrt(edge ** 2 + 4 * area * cap_pf * 1e3)) / (2 * area)


def scale_damping(text, cap_pf):
    for name in ("CD1", "CD2"):
        if cap_pf == 0:
            text = study_runner.replace_device(text, name, "")
            continue
        side = f"{cmim_side_um(cap_pf):.4g}"
        _, line = study_runner.device_line(text, name)
        fields = [f"w={side}u" if f.startswith("w=") else f"l={side}u" if f.startswith("l=") else f
                  for f in line.split()]
        text = study_runner.replace_device(text, name, " ".join(fields))
    return text


def tail_fingers(text, fingers):
    """Give the tail device `fingers` fingers of the drawn finger width."""
    _, line = study_runner.device_line(text, "MPT")
    fields = line.split()
    if not any(f.startswith("ng=") for f in fields):
        raise StudyError(f"tail line '{line}' has no finger count")
    fields = [f"w={FINGER_UM * fingers:g}u" if f.startswith("w=") else f"ng={fingers}" if f.startswith("ng=") else f
              for f in fields]
    return study_runner.replace_device(text, "MPT", " ".join(fields))


def variant(base, fingers, rin, rout, cd):
    text = tail_fingers(base, fingers)
    text = scale_load(text, "RIN", rin)
    text = scale_load(text, "ROUT", rout)
    return scale_damping(text, cd)


def case_name(fingers, rin, rout, cd):
    def ohm(value):
        return "open" if value is None else f"{value / 1e3:g}k"
    return f"t{fingers}_rin{ohm(rin)}_rout{ohm(rout)}_cd{cd:g}p"


def op_deck(corner, vdd, netlist):
    return study_runner.deck_header("operating point", corner, vdd, netlist) + """Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load
.control
op
let idd = -i(vsupply)
let core = @n.xdut.xmn1.nsg13_lv_nmos[ids] + @n.xdut.xmn2.nsg13_lv_nmos[ids]
let head = v(vdd) - v(xdut.vtail)
let gm = @n.xdut.xmn1.nsg13_lv_nmos[gm] + @n.xdut.xmp1.nsg13_lv_pmos[gm]
let gds = @n.xdut.xmn1.nsg13_lv_nmos[gds] + @n.xdut.xmp1.nsg13_lv_pmos[gds]
print idd core head gm gds
.endc
.end
"""


def run_op(corner, vdd, netlist):
    folder = OUT / "map_op" / f"{netlist.stem}-{corner}-{vdd}"
    code, text = study_runner.run_ngspice(folder, op_deck(corner, vdd, netlist))
    if code != 0 or any(word in text.lower() for word in ("error", "singular matrix", "stepping")):
        raise StudyError(f"op failed, see {folder / 'ngspice.log'}")
    return study_runner.read_figures(folder / "ngspice.log", OP_FIGURES)


def run_bench(bench, corner, vdd, netlist, board=None):
    extra = [f"board={board}"] if board else []
    tag = f"-board{board}" if board else ""
    folder = ROOT / "build/runs" / f"{bench}-{corner}-{vdd}-{netlist.stem}{tag}"
    result = subprocess.run([str(ROOT / "benches/run_deck.sh"), bench, corner, str(vdd), str(netlist), *extra],
                            capture_output=True, text=True)
    if result.returncode != 0:
        lines = [line for line in result.stderr.strip().splitlines() if line.startswith("run_deck:")]
        raise StudyError(f"{bench} {board or ''}: {lines[-1] if lines else 'run_deck failed'}")
    return study_runner.read_figures(folder / "post.log", FIGURES[bench])


def run_case(case):
    name, settings, corner, vdd, netlist = case
    row = {"case": name, "corner": corner, "vdd": vdd, **settings}
    try:
        row.update(run_op(corner, vdd, netlist))
        row.update({key: value for key, value in run_bench("loop", corner, vdd, netlist).items()})
        row.update({key: value for key, value in run_bench("roots", corner, vdd, netlist).items()})
        for board in BOARDS:
            figures = run_bench("modes", corner, vdd, netlist, board)
            row.update({f"{key}@{board}": value for key, value in figures.items()})
        row["error"] = ""
    except StudyError as failure:
        row["error"] = str(failure)
    print(f"core_map: {name} {corner} {vdd} V {'FAILED ' + row['error'] if row['error'] else 'done'}", flush=True)
    return row


def cases(base, tails, factors):
    out = []
    for change in factors:
        settings = dict(NOMINAL, **change)
        for tail in tails:
            name = case_name(tail, settings["rin"], settings["rout"], settings["cd"])
            netlist = study_runner.write_netlist(f"map_{name}", variant(base, tail, **settings))
            row_settings = {"tail_fingers": tail, "rin": settings["rin"] or "", "rout": settings["rout"] or "",
                            "cd": settings["cd"]}
            out += [(name, row_settings, corner, vdd, netlist) for corner, vdd in POINTS]
    return out


def main():
    parser = argparse.ArgumentParser(description="map of the resistive-node core")
    parser.add_argument("--tail", type=int, nargs="+", help="tail finger counts")
    parser.add_argument("--factor", type=int, nargs="+", help="indices into FACTORS")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--name", default="core_map")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("core_map: set PDK_ROOT to the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    if not BASE_NETLIST.is_file():
        print(f"core_map: no netlist {BASE_NETLIST}, run scripts/netlist.sh xtal32k", file=sys.stderr)
        return 1
    factors = [FACTORS[k] for k in arguments.factor] if arguments.factor else FACTORS
    try:
        todo = cases(BASE_NETLIST.read_text(), arguments.tail or TAIL_FINGERS, factors)
    except StudyError as failure:
        print(f"core_map: {failure}", file=sys.stderr)
        return 1
    print(f"core_map: {len(todo)} cases on {arguments.workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(run_case, todo))
    path = study_runner.write_rows(arguments.name, rows)
    failed = [row for row in rows if row["error"]]
    print(f"core_map: {len(rows) - len(failed)} cases complete, {len(failed)} with a failed run, table {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
