#!/usr/bin/env python3
# Every root of the xtal32k loop

import math
import sys
from dataclasses import dataclass

import numpy as np

from roots import Arm, read_port_matrix
from spice_output import OutputError, print_figures, read_figure_file, run_folder

FIGURES = ["crystal_sigma_per_s", "crystal_ppm", "rc_sigma_max_per_s", "rc_freq_khz", "rc_decay_per_s",
           "crystal_sigma_boost_per_s", "rc_sigma_max_boost_per_s", "rc_freq_boost_khz"]

# Start with two pole pairs a decade and keep the poles that matter.
STARTING_PAIRS = 18
ITERATIONS = 20
FIT_LIMIT = 1e-3
NEGLIGIBLE = 1e-7

# A crystal root lies within 2 % of fs and decays or grows slower than 1 % of ws.
CRYSTAL_WINDOW = 0.02
CRYSTAL_DAMPING = 0.01

# Every sweep of tb_modes runs from 1 Hz to 1 GHz, and a port file must hold all
# of it: a root above the end of a cut sweep is not seen.
SWEEP_HZ = (1.0, 1e9)


@dataclass(frozen=True)
class PortModel:
    """State-space form of the 2 by 2 arm-port impedance, V = C x + D I, x' = A x + B I."""
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    d: np.ndarray
    error: float


# Vector fitting

def pole_blocks(poles):
    """Return (index, is_pair) for each real pole and each complex pair, pairs stored as p, conj(p)."""
    blocks = []
    k = 0
    while k < len(poles):
        if poles[k].imag != 0:
            blocks.append((k, True))
            k += 2
        else:
            blocks.append((k, False))
            k += 1
    return blocks


def basis(s, poles):
    """Return the real-coefficient partial-fraction basis of the poles at the points s."""
    columns = np.zeros((len(s), len(poles)), complex)
    for k, pair in pole_blocks(poles):
        pole = poles[k]
        if pair:
            columns[:, k] = 1 / (s - pole) + 1 / (s - pole.conjugate())
            columns[:, k + 1] = 1j / (s - pole) - 1j / (s - pole.conjugate())
        else:
            columns[:, k] = 1 / (s - pole.real)
    return columns


