#!/usr/bin/env python3
# Growth time constant against its prediction

import sys

import growth
import roots
from spice_output import OutputError, print_figures, read_figure_file, run_folder

FIGURES = ["tau_ratio"]


def tau_ratio(measured_sigma, predicted_sigma):
    """Return the time constant of the transient over the one predicted from the loop."""
    if measured_sigma <= 0:
        raise OutputError(f"the transient envelope does not grow ({measured_sigma:.6g} 1/s)")
    if predicted_sigma <= 0:
        raise OutputError(f"the loop predicts no growth ({predicted_sigma:.6g} 1/s)")
    return predicted_sigma / measured_sigma


def main():
    try:
        folder = run_folder()

        # Predict from the crystal roots of the loop
        values = read_figure_file(folder / "roots_arm.txt", ["arm_r1", "arm_l1", "arm_c1"])
        arm = roots.Arm(values["arm_r1"], values["arm_l1"], values["arm_c1"])
        frequency, impedance = roots.read_port_matrix(folder, "run")
        predicted = roots.fastest_mode(roots.crystal_modes(frequency, impedance, arm)).sigma

        # Fit the seeded transient as the growth bench does
        growth_arm = read_figure_file(folder / "growth_arm.txt", growth.ARM)
        found = growth.read_mode(folder, "run", growth.series_resonance(growth_arm))
        if found.share > growth.SHARE_LIMIT:
            raise OutputError(f"in-phase share {found.share:.3g} at the end of the window exceeds {growth.SHARE_LIMIT}")
        ratio = tau_ratio(found.sigma, predicted)
    except OutputError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    print(f"crosscheck: the envelope grows at {found.sigma:.6g} 1/s, the loop predicts {predicted:.6g} 1/s",
          file=sys.stderr)
    print_figures({"tau_ratio": ratio})
    return 0


if __name__ == "__main__":
    sys.exit(main())
