#!/usr/bin/env python3
# xtal32k bias and size study

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402

BASE_NETLIST = ROOT / "build/netlist/xtal32k.spice"
OUT = ROOT / "build/study"
FROZEN_NETLIST = OUT / "netlists/base.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
WORKERS = 2

POINTS = [
    ("typical", 0.75), ("typical", 0.9), ("typical", 1.0),
    ("slow_cold", 0.75), ("slow_cold", 1.0),
    ("fast_hot", 0.75), ("fast_hot", 1.0),
]

TAIL_NA = [10, 20, 30, 50, 80, 120, 200, 400, 800]
# nFET width, pFET width and length of each core inverter, in um
CORE_SIZES = [(0.5, 1, 2), (1, 8, 1)]
BOOST_FACTORS = [2, 3, 5]
INVERTER_W = [0.15, 0.3, 0.6, 1.25, 2.5, 5, 10]
INVERTER_L = [0.13, 0.5, 2]
SHORT_W = [20, 40, 80]
SHUNT_OHM = [1e6, 300e3, 100e3, 30e3, 10e3, 3e3, 1e3]
SHUNT_W = 10

FIGURES = {bench: bench_config.figures(bench) for bench in bench_config.BENCHES}
OP_FIGURES = ["idd", "gm_n", "gm_p", "gds_n", "gds_p", "ids_n"]
FIGURE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class StudyError(Exception):
    pass


