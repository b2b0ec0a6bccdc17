# Runner of the study scripts

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import bench_config  # noqa: E402

BASE_NETLIST = ROOT / "build/netlist/xtal32k.spice"
OUT = ROOT / "build/study"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models"
WORKERS = 2

FIGURES = {bench: bench_config.figures(bench) for bench in bench_config.BENCHES}
OP_FIGURES = ["idd", "gm_n", "gm_p", "gds_n", "gds_p", "ids_n"]
TEXT_COLUMNS = {"case", "corner", "error"}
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


def replace_device(text, name, new_line):
    pattern, _ = device_line(text, name)
    return pattern.sub(new_line, text)


def resize_device(text, name, width, length):
    _, line = device_line(text, name)
    fields = [f"w={width}u" if f.startswith("w=") else f"l={length}u" if f.startswith("l=") else f
              for f in line.split()]
    return replace_device(text, name, " ".join(fields))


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


# Runs and tables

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
    if code != 0 or re.search(r"error|singular matrix|gmin stepping|source stepping|transient op", text, re.IGNORECASE):
        return {"error": f"op failed, see {folder / 'ngspice.log'}"}
    try:
        return read_figures(folder / "ngspice.log", OP_FIGURES)
    except StudyError as failure:
        return {"error": str(failure)}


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




def load_rows(name):
    """Return the rows of a table that a study script wrote, numbers as floats."""
    path = OUT / f"{name}.csv"
    if not path.is_file():
        raise StudyError(f"{path}: no such file, run the study script that writes it")
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                rows.append({key: (value if key in TEXT_COLUMNS else float(value) if value not in ("", None) else None)
                             for key, value in row.items()})
            except ValueError as error:
                raise StudyError(f"{path}: line {len(rows) + 2}: {error}") from None
    if not rows:
        raise StudyError(f"{path}: no rows")
    return rows


def number(value, digits=3):
    if value is None:
        return "--"
    if value == 0 or 1e-2 <= abs(value) < 1e5:
        return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"
    return f"{value:.2e}"


def table(title, command, headers, lines):
    """Return a simple reStructuredText table under its title and the command that made it."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [title, "", f"Made by {command}.", "", rule,
           "  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(out + [rule, ""])
