# Modes bench tests

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import modes  # noqa: E402
import spice_output  # noqa: E402
import test_benches as linear  # noqa: E402
from roots import Arm  # noqa: E402

FS = 32768.0
C1 = 3.5e-15
L1 = 1 / ((2 * math.pi * FS) ** 2 * C1)
R1 = 50e3
ARM = Arm(R1, L1, C1)
WIDE = np.logspace(0, 9, 361)


def expect_failure(function, *arguments):
    try:
        function(*arguments)
    except spice_output.OutputError as error:
        return str(error)
    raise AssertionError(f"{function.__name__} accepted bad input")


def network(gm, negative=0.0):
    """Return the linear two-crystal loop of the roots tests, with a negative conductance at out1."""
    conductance, capacitance = linear.linear_network((gm, gm))
    conductance = conductance.copy()
    conductance[linear.OUT1, linear.OUT1] -= negative
    return conductance, capacitance


def check_against_state_space(net):
    exact_crystal, exact_other = modes.split_roots(linear.loop_eigenvalues(net), ARM)
    crystal, other = modes.mode_figures(WIDE, linear.port_impedance(net, WIDE), ARM)
    expected_crystal, expected_other = modes.fastest(exact_crystal), modes.fastest(exact_other)
    print(f"    crystal {crystal.real:+.4f} against {expected_crystal.real:+.4f} 1/s, "
          f"other {other.real:+.6g} against {expected_other.real:+.6g} 1/s")
    assert abs(crystal.real - expected_crystal.real) < 0.01 * abs(expected_crystal.real)
    assert abs(crystal.imag - expected_crystal.imag) < 1e-6 * expected_crystal.imag
    assert abs(other - expected_other) < 0.01 * abs(expected_other)
    return crystal, other


def test_roots_of_a_loop_with_a_growing_real_root():
    crystal, other = check_against_state_space(network(5e-6))
    assert other.imag == 0 and other.real > 1e5 and crystal.real > 0


def test_roots_of_a_loop_with_a_stronger_real_root():
    crystal, other = check_against_state_space(network(5e-6, 3e-6))
    assert other.real > 1e6


def test_roots_of_a_loop_whose_other_roots_decay():
    # Heavy output conductance keeps every non-crystal root in the left half plane
    conductance, capacitance = linear.linear_network((1e-6, 1e-6), output_conductance=5e-6)
    crystal, other = check_against_state_space((conductance, capacitance))
    assert other.real < 0


def test_fastest_root_picked_in_both_orders():
    slow, fast = complex(-3e4, 1e5), complex(2e3, 0)
    assert modes.fastest([slow, fast]) == fast and modes.fastest([fast, slow]) == fast
    expect_failure(modes.fastest, [])


def test_crystal_window_just_inside_and_outside():
    omega = 2 * math.pi * FS
    inside = complex(-50, omega * (1 + 0.0199))
    outside = complex(-50, omega * (1 + 0.0201))
    other = complex(-1e5, 0)
    crystal, rest = modes.split_roots([inside, inside.conjugate(), complex(10, omega), other], ARM)
    assert inside in crystal and other in rest
    expect_failure(modes.split_roots, [outside, complex(10, omega), other], ARM)
    damped = complex(-0.0101 * omega, omega)
    expect_failure(modes.split_roots, [damped, complex(10, omega), other], ARM)


def test_bad_sweeps_fail():
    impedance = linear.port_impedance(network(5e-6), WIDE)
    expect_failure(modes.fit_port_matrix, WIDE[::-1], impedance[::-1])
    expect_failure(modes.fit_port_matrix, WIDE[:20], impedance[:20])
    broken = impedance.copy()
    broken[100, 0, 1] = complex("nan")
    expect_failure(modes.fit_port_matrix, WIDE, broken)
    noise = np.random.default_rng(7).normal(size=impedance.shape) * (1 + 1j)
    message = expect_failure(modes.fit_port_matrix, WIDE, noise)
    assert "fits only" in message
