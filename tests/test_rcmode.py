# RC-mode bench tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rcmode  # noqa: E402
import spice_output  # noqa: E402

RUN_DECK = ROOT / "benches" / "run_deck.sh"
TIME = np.linspace(0, 200e-6, 20001)


def expect_failure(function, *arguments):
    try:
        function(*arguments)
    except spice_output.OutputError as error:
        return str(error)
    raise AssertionError(f"{function.__name__} accepted bad input")


def saturating(rate, frequency=0.0, peak=0.5):
    """Return a difference that grows from 1 uV at the rate and clips at the peak."""
    envelope = np.minimum(1e-6 * np.exp(rate * TIME), peak)
    carrier = np.cos(2 * math.pi * frequency * TIME) if frequency else np.ones_like(TIME)
    return envelope * carrier


def test_growth_rate_of_a_real_root():
    grows, rate, hertz = rcmode.mode_figures(TIME, saturating(1.2e5))
    assert grows == 1 and abs(rate / 1.2e5 - 1) < 1e-3 and hertz == 0


def test_growth_rate_and_frequency_of_a_complex_root():
    grows, rate, hertz = rcmode.mode_figures(TIME, saturating(1.5e5, 280e3))
    assert grows == 1 and abs(rate / 1.5e5 - 1) < 0.05, rate
    assert abs(hertz / 280e3 - 1) < 1e-3, hertz


def test_peak_just_below_and_above_the_upper_level():
    below = rcmode.mode_figures(TIME, saturating(1e5, peak=0.99 * rcmode.HIGH_V))
    above = rcmode.mode_figures(TIME, saturating(1e5, peak=1.01 * rcmode.HIGH_V))
    assert below[0] == 0 and above[0] == 1


def test_decaying_difference_gives_a_negative_rate():
    grows, rate, hertz = rcmode.mode_figures(TIME, 1e-4 * np.exp(-2e4 * TIME) * np.cos(2 * math.pi * 50e3 * TIME))
    assert grows == 0 and abs(rate / -2e4 - 1) < 0.05, rate
    assert abs(hertz / 50e3 - 1) < 1e-3


def test_bad_runs_fail():
    expect_failure(rcmode.mode_figures, TIME[:100], saturating(1e5)[:100])
    expect_failure(rcmode.mode_figures, TIME[::-1], saturating(1e5))
    expect_failure(rcmode.mode_figures, TIME, np.zeros_like(TIME))


# The drawn core has no growing RC root, so the comparison runs on the schematic before it
CAPACITIVE = ROOT / "tests" / "cases" / "xtal32k_capacitive_nodes.spice"


def run(bench, corner="typical", vdd="1.0", board="1p"):
    result = subprocess.run([str(RUN_DECK), bench, corner, vdd, str(CAPACITIVE), f"board={board}"],
                            capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr[-2000:]
    names = [line.split("=")[0].strip() for line in result.stdout.splitlines() if " = " in line]
    return spice_output.read_figures("\n".join(l for l in result.stdout.splitlines() if " = " in l), names)


def test_transient_growth_agrees_with_the_modes_bench():
    transient = run("rcmode")
    small_signal = run("modes")
    print(f"    run mode: {transient['rc_sigma_per_s']:.4g} 1/s in the transient, "
          f"{small_signal['rc_sigma_max_per_s']:.4g} 1/s from the roots")
    assert transient["rc_grows"] == 1 and small_signal["rc_sigma_max_per_s"] > 0
    assert abs(transient["rc_sigma_per_s"] / small_signal["rc_sigma_max_per_s"] - 1) < 0.25


def test_transient_growth_agrees_with_the_modes_bench_at_slow_cold():
    transient = run("rcmode", "slow_cold", "1.0", "0.5p")
    small_signal = run("modes", "slow_cold", "1.0", "0.5p")
    print(f"    slow_cold 1.0 V 0.5 pF: {transient['rc_sigma_per_s']:.4g} 1/s in the transient, "
          f"{small_signal['rc_sigma_max_per_s']:.4g} 1/s from the roots")
    assert abs(transient["rc_sigma_per_s"] / small_signal["rc_sigma_max_per_s"] - 1) < 0.25
