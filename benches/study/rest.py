#!/usr/bin/env python3
# Transients from rest and from charged crystals

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import study_runner  # noqa: E402
from study_runner import MODELS, ROOT, StudyError, deck_header  # noqa: E402

sys.path.insert(0, str(ROOT / "xschem"))
import xtal32k_sch  # noqa: E402

OUT = ROOT / "build/study/rest"
FS_HZ = 32768.0
STEP_US = 0.4
WINDOW_S = 1e-3
POINTS = [("typical", 1.0), ("slow_cold", 0.75), ("fast_hot", 1.0)]


def deck(corner, vdd, netlist, seed_v, boost, stop_ms):
    """Transient of the cell with both crystals, each C1 charged to +-seed_v at t = 0."""
    return deck_header("rest transient", corner, vdd, netlist, boost) + f"""Xcrystal1 xout1 xin2 crystal_seeded v0={seed_v}
Xcrystal2 xout2 xin1 crystal_seeded v0={-seed_v}
Xload_xin1 xin1 vdd 0 pin_load
Xload_xout1 xout1 vdd 0 pin_load
Xload_xin2 xin2 vdd 0 pin_load
Xload_xout2 xout2 vdd 0 pin_load
.control
tran {STEP_US}u {stop_ms}m 0 {STEP_US}u
linearize
wrdata rest.txt v(clk) v(xin1) i(v.xcrystal1.vseed)
.endc
.end
"""


def read_waves(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise StudyError(f"{path}: no waveform")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise StudyError(f"{path}: garbled waveform ({error})")
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 100:
        raise StudyError(f"{path}: expected three vectors, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise StudyError(f"{path}: waveform holds NaN or infinity")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def clock_frequency(time, clock, vdd, since):
    """Mean frequency of the rising clock crossings after a time, or None with fewer than three."""
    chosen = time >= since
    level = clock[chosen] - vdd / 2
    rising = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    if len(rising) < 3:
        return None
    t = time[chosen]
    crossings = t[rising] - level[rising] * (t[rising + 1] - t[rising]) / (level[rising + 1] - level[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def component_at(time, signal, frequency, start, window=WINDOW_S):
    """Amplitude of the component of a signal at one frequency over one window."""
    chosen = (time >= start) & (time < start + window)
    if chosen.sum() < 10:
        raise StudyError(f"no samples from {start} s over {window} s")
    reference = np.exp(-2j * np.pi * frequency * time[chosen])
    return 2 * abs(np.mean(signal[chosen] * reference))


def run_case(case):
    label, corner, vdd, netlist, seed_v, boost, stop_ms = case
    netlist = Path(netlist).resolve()
    folder = OUT / f"{netlist.stem}-{corner}-{vdd}-s{seed_v:g}-{'boost' if boost else 'run'}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck(corner, vdd, netlist, seed_v, boost, stop_ms))
    (folder / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    row = {"case": label, "corner": corner, "vdd": vdd, "seed_v": seed_v, "boost": boost}
    try:
        with open(folder / "ngspice.log", "w") as log:
            subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment, stdout=log,
                           stderr=subprocess.STDOUT, check=True)
        time, clock, xin1, motional = read_waves(folder / "rest.txt")
        stop = time[-1]
        frequency = clock_frequency(time, clock, vdd, stop - 2e-3)
        row["clk_ppm"] = None if frequency is None else (frequency / FS_HZ - 1) * 1e6
        row["xin1_pp_v"] = float(np.ptp(xin1[time >= stop - WINDOW_S]))
        row["motional_first_na"] = component_at(time, motional, FS_HZ, 0.0) * 1e9
        row["motional_last_na"] = component_at(time, motional, FS_HZ, stop - WINDOW_S) * 1e9
        row["error"] = ""
    except (subprocess.SubprocessError, StudyError) as failure:
        row["error"] = str(failure)
    print(f"rest: {label} {corner} {vdd} V seed {seed_v:g} V {'boost' if boost else 'run'} "
          f"{'FAILED ' + row['error'] if row['error'] else 'done'}", flush=True)
    return row


def variants(base, leg_um=xtal32k_sch.FEEDBACK_LEG_UM):
    """The drawn cell and the cell with a quarter and four times its feedback resistance."""
    drawn = f"l={leg_um:g}u"
    count = base.count(drawn)
    if count != 2 * xtal32k_sch.FEEDBACK_LEGS:
        raise StudyError(f"{count} feedback legs of {leg_um:g} um in the netlist, "
                         f"expected {2 * xtal32k_sch.FEEDBACK_LEGS}")
    quarter = base.replace(drawn, f"l={leg_um / 4:g}u")
    four = base.replace(drawn, f"l={leg_um * 4:g}u")
    return [("drawn", base), ("Rf 4 MOhm", quarter), ("Rf 64 MOhm", four)]


def main():
    parser = argparse.ArgumentParser(description="relaxation mode and crystal takeover of xtal32k")
    parser.add_argument("--stop-ms", type=float, default=6.0)
    parser.add_argument("--seed", type=float, nargs="+", default=[0.0, 40.0], help="volts on each C1 at t = 0")
    parser.add_argument("--drawn", action="store_true", help="the drawn cell only, without the feedback variants")
    parser.add_argument("--workers", type=int, default=study_runner.WORKERS)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        print("rest: set PDK_ROOT to the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    if not study_runner.BASE_NETLIST.is_file():
        print(f"rest: no netlist {study_runner.BASE_NETLIST}, run scripts/netlist.sh xtal32k", file=sys.stderr)
        return 1

    # Write the variants
    try:
        cells = variants(study_runner.BASE_NETLIST.read_text())
        if arguments.drawn:
            cells = cells[:1]
    except StudyError as failure:
        print(f"rest: {failure}", file=sys.stderr)
        return 1
    cases = []
    for label, text in cells:
        netlist = OUT / "netlists" / f"rest_{label.replace(' ', '_').lower()}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(text)
        for corner, vdd in POINTS:
            for seed in arguments.seed:
                cases.append((label, corner, vdd, netlist, seed, False, arguments.stop_ms))

    # Run and print
    print(f"rest: {len(cases)} runs of {arguments.stop_ms:g} ms on {arguments.workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        rows = list(pool.map(run_case, cases))
    print(f"{'case':12} {'corner':10} {'vdd':>5} {'seed':>5} {'clk ppm':>10} {'xin1 pp':>8} {'fs first nA':>12} {'fs last nA':>11}")
    for row in rows:
        if row["error"]:
            print(f"{row['case']:12} {row['corner']:10} {row['vdd']:5.2f} {row['seed_v']:5g} failed: {row['error']}")
            continue
        clock = "none" if row["clk_ppm"] is None else f"{row['clk_ppm']:.0f}"
        print(f"{row['case']:12} {row['corner']:10} {row['vdd']:5.2f} {row['seed_v']:5g} {clock:>10} "
              f"{row['xin1_pp_v']:8.3f} {row['motional_first_na']:12.2f} {row['motional_last_na']:11.2f}")
    return 1 if any(row["error"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
