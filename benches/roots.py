#!/usr/bin/env python3
# Crystal-mode roots of the xtal32k loop

import math
import sys
from dataclasses import dataclass

import numpy as np

from spice_output import OutputError, check_scale_ends, print_figures, read_figure_file, read_wrdata, run_folder

ITERATIONS = 50
TOLERANCE_HZ = 1e-7
FIGURES = ["sigma_pred_per_s", "f_pred_ppm", "sigma_pred_boost_per_s", "f_pred_boost_ppm", "mode_phase_deg"]
OPTIONAL_FIGURES = ["tau_pred_ms", "tau_pred_boost_ms"]
# Every sweep of tb_roots runs over fs +-5000 ppm, and a port file must hold all of it
SWEEP_HZ = (32604.16, 32931.84)


@dataclass(frozen=True)
class Arm:
    r1: float
    l1: float
    c1: float

    @property
    def series_resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.l1 * self.c1))


@dataclass(frozen=True)
class Mode:
    sigma: float
    frequency: float
    current_phase: float


def interpolate(frequency, impedance, target):
    """Return the 2 by 2 impedance and its slope per Hz at target.

    A cubic is fitted through the four samples around target.
    """
    if not frequency[0] <= target <= frequency[-1]:
        raise OutputError(
            f"root at {target:.4f} Hz lies outside the sweep {frequency[0]:.4f} Hz to {frequency[-1]:.4f} Hz")
    index = int(np.searchsorted(frequency, target))
    first = min(max(index - 2, 0), len(frequency) - 4)
    points = list(range(first, first + 4))
    value = np.zeros((2, 2), complex)
    slope = np.zeros((2, 2), complex)
    for j in points:
        others = [k for k in points if k != j]
        scale = np.prod([frequency[j] - frequency[k] for k in others])
        weight = np.prod([target - frequency[k] for k in others]) / scale
        weight_slope = sum(
            np.prod([target - frequency[m] for m in others if m != k]) for k in others) / scale
        value += weight * impedance[j]
        slope += weight_slope * impedance[j]
    return value, slope


def arm_root(arm, load):
    """Return the root near +j*ws of R1 + s*L1 + 1/(s*C1) + load = 0."""
    b = arm.r1 + load
    discriminant = np.sqrt(complex(b * b - 4 * arm.l1 / arm.c1))
    roots = ((-b + discriminant) / (2 * arm.l1), (-b - discriminant) / (2 * arm.l1))
    return max(roots, key=lambda s: s.imag)


def check_sweep(frequency, impedance):
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if frequency.ndim != 1 or len(frequency) < 4:
        raise OutputError(f"need at least 4 frequencies, got {frequency.size}")
    if impedance.shape != (len(frequency), 2, 2):
        raise OutputError(f"impedance has shape {impedance.shape}, expected ({len(frequency)}, 2, 2)")
    if np.any(np.diff(frequency) <= 0):
        raise OutputError("frequencies do not rise strictly")
    if not np.all(np.isfinite(impedance)):
        raise OutputError("impedance holds a value that is not finite")
    return frequency, impedance


def follow_mode(frequency, impedance, arm, start_vector):
    """Iterate one eigen-mode from fs to its root.

    The port matrix changes little across the crystal's narrow band, so it is
    read on the jw axis at the root's frequency and carried to the root's
    real part along its slope there. The mode is followed by its eigenvector
    so that the two modes do not swap on the way.
    """
    vector = start_vector
    root = complex(0, 2 * math.pi * arm.series_resonance)
    for _ in range(ITERATIONS):
        value, slope = interpolate(frequency, impedance, root.imag / (2 * math.pi))
        values, vectors = np.linalg.eig(value + root.real * slope / (2j * math.pi))
        k = int(np.argmax([abs(np.vdot(vector, vectors[:, j])) for j in range(2)]))
        vector = vectors[:, k]
        previous, root = root, arm_root(arm, values[k])
        if abs(root - previous) < 2 * math.pi * TOLERANCE_HZ:
            interpolate(frequency, impedance, root.imag / (2 * math.pi))
            phase = abs(math.degrees(np.angle(vector[1] * np.conj(vector[0]))))
            return Mode(root.real, root.imag / (2 * math.pi), phase), vector
    raise OutputError(f"no convergence within {ITERATIONS} steps, last at {root.imag / (2 * math.pi):.6f} Hz")