def real_form(poles):
    """Return A and b of the real state-space form of one copy of the poles."""
    size = len(poles)
    a = np.zeros((size, size))
    b = np.zeros(size)
    for k, pair in pole_blocks(poles):
        pole = poles[k]
        if pair:
            a[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            b[k] = 2
        else:
            a[k, k] = pole.real
            b[k] = 1
    return a, b


def sorted_poles(values):
    """Return poles as reals first, then each pair with the positive imaginary part first."""
    scale = np.abs(values) + 1e-300
    real = sorted(value.real for value, size in zip(values, scale) if abs(value.imag) <= 1e-9 * size)
    upper = sorted((value for value, size in zip(values, scale) if value.imag > 1e-9 * size), key=abs)
    poles = [complex(value, 0) for value in real]
    for value in upper:
        poles += [complex(value), complex(value).conjugate()]
    return np.array(poles, complex)


def solve_real(matrix, right):
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([right.real, right.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    return np.linalg.lstsq(stacked / scale, target, rcond=None)[0] / scale


def relocate(s, data, poles):
    """One pole relocation of vector fitting with a common weight over every entry."""
    count, entries = data.shape
    size = len(poles)
    columns = basis(s, poles)
    unknowns = entries * (size + 1) + size
    matrix = np.zeros((count * entries, unknowns), complex)
    for entry in range(entries):
        rows = slice(entry * count, (entry + 1) * count)
        matrix[rows, entry * (size + 1):entry * (size + 1) + size] = columns
        matrix[rows, entry * (size + 1) + size] = 1
        matrix[rows, entries * (size + 1):] = -data[:, [entry]] * columns
    weights = solve_real(matrix, data.T.reshape(-1))[entries * (size + 1):]
    a, b = real_form(poles)
    return sorted_poles(np.linalg.eigvals(a - np.outer(b, weights)))


def residues(s, data, poles):
    """Return the residues (poles by entries) and the constant term of each entry for fixed poles."""
    matrix = np.hstack([basis(s, poles), np.ones((len(s), 1))])
    solved = np.array([solve_real(matrix, data[:, entry]) for entry in range(data.shape[1])]).T
    return solved[:-1], solved[-1]


def evaluate(s, poles, weights, constant):
    return basis(s, poles) @ weights + constant


def prune(s, data, poles, weights):
    """Drop the poles whose share of the data stays below NEGLIGIBLE everywhere."""
    level = np.max(np.abs(data))
    keep = []
    for k, pair in pole_blocks(poles):
        members = [k, k + 1] if pair else [k]
        share = np.max(np.abs(basis(s, poles)[:, members] @ weights[members])) / level
        if share >= NEGLIGIBLE:
            keep += members
    return poles[keep]


def fit_port_matrix(frequency, impedance):
    """Return a PortModel of impedance[k, i, j] sampled at frequency[k] in Hz."""
    frequency = np.asarray(frequency, float)
    if frequency.ndim != 1 or len(frequency) < 4 * STARTING_PAIRS or np.any(np.diff(frequency) <= 0):
        raise OutputError("the sweep must rise and hold enough points for the fit")
    if frequency[0] <= 0 or not np.all(np.isfinite(impedance)):
        raise OutputError("the sweep holds a frequency of zero or less, or a value that is not finite")
    s = 2j * math.pi * frequency
    data = impedance.reshape(len(frequency), 4)

    # Relocate poles from a logarithmic start, with no flip of unstable poles
    start = 2 * math.pi * np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), STARTING_PAIRS)
    poles = sorted_poles(np.concatenate([-start / 100 + 1j * start, -start / 100 - 1j * start]))
    for _ in range(ITERATIONS):
        poles = relocate(s, data, poles)

    # Keep the poles that carry the data
    weights, constant = residues(s, data, poles)
    poles = prune(s, data, poles, weights)
    weights, constant = residues(s, data, poles)
    error = float(np.max(np.abs(evaluate(s, poles, weights, constant) - data)) / np.max(np.abs(data)))
    if error > FIT_LIMIT:
        raise OutputError(f"the port matrix fits only to {error:.2g} of its peak, more than {FIT_LIMIT:g}")

    # Realise one copy of the poles for each port current
    a_one, b_one = real_form(poles)
    size = len(poles)
    a = np.kron(np.eye(2), a_one)
    b = np.kron(np.eye(2), b_one[:, None])
    c = np.zeros((2, 2 * size))
    d = np.zeros((2, 2))
    for out in range(2):
        for into in range(2):
            entry = 2 * out + into
            c[out, into * size:(into + 1) * size] = weights[:, entry]
            d[out, into] = constant[entry]
    return PortModel(a, b, c, d, error)


# Roots of the loop

def loop_roots(model, arm):
    """Return every root of the loop with both motional arms across the ports."""
    size = model.a.shape[0]
    total = size + 4
    mass = np.eye(total)
    stiffness = np.zeros((total, total))
    stiffness[:size, :size] = model.a
    stiffness[:size, size:size + 2] = model.b
    for k in range(2):
        current, charge = size + k, size + 2 + k
        mass[current, current] = arm.l1
        stiffness[current, :size] = -model.c[k]
        stiffness[current, size:size + 2] -= model.d[k]
        stiffness[current, current] -= arm.r1
        stiffness[current, charge] = -1 / arm.c1
        stiffness[charge, current] = 1
    return np.linalg.eigvals(np.linalg.solve(mass, stiffness))


def split_roots(values, arm):
    """Return the crystal roots (upper half plane) and every other root."""
    omega = 2 * math.pi * arm.series_resonance
    crystal = []
    other = []
    for value in values:
        near = abs(abs(value.imag) / omega - 1) < CRYSTAL_WINDOW and abs(value.real) < CRYSTAL_DAMPING * omega
        if near:
            if value.imag > 0:
                crystal.append(value)
        else:
            other.append(value)
    if len(crystal) != 2:
        raise OutputError(f"found {len(crystal)} crystal roots, expected 2")
    if not other:
        raise OutputError("no root other than the crystal ones")
    return crystal, other


def fastest(values):
    if not values:
        raise OutputError("no root to pick")
    return max(values, key=lambda value: value.real)


def mode_figures(frequency, impedance, arm):
    """Return the fastest crystal root and the fastest other root of one mode."""
    model = fit_port_matrix(frequency, impedance)
    crystal, other = split_roots(loop_roots(model, arm), arm)
    crystal_root = fastest(crystal)
    other_root = fastest(other)
    print(f"modes: fit to {model.error:.2g}, {model.a.shape[0] // 2} poles, crystal root {crystal_root.real:+.4g} 1/s, "
          f"fastest other {other_root.real:+.4g} 1/s at {abs(other_root.imag) / 2e3 / math.pi:.4g} kHz",
          file=sys.stderr)
    return crystal_root, other_root


def main():
    try:
        folder = run_folder()
        values = read_figure_file(folder / "modes_arm.txt", ["arm_r1", "arm_l1", "arm_c1"])
        arm = Arm(values["arm_r1"], values["arm_l1"], values["arm_c1"])
        roots = {mode: mode_figures(*read_port_matrix(folder, mode, "modes", SWEEP_HZ), arm) for mode in ("run", "boost")}
    except OutputError as error:
        print(f"modes: {error}", file=sys.stderr)
        return 1

    # Print the run mode in full and the growth rates of boost
    (crystal, other), (crystal_boost, other_boost) = roots["run"], roots["boost"]
    print_figures({
        "crystal_sigma_per_s": crystal.real,
        "crystal_ppm": (crystal.imag / (2 * math.pi * arm.series_resonance) - 1) * 1e6,
        "rc_sigma_max_per_s": other.real,
        "rc_freq_khz": abs(other.imag) / (2 * math.pi) / 1e3,
        "rc_decay_per_s": -other.real,
        "crystal_sigma_boost_per_s": crystal_boost.real,
        "rc_sigma_max_boost_per_s": other_boost.real,
        "rc_freq_boost_khz": abs(other_boost.imag) / (2 * math.pi) / 1e3,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
