#!/usr/bin/env python3
# Crystal port impedance figures at series resonance

import sys

from small_signal import SERIES_RESONANCE_HZ, pulling_ppm
from spice_output import OutputError, print_figures, read_figure_file, read_wrdata, run_folder

PORTS = ["port_x1", "port_x2"]
FIGURES = ["rneg_x1_kohm", "xneg_x1_kohm", "rneg_x2_kohm", "xneg_x2_kohm", "pull_est_ppm"]


def port_figures(impedance, motional_capacitance, frequency):
    """Return the figures of the two port impedances, read at 1 A.

    The pulling estimate takes the mean reactance of the two ports, because
    both crystals must settle at one frequency.
    """
    first, second = impedance
    reactance = (first.imag + second.imag) / 2
    return {
        "rneg_x1_kohm": first.real / 1e3,
        "xneg_x1_kohm": first.imag / 1e3,
        "rneg_x2_kohm": second.real / 1e3,
        "xneg_x2_kohm": second.imag / 1e3,
        "pull_est_ppm": pulling_ppm(reactance, frequency, motional_capacitance),
    }


def main():
    try:
        folder = run_folder()
        path = folder / "negres_ports.txt"
        frequency, vectors = read_wrdata(path, PORTS, complex_values=True)
        if len(frequency) != 1 or abs(frequency[0] / SERIES_RESONANCE_HZ - 1) > 1e-9:
            raise OutputError(f"{path}: expected one point at {SERIES_RESONANCE_HZ} Hz, got {list(frequency)}")
        c1 = read_figure_file(folder / "negres_arm.txt", ["arm_c1"])["arm_c1"]
        impedance = [vectors[name][0] for name in PORTS]
        for name, value in zip(PORTS, impedance):
            print(f"negres: {name} {value / 1e3:.6g} kOhm", file=sys.stderr)
    except OutputError as error:
        print(f"negres: {error}", file=sys.stderr)
        return 1
    print_figures(port_figures(impedance, c1, frequency[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
