#!/usr/bin/env python3
# The core with its resistors as extracted from the resistor cells
#
# Runs the modes and steady benches at every corner and supply on three
# netlists of the core:
#   schematic  the core as drawn, every resistor the kit's model (its own line
#              capacitance included, postsim = 0);
#   cells      the feedback resistors and the two loads replaced by the
#              netlists that `signoff extract` gives for rhigh_serpentine,
#              load_in and load_out (every leg its own device with postsim = 1,
#              joined by its extracted wiring, legs not merged);
#   bodies     the schematic with Magic's capacitance of each resistor body
#              added on the nodes of its legs, half a leg's share at each end
#              (an upper bound, because the kit's model keeps its own too).
# Magic puts the capacitance of each resistor body on a node of its own, tied
# to ground through 1e15 ohm, so in the cells netlist it loads nothing.
#
# The steady bench on the cells netlist takes about four hours a run with the
# default solver, so it is left out unless --cells-steady is given; the study
# records one such run made by hand.

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from study_runner import FIGURES, OUT, ROOT, StudyError, read_figures  # noqa: E402

SCHEMATIC = ROOT / "build/netlist/xtal32k.spice"
EXTRACTED = ROOT / "build/extracted"
POINTS = [(corner, vdd) for corner in ("typical", "slow_cold", "fast_hot") for vdd in (0.75, 1.0)]
# series name in the schematic, cell, plus and minus nets
SERIES = [("RF1", "rhigh_serpentine", "xout1", "xin1"), ("RF2", "rhigh_serpentine", "xout2", "xin2"),
          ("RIN", "load_in", "xin1", "xin2"), ("ROUT", "load_out", "xout1", "xout2")]
CELLS = sorted({cell for _, cell, _, _ in SERIES})
SHOWN = {"modes": ["crystal_sigma_per_s", "crystal_ppm", "rc_decay_per_s", "rc_freq_khz"],
         "steady": ["mode_ok", "pull_ppm", "amp_xin_v", "idd_ua", "hf_amp_v"]}


def legs(text, name):
    """Return [(plus, minus)] of the legs NAME0, NAME1, ... of a schematic series resistor."""
    found = re.findall(rf"^X{name}\d+ (\S+) (\S+) VSS (?:rhigh|rppd) .*$", text, re.MULTILINE)
    if not found:
        raise StudyError(f"no legs of {name} in the schematic netlist")
    return found


def body_capacitance(text):
    """Return the capacitance in F on the floating body nodes of one extracted cell."""
    floating = set(re.findall(r"^Rfloat\d+ (\S+) 0 ", text, re.MULTILINE))
    if not floating:
        raise StudyError("the extracted cell has no floating body node")
    total = 0.0
    for a, b, value in re.findall(r"^C\S* (\S+) (\S+) (\S+)$", text, re.MULTILINE):
        if a in floating or b in floating:
            # a capacitor between two bodies counts once, as if to ground
            total += float(value)
    return total


def cells_variant(text):
    """Return the schematic netlist with the series resistors replaced by the extracted cells."""
    for name, cell, plus, minus in SERIES:
        found = legs(text, name)
        if found[0][0] != plus or found[-1][1] != minus:
            raise StudyError(f"{name} runs from {found[0][0]} to {found[-1][1]}, expected {plus} to {minus}")
        text, count = re.subn(rf"^X{name}\d+ .*\n", "", text, flags=re.MULTILINE)
        text = text.replace("\n.ends", f"\nX{name} {plus} {minus} VSS {cell}\n.ends", 1)
    includes = "".join(f".include {EXTRACTED / (cell + '.spice')}\n" for cell in CELLS)
    return includes + text


def bodies_variant(text, bodies):
    """Return the schematic netlist with each cell's body capacitance spread over its legs' nodes."""
    added = []
    for name, cell, _, _ in SERIES:
        found = legs(text, name)
        share = bodies[cell] / len(found) / 2
        for k, (plus, minus) in enumerate(found):
            added += [f"Cbody_{name}_{k}a {plus} VSS {share:.6g}", f"Cbody_{name}_{k}b {minus} VSS {share:.6g}"]
    return text.replace("\n.ends", "\n" + "\n".join(added) + "\n.ends", 1)


def run_point(case):
    bench, corner, vdd, netlist = case
    # the modes bench takes the board from a parameter, at the 1 pF of sign-off
    extra = ["board=1p"] if bench == "modes" else []
    tag = "".join("-" + setting.replace("=", "") for setting in extra)
    folder = ROOT / "build/runs" / f"{bench}-{corner}-{vdd}-{netlist.stem}{tag}"
    start = time.monotonic()
    result = subprocess.run([str(ROOT / "benches/run_deck.sh"), bench, corner, str(vdd), str(netlist)] + extra,
                            capture_output=True, text=True)
    row = {"bench": bench, "corner": corner, "vdd": vdd, "netlist": netlist.stem,
           "seconds": time.monotonic() - start, "error": ""}
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        row["error"] = lines[-1] if lines else "run_deck failed"
        return row
    text = (folder / "post.log").read_text()
    names = FIGURES[bench] + [name for name in SHOWN[bench] if f"{name} = " in text and name not in FIGURES[bench]]
    row.update(read_figures(folder / "post.log", names))
    return row


def main():
    parser = argparse.ArgumentParser(description="the core with its extracted resistor cells")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--benches", default="modes,steady")
    parser.add_argument("--cells-steady", action="store_true", help="run the steady bench on the cells netlist too")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("extracted_resistors: set PDK_ROOT to the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    benches = arguments.benches.split(",")
    try:
        for path in [SCHEMATIC] + [EXTRACTED / f"{cell}.spice" for cell in CELLS]:
            if not path.is_file():
                raise StudyError(f"no {path}; run make netlists layouts and signoff extract first")
        schematic = SCHEMATIC.read_text()
        bodies = {cell: body_capacitance((EXTRACTED / f"{cell}.spice").read_text()) for cell in CELLS}
        folder = OUT / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        netlists = {"schematic": SCHEMATIC, "cells": folder / "core_cells.spice",
                    "bodies": folder / "core_bodies.spice"}
        netlists["cells"].write_text(cells_variant(schematic))
        netlists["bodies"].write_text(bodies_variant(schematic, bodies))
    except StudyError as failure:
        print(f"extracted_resistors: {failure}", file=sys.stderr)
        return 1
    for cell, value in bodies.items():
        print(f"extracted_resistors: {cell} body capacitance {value * 1e15:.1f} fF")
    cases = [(bench, corner, vdd, path) for bench in benches for corner, vdd in POINTS for name, path in netlists.items()
             if bench != "steady" or name != "cells" or arguments.cells_steady]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(run_point, cases))
    for bench in benches:
        print(f"\n{bench}\n{'corner':10} {'vdd':>5} {'netlist':>10} {'s':>6} "
              + " ".join(f"{name:>20}" for name in SHOWN[bench]))
        for row in rows:
            if row["bench"] != bench:
                continue
            cells = " ".join(f"{row[name]:20.6g}" if name in row else f"{'--':>20}" for name in SHOWN[bench])
            print(f"{row['corner']:10} {row['vdd']:5.2f} {row['netlist']:>10} {row['seconds']:6.0f} {cells} "
                  f"{row['error']}")
    failed = [row for row in rows if row["error"]]
    print(f"\nextracted_resistors: {len(rows) - len(failed)} of {len(rows)} runs complete")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
