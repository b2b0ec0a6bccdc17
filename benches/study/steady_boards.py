#!/usr/bin/env python3
# xtal32k steady state at the ends of the board range

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from study_runner import FIGURES, ROOT, read_figures  # noqa: E402

DECK = ROOT / "build/netlist/tb_steady.spice"
CELL = ROOT / "build/netlist/xtal32k.spice"
POINTS = [(corner, vdd) for corner in ("typical", "slow_cold", "fast_hot") for vdd in (0.75, 1.0)]
# Sign-off runs the steady bench at 1 pF only, because each long run takes
# minutes and CI must end within the hour on two cores.
BOARDS = ["0.5p", "2p"]
SHOWN = ["mode_ok", "idd_ua", "pull_ppm", "duty_pct", "amp_xin_v", "hf_amp_v"]


def run_point(case):
    corner, vdd, board = case
    result = subprocess.run([str(ROOT / "benches/run_deck.sh"), "steady", corner, str(vdd), str(CELL),
                             f"board={board}"], capture_output=True, text=True)
    folder = ROOT / "build/runs" / f"steady-{corner}-{vdd}-{CELL.stem}-board{board}"
    row = {"corner": corner, "vdd": vdd, "board": board}
    if result.returncode != 0:
        lines = [line for line in result.stderr.splitlines() if line.startswith("run_deck:")]
        row["error"] = lines[-1] if lines else "run_deck failed"
        return row
    text = (folder / "post.log").read_text()
    names = FIGURES["steady"] + [name for name in SHOWN if f"{name} = " in text and name not in FIGURES["steady"]]
    row.update(read_figures(folder / "post.log", names))
    row["error"] = ""
    return row


def main():
    parser = argparse.ArgumentParser(description="steady bench at the ends of the board range")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("steady_boards: set PDK_ROOT to the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    for path in (DECK, CELL):
        if not path.is_file():
            print(f"steady_boards: no {path}, run make netlists", file=sys.stderr)
            return 1
    cases = [(corner, vdd, board) for corner, vdd in POINTS for board in BOARDS]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(run_point, cases))
    print(f"{'corner':10} {'vdd':>5} {'board':>6} " + " ".join(f"{name:>10}" for name in SHOWN))
    for row in rows:
        cells = " ".join(f"{row[name]:10.4g}" if name in row else f"{'--':>10}" for name in SHOWN)
        print(f"{row['corner']:10} {row['vdd']:5.2f} {row['board']:>6} {cells} {row['error']}")
    failed = [row for row in rows if row["error"]]
    lost = [row for row in rows if not row["error"] and row["mode_ok"] != 1]
    print(f"steady_boards: {len(rows) - len(failed)} of {len(rows)} runs complete, "
          f"{len(lost)} without the crystal mode")
    return 1 if failed or lost else 0


if __name__ == "__main__":
    sys.exit(main())