def read_figures(path, names):
    """Return the named `name = number` figures of a log, all of them or an error."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    found = {}
    text = path.read_text()
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        # A figure on a last line without its newline may be cut inside its digits
        if number == len(lines) and not text.endswith("\n"):
            raise StudyError(f"{path}: '{line.strip()}' has no newline, the log is cut short")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{path}: '{line.strip()}' has no number") from None
        if value != value or abs(value) == float("inf"):
            raise StudyError(f"{path}: '{line.strip()}' is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{path}: no figure {', '.join(missing)}")
    return found


# Netlist variants

def device_line(text, name):
    pattern = re.compile(rf"^X{name} .*$", re.MULTILINE)
    hits = pattern.findall(text)
    if len(hits) != 1:
        raise StudyError(f"base netlist has {len(hits)} lines for X{name}, expected 1")
    return pattern, hits[0]


def has_device(text, name):
    return re.search(rf"^X{name} ", text, re.MULTILINE) is not None


def replace_device(text, name, new_line):
    pattern, _ = device_line(text, name)
    return pattern.sub(new_line, text)


def resize_device(text, name, width, length, source=None):
    _, line = device_line(text, name)
    fields = line.split()
    if source is not None:
        fields[3] = source
        fields[4] = source
    fields = [f"w={width}u" if f.startswith("w=") else f"l={length}u" if f.startswith("l=") else f
              for f in fields]
    return replace_device(text, name, " ".join(fields))


def tail_variant(base, tail_na, boost_factor, core=None):
    """Design 2 with ideal run and boost tail currents at vtail.

    The boost current is a VCCS on BOOST, so it is zero in run mode and
    (factor - 1) times the tail current with BOOST at the supply.
    """
    if core is not None:
        n_width, p_width, length = core
        for index in (1, 2):
            base = resize_device(base, f"MN{index}", n_width, length)
            base = resize_device(base, f"MP{index}", p_width, length)
    # Place 1 GOhm across the ideal tail, near the output resistance of the real mirror. Without it
    # vtail has no conductance at the first Newton step, and the benches reject the singular matrix.
    text = replace_device(base, "MPT", f"Itail VDD vtail dc {tail_na}n\nRtail VDD vtail 1g")
    boost = f"Gboost VDD vtail BOOST VSS {{{(boost_factor - 1) * tail_na}e-9 / vdd}}"
    if has_device(text, "MPB"):
        text = replace_device(text, "MPB", boost)
        return replace_device(text, "MPBS", "")

    # The present netlist boosts by a load switch, so the current boost is added and the switch opened.
    text = replace_device(text, "MNRD", "")
    return text.replace("\n.ends", f"\n{boost}\n.ends", 1)


def plain_variant(base, width, length, shunt_ohm=None):
    """Design 1, core pFET sources on VDD, no tail or boost leg."""
    text = base
    for name in ("MPT", "MPB", "MPBS"):
        if name == "MPT" or has_device(text, name):
            text = replace_device(text, name, "")
    for index in (1, 2):
        text = resize_device(text, f"MN{index}", width, length)
        text = resize_device(text, f"MP{index}", 2 * width, length, source="VDD")
    if shunt_ohm is not None:
        # The shunt is AC only, so it sets the output resistance and leaves the operating point alone.
        extra = "".join(f"Rshunt{k} xout{k} shunt{k} {shunt_ohm:g}\nCblock{k} shunt{k} VSS 1m\n" for k in (1, 2))
        text = text.replace("\n.ends", "\n" + extra + ".ends", 1)
    return text


def prune_nodeset(text):
    """Drop the operating-point guesses of nets that a variant removed.

    ngspice stops on a .nodeset of a net that does not exist.
    """
    lines = text.splitlines(keepends=True)
    nets = set()
    for line in lines:
        if line[:1] and line[:1].upper() in "XRCLVIGE":
            nets.update(line.split()[1:])
    kept = []
    for line in lines:
        if line.lower().startswith(".nodeset"):
            entries = re.findall(r"v\((\S+?)\)=(\S+)", line)
            entries = [(net, value) for net, value in entries if net in nets]
            if not entries:
                continue
            line = ".nodeset " + " ".join(f"v({net})={value}" for net, value in entries) + "\n"
        kept.append(line)
    return "".join(kept)


def write_netlist(name, text):
    path = OUT / "netlists" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(prune_nodeset(text))
    return path


# Runs

def run_bench(bench, corner, vdd, netlist):
    folder = ROOT / "build/runs" / f"{bench}-{corner}-{vdd}-{netlist.stem}"
    result = subprocess.run([str(ROOT / "benches/run_deck.sh"), bench, corner, str(vdd), str(netlist)],
                            capture_output=True, text=True)
    row = {}
    error = ""
    try:
        row = read_figures(folder / "post.log", FIGURES[bench])
    except StudyError as failure:
        error = str(failure)
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines()
        reasons = [line for line in lines if line.startswith(f"{bench}:")] or lines
        error = reasons[-1] if reasons else f"run_deck exited with {result.returncode}"
    if error:
        row["error"] = error
    return row


def deck_header(title, corner, vdd, netlist, boost=False):
    """Models, corner, stated crystal and pin load, and the cell with its supplies."""
    try:
        corners = bench_config.read_corners()
    except bench_config.ConfigError as error:
        raise StudyError(str(error)) from None
    if corner not in corners:
        raise StudyError(f"unknown corner '{corner}' ({', '.join(corners)})")
    header = "\n".join(bench_config.header_lines(corners[corner], vdd, MODELS))
    boost_level = "{vdd}" if boost else "0"
    return f"""* {title} of {netlist.stem} at {corner}, vdd = {vdd} V
{header}
.include {ROOT}/models/crystal.spice
.include {ROOT}/models/pin_load.spice
.include {netlist}
Vsupply vdd 0 dc {{vdd}}
Ven en 0 dc {{vdd}}
Vboost boost 0 dc {boost_level}
Cclk clk 0 20f
Xdut vdd 0 en boost clk xin1 xout1 xin2 xout2 xtal32k
"""


def op_deck(corner, vdd, netlist, boost=False):
    return deck_header("operating point", corner, vdd, netlist, boost) + f"""Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load