def crystal_modes(frequency, impedance, arm):
    """Return both crystal modes of det(Z + Za*I) = 0, fastest growing first."""
    frequency, impedance = check_sweep(frequency, impedance)
    _, starts = np.linalg.eig(interpolate(frequency, impedance, arm.series_resonance)[0])
    modes = []
    vectors = []
    for k in range(2):
        mode, vector = follow_mode(frequency, impedance, arm, starts[:, k])
        modes.append(mode)
        vectors.append(vector)
    if abs(np.vdot(vectors[0], vectors[1])) > 0.999:
        raise OutputError("both starts ended on the same mode")
    return sorted(modes, key=lambda mode: mode.sigma, reverse=True)


def fastest_mode(modes):
    if not modes:
        raise OutputError("no crystal mode")
    return max(modes, key=lambda mode: mode.sigma)


def read_port_matrix(folder, mode, bench="roots", band=SWEEP_HZ):
    """Return the sweep and the 2 by 2 arm-port impedance of one mode.

    Each port file must sweep the whole band, from its first to its last
    frequency in Hz, as the bench's deck asks.
    """
    names = ["port1", "port2"]
    sweeps = []
    for port in ("port1", "port2"):
        path = folder / f"{bench}_{mode}_{port}.txt"
        scale, vectors = read_wrdata(path, names, complex_values=True)
        check_scale_ends(path, scale, *band, "Hz")
        sweeps.append((scale, vectors))
    (frequency, first), (second_frequency, second) = sweeps
    if len(second_frequency) != len(frequency) or np.any(second_frequency != frequency):
        raise OutputError(f"{mode}: the two port runs have different sweeps")
    impedance = np.empty((len(frequency), 2, 2), complex)
    impedance[:, 0, 0] = first["port1"]
    impedance[:, 1, 0] = first["port2"]
    impedance[:, 0, 1] = second["port1"]
    impedance[:, 1, 1] = second["port2"]
    return frequency, impedance


def main():
    try:
        folder = run_folder()
        values = read_figure_file(folder / "roots_arm.txt", ["arm_r1", "arm_l1", "arm_c1"])
        arm = Arm(values["arm_r1"], values["arm_l1"], values["arm_c1"])
        fastest = {}
        for mode in ("run", "boost"):
            frequency, impedance = read_port_matrix(folder, mode)
            modes = crystal_modes(frequency, impedance, arm)
            for found in modes:
                print(f"roots: {mode} mode root at {found.sigma:+.4g} 1/s, "
                      f"{(found.frequency / arm.series_resonance - 1) * 1e6:+.2f} ppm, "
                      f"currents {found.current_phase:.1f} deg apart", file=sys.stderr)
            fastest[mode] = fastest_mode(modes)
    except OutputError as error:
        print(f"roots: {error}", file=sys.stderr)
        return 1

    # Print the fastest mode of each
    run, boost = fastest["run"], fastest["boost"]
    figures = {
        "sigma_pred_per_s": run.sigma,
        "f_pred_ppm": (run.frequency / arm.series_resonance - 1) * 1e6,
        "sigma_pred_boost_per_s": boost.sigma,
        "f_pred_boost_ppm": (boost.frequency / arm.series_resonance - 1) * 1e6,
        "mode_phase_deg": run.current_phase,
    }
    # A decaying mode has no time constant. Its negative rate is still printed,
    # so that a row on the rate fails on the figure instead of a void run.
    for name, mode in (("tau_pred_ms", run), ("tau_pred_boost_ms", boost)):
        if mode.sigma > 0:
            figures[name] = 1e3 / mode.sigma
        else:
            print(f"roots: no {name}, the fastest crystal mode decays at {mode.sigma:.4g} 1/s", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
