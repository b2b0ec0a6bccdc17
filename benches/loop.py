#!/usr/bin/env python3
# Loop gain figures at series resonance

import sys

from small_signal import SERIES_RESONANCE_HZ, loop_figures, tian_loop_gain
from spice_output import OutputError, print_figures, read_wrdata, run_folder

PROBE = ["v(xin1)", "i(vprobe)"]
FIGURES = ["gain_fs", "mag_fs", "phase_fs_deg", "gain_fs_boost"]


def read_probe(path):
    """Return (v, i) of a probe run made at fs alone."""
    frequency, vectors = read_wrdata(path, PROBE, complex_values=True)
    if len(frequency) != 1 or abs(frequency[0] / SERIES_RESONANCE_HZ - 1) > 1e-9:
        raise OutputError(f"{path}: expected one point at {SERIES_RESONANCE_HZ} Hz, got {list(frequency)}")
    return vectors["v(xin1)"][0], vectors["i(vprobe)"][0]


def main():
    try:
        folder = run_folder()
        gains = {}
        for mode in ("run", "boost"):
            voltage_run = read_probe(folder / f"loop_{mode}_voltage.txt")
            current_run = read_probe(folder / f"loop_{mode}_current.txt")
            gains[mode] = tian_loop_gain(voltage_run, current_run)
            print(f"loop: {mode} mode gain {gains[mode]:.6g}", file=sys.stderr)
    except (OutputError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    # Print the run mode in full and the in-phase part of boost
    figures = loop_figures(gains["run"])
    figures["gain_fs_boost"] = loop_figures(gains["boost"])["gain_fs"]
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