.control
op
let idd = -i(vsupply)
let gm_n = @n.xdut.xmn1.nsg13_lv_nmos[gm]
let gm_p = @n.xdut.xmp1.nsg13_lv_pmos[gm]
let gds_n = @n.xdut.xmn1.nsg13_lv_nmos[gds]
let gds_p = @n.xdut.xmp1.nsg13_lv_pmos[gds]
let ids_n = @n.xdut.xmn1.nsg13_lv_nmos[ids]
print idd gm_n gm_p gds_n gds_p ids_n
.endc
.end
"""


def run_ngspice(folder, deck):
    """Run deck in folder on one thread, return the exit code and the log of ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.spice").write_text(deck)
    spiceinit = (MODELS.parent / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    return result.returncode, (folder / "ngspice.log").read_text()


def run_op(corner, vdd, netlist, boost=False):
    folder = OUT / "op" / f"{netlist.stem}-{corner}-{vdd}{'-boost' if boost else ''}"
    try:
        code, text = run_ngspice(folder, op_deck(corner, vdd, netlist, boost))
    except StudyError as failure:
        return {"error": str(failure)}
    if code != 0 or re.search(r"error|singular matrix|stepping failed", text, re.IGNORECASE):
        return {"error": f"op failed, see {folder / 'ngspice.log'}"}
    try:
        return read_figures(folder / "ngspice.log", OP_FIGURES)
    except StudyError as failure:
        return {"error": str(failure)}


def run_case(case):
    """Run the operating point and the benches of one case and merge them."""
    label, corner, vdd, netlists = case
    row = {"case": label, "corner": corner, "vdd": vdd}
    errors = []
    parts = [("op", run_op(corner, vdd, netlists["main"]))]
    for bench in ("loop", "negres", "roots"):
        parts.append((bench, run_bench(bench, corner, vdd, netlists["main"])))
    roots = parts[-1][1]
    for factor, netlist in netlists.get("boost", {}).items():
        boost = roots if netlist == netlists["main"] else run_bench("roots", corner, vdd, netlist)
        parts.append((f"x{factor}", {f"sigma_boost_x{factor}": boost.get("sigma_pred_boost_per_s"),
                                     "error": boost.get("error")}))
    for name, part in parts:
        if part.get("error"):
            errors.append(f"{name}: {part['error']}")
        row.update({key: value for key, value in part.items() if key != "error"})
    row["error"] = "; ".join(errors)
    print(f"sweep: {label} {corner} {vdd} V {'FAILED ' + row['error'] if errors else 'done'}", flush=True)
    return row


def derive(row):
    """Add the per-inverter transconductance, output resistance and boost ratios."""
    if row.get("gm_n") is not None:
        row["gm_us"] = (row["gm_n"] + row["gm_p"]) * 1e6
        row["rout_kohm"] = 1e-3 / (row["gds_n"] + row["gds_p"])
        row["idd_na"] = row["idd"] * 1e9
        row["core_na"] = 2 * row["ids_n"] * 1e9
    sigma = row.get("sigma_pred_per_s")
    for key in [k for k in row if k.startswith("sigma_boost_x")]:
        row[key.replace("sigma_boost", "ratio")] = boost_ratio(sigma, row[key])
    return row


def boost_ratio(sigma_run, sigma_boost):
    """Return tau_boost / tau_run, or None when either mode does not grow."""
    if sigma_run is None or sigma_boost is None or sigma_run <= 0 or sigma_boost <= 0:
        return None
    return sigma_run / sigma_boost


def tau_floor_ms(rows):
    """Return the case and tau of the fastest-growing crystal mode among rows."""
    growing = [row for row in rows if row.get("sigma_pred_per_s") is not None and row["sigma_pred_per_s"] > 0]
    if not growing:
        return None, None
    best = max(growing, key=lambda row: row["sigma_pred_per_s"])
    return best["case"], 1e3 / best["sigma_pred_per_s"]


def gm_window(rows, factor, gain_min=3.0, ratio_max=0.5):
    """Return the least and greatest gm_us of rows meeting loop_gain and boost_growth, or None."""
    for row in rows:
        if row.get("gm_us") is None or row.get("gain_fs") is None:
            raise StudyError(f"case {row.get('case')} has no gm or gain_fs")
    passing = [row["gm_us"] for row in rows
               if row["gain_fs"] >= gain_min
               and row.get(f"ratio_x{factor}") is not None and row[f"ratio_x{factor}"] <= ratio_max]
    if not passing:
        return None
    return min(passing), max(passing)


# Studies

def design2_cases(base, tails=None, cores=None):
    cases = []
    for core in cores or CORE_SIZES:
        core_name = f"n{core[0]:g}_p{core[1]:g}_l{core[2]:g}"
        for tail_na in tails or TAIL_NA:
            netlists = {"boost": {}}
            for factor in BOOST_FACTORS:
                netlists["boost"][factor] = write_netlist(f"d2_{core_name}_tail{tail_na}n_x{factor}",
                                                          tail_variant(base, tail_na, factor, core))
            netlists["main"] = netlists["boost"][3]
            label = f"{core[0]:g}/{core[2]:g} {core[1]:g}/{core[2]:g} {tail_na} nA"
            cases += [(label, corner, vdd, netlists) for corner, vdd in POINTS]
    return cases


def design1_cases(base):
    cases = []
    for length in INVERTER_L:
        widths = INVERTER_W + (SHORT_W if length == 0.13 else [])
        for width in widths:
            netlist = write_netlist(f"d1_w{width}_l{length}", plain_variant(base, width, length))
            cases += [(f"W {width} L {length}", corner, vdd, {"main": netlist}) for corner, vdd in POINTS]
    return cases


def design3_cases(base):
    cases = []
    for shunt in SHUNT_OHM:
        netlist = write_netlist(f"d3_w{SHUNT_W}_shunt{shunt:g}", plain_variant(base, SHUNT_W, 0.13, shunt))
        cases += [(f"shunt {shunt:g}", corner, vdd, {"main": netlist}) for corner, vdd in POINTS]
    return cases


RUN_LOAD_UM = [338, 676, 1352, 2704]
BOOST_LOAD_UM = [150, 225, 300]
SWITCH_W = [2, 4, 8]


def load_cases(base):
    """Differential loads of the present netlist: RDA alone, then RDB and its switch."""
    cases = []
    for length in RUN_LOAD_UM:
        netlist = write_netlist(f"load_rda{length}", resize_device(base, "RDA", 0.5, length))
        cases += [(f"RDA {length} um", corner, vdd, netlist) for corner, vdd in POINTS]
    for length in BOOST_LOAD_UM:
        for width in SWITCH_W:
            text = resize_device(base, "RDB1", 0.5, length)
            text = resize_device(text, "RDB2", 0.5, length)
            text = resize_device(text, "MNRD", width, 0.13)
            netlist = write_netlist(f"load_rdb{length}_w{width}", text)
            cases += [(f"RDB {length} um MNRD {width} um", corner, vdd, netlist) for corner, vdd in POINTS]
    return cases


def run_load_case(case):
    label, corner, vdd, netlist = case
    row = {"case": label, "corner": corner, "vdd": vdd}
    errors = []
    for bench in ("loop", "roots"):
        part = run_bench(bench, corner, vdd, netlist)
        if part.get("error"):
            errors.append(f"{bench}: {part['error']}")
        row.update({key: value for key, value in part.items() if key != "error"})
    row["ratio"] = boost_ratio(row.get("sigma_pred_per_s"), row.get("sigma_pred_boost_per_s"))
    row["error"] = "; ".join(errors)
    print(f"sweep: {label} {corner} {vdd} V {'FAILED ' + row['error'] if errors else 'done'}", flush=True)
    return row


def load_table():
    if not BASE_NETLIST.is_file():
        print(f"sweep: no netlist {BASE_NETLIST}, run scripts/netlist.sh xtal32k", file=sys.stderr)
        return 1
    try:
        cases = load_cases(BASE_NETLIST.read_text())
    except StudyError as failure:
        print(f"sweep: {failure}", file=sys.stderr)
        return 1
    print(f"sweep: load, {len(cases)} cases on {WORKERS} workers", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = list(pool.map(run_load_case, cases))
    path = write_rows("load", rows)
    print(f"{'case':24} {'corner':10} {'vdd':>5} {'gain_fs':>8} {'boost':>7} {'sigma':>7} {'boost':>7} {'ratio':>6}")
    for row in rows:
        cells = [row.get(key) for key in ("gain_fs", "gain_fs_boost", "sigma_pred_per_s", "sigma_pred_boost_per_s", "ratio")]
        text = " ".join(f"{value:7.3g}" if value is not None else "     --" for value in cells)
        print(f"{row['case']:24} {row['corner']:10} {row['vdd']:5.2f} {text}")
    failed = [row for row in rows if row["error"]]
    print(f"sweep: {len(rows) - len(failed)} cases complete, {len(failed)} with a failed run, table {path}")
    return 1 if failed else 0


def bench_stamps():
    """Return the modification time of every bench file a run reads."""
    files = list((ROOT / "benches").glob("*.py")) + [ROOT / "benches/run_deck.sh"]
    files += [ROOT / f"build/netlist/tb_{bench}.spice" for bench in FIGURES]
    return {path.name: path.stat().st_mtime for path in files if path.exists()}


def write_rows(name, rows):
    keys = []
    for row in rows:
        keys += [key for key in row if key not in keys]
    path = OUT / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        writer.writerows(rows)
    return path


def current_table():
    """Print the operating-point current of the built cell in run and boost mode."""
    if not BASE_NETLIST.is_file():
        print(f"sweep: no netlist {BASE_NETLIST}, run scripts/netlist.sh xtal32k", file=sys.stderr)
        return 1
    points = [("typical", 0.75), ("typical", 0.9), ("typical", 1.0), ("slow_cold", 0.75),
              ("slow_cold", 1.0), ("fast_hot", 0.75), ("fast_hot", 1.0)]
    status = 0
    print(f"{'corner':10} {'vdd':>5} {'run nA':>8} {'boost nA':>9}")
    for corner, vdd in points:
        run = run_op(corner, vdd, BASE_NETLIST)
        boost = run_op(corner, vdd, BASE_NETLIST, boost=True)
        if run.get("error") or boost.get("error"):
            print(f"sweep: {corner} {vdd} V: {run.get('error') or boost.get('error')}", file=sys.stderr)
            status = 1
            continue
        print(f"{corner:10} {vdd:5.2f} {run['idd'] * 1e9:8.0f} {boost['idd'] * 1e9:9.0f}", flush=True)
    return status


def main():
    parser = argparse.ArgumentParser(description="xtal32k bias and size study")
    parser.add_argument("study", choices=["design2", "design1", "design3", "current", "load"])
    parser.add_argument("--tail", type=float, nargs="+", help="design 2 tail currents in nA")
    parser.add_argument("--core", type=int, choices=range(len(CORE_SIZES)), help="design 2 core size index")
    parser.add_argument("--name", help="table name, the study name by default")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("sweep: set PDK_ROOT to the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    if arguments.study == "current":
        return current_table()
    if arguments.study == "load":
        return load_table()

    # Freeze the base netlist
    # Every study reads one frozen copy, so that a schematic edit between studies cannot mix designs.
    if not FROZEN_NETLIST.is_file():
        if not BASE_NETLIST.is_file():
            print(f"sweep: no base netlist {BASE_NETLIST}, run scripts/netlist.sh xtal32k", file=sys.stderr)
            return 1
        FROZEN_NETLIST.parent.mkdir(parents=True, exist_ok=True)
        FROZEN_NETLIST.write_text(BASE_NETLIST.read_text())
        print(f"sweep: froze {BASE_NETLIST} as {FROZEN_NETLIST}")
    base = FROZEN_NETLIST.read_text()

    # Make the variants
    builder = {"design2": design2_cases, "design1": design1_cases, "design3": design3_cases}[arguments.study]
    try:
        if arguments.study == "design2":
            cores = None if arguments.core is None else [CORE_SIZES[arguments.core]]
            cases = design2_cases(base, [int(tail) if tail == int(tail) else tail for tail in arguments.tail or []] or None, cores)
        else:
            cases = builder(base)
    except StudyError as failure:
        print(f"sweep: {failure}", file=sys.stderr)
        return 1
    print(f"sweep: {arguments.study}, {len(cases)} cases on {WORKERS} workers", flush=True)

    # Run every case
    before = bench_stamps()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = [derive(row) for row in pool.map(run_case, cases)]
    path = write_rows(arguments.name or arguments.study, rows)

    # Report failures
    failed = [row for row in rows if row["error"]]
    print(f"sweep: {len(rows) - len(failed)} cases complete, {len(failed)} with a failed run, table {path}")
    changed = [name for name, stamp in bench_stamps().items() if before.get(name) != stamp]
    if changed:
        print(f"sweep: bench files changed during the sweep, run it again: {', '.join(changed)}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
