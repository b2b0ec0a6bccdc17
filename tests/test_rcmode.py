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


def starting_bias(settle_s=10e-6):
    """Return vbp that rises to the supply until EN at 1 us and then settles with the time constant settle_s / 5."""
    later = np.maximum(TIME - 1e-6, 0.0)
    return np.where(TIME < 1e-6, 1.0, 0.61 + 0.39 * np.exp(-later / (settle_s / 5)))


BIAS = starting_bias()


def saturating(rate, frequency=0.0, peak=0.5, start=1e-6):
    """Return a difference that grows from start at 1 uV at the rate and clips at the peak."""
    envelope = np.minimum(1e-6 * np.exp(rate * (TIME - start)), peak)
    carrier = np.cos(2 * math.pi * frequency * TIME) if frequency else np.ones_like(TIME)
    return envelope * carrier


def sine(amplitude, rate, frequency):
    return amplitude * np.exp(rate * TIME) * np.cos(2 * math.pi * frequency * TIME)


def figures(difference, bias=BIAS):
    grows, rate, hertz, how = rcmode.mode_figures(TIME, difference, bias)
    print(f"    grows {grows}, {rate:+.4g} 1/s, {hertz / 1e3:.4g} kHz, {how}")
    return grows, rate, hertz, how


# Modes that grow

def test_growth_rate_of_a_real_root_after_the_bias_settles():
    grows, rate, hertz, how = figures(saturating(1.2e5))
    assert grows == 1 and abs(rate / 1.2e5 - 1) < 1e-3 and hertz == 0 and "after" in how


def test_growth_rate_and_frequency_of_a_complex_root():
    grows, rate, hertz, _ = figures(saturating(1.5e5, 280e3))
    assert grows == 1 and abs(rate / 1.5e5 - 1) < 0.05, rate
    assert abs(hertz / 280e3 - 1) < 1e-3, hertz


def test_a_mode_that_grew_before_the_bias_settled_is_read_from_the_start():
    grows, rate, _, how = figures(saturating(2e6, peak=0.4))
    assert grows == 1 and abs(rate / 2e6 - 1) < 0.05 and "before" in how, rate


def test_a_slow_mode_below_the_upper_level_grows_by_its_envelope():
    grows, rate, hertz, _ = figures(sine(1e-5, 5e3, 100e3))
    assert grows == 1 and abs(rate / 5e3 - 1) < 0.02 and abs(hertz / 100e3 - 1) < 1e-3, rate


def test_peak_just_below_and_above_the_upper_level():
    below = figures(saturating(1e5, peak=0.99 * rcmode.HIGH_V))
    above = figures(saturating(1e5, peak=1.01 * rcmode.HIGH_V))
    assert below[0] == 0 and above[0] == 1


def test_rate_just_below_and_above_the_least_rate():
    slower = figures(sine(1e-5, 0.9 * rcmode.LEAST_RATE, 100e3))
    faster = figures(sine(1e-5, 1.1 * rcmode.LEAST_RATE, 100e3))
    assert slower[0] == 0 and faster[0] == 1


# Modes that do not grow

def test_kick_of_the_starting_bias_then_the_crystal_does_not_grow():
    later = np.maximum(TIME - 4e-6, 0.0)
    kick = np.where(TIME < 4e-6, 0.0, 0.4 * np.exp(-3e5 * later) * np.cos(2 * math.pi * 58e3 * later))
    grows, rate, _, how = figures(kick + sine(25e-6, 50, rcmode.FS))
    assert grows == 0 and rate < 0, how


def test_the_crystal_mode_is_not_an_rc_mode_just_inside_its_band():
    inside = figures(sine(25e-6, 60, 1.019 * rcmode.FS))
    outside = figures(sine(25e-6, 60, 1.021 * rcmode.FS))
    assert inside[0] == 0 and "crystal" in inside[3]
    assert outside[0] == 1


def test_decaying_difference_gives_a_negative_rate():
    grows, rate, hertz, _ = figures(sine(1e-4, -2e4, 50e3))
    assert grows == 0 and abs(rate / -2e4 - 1) < 0.01, rate
    assert abs(hertz / 50e3 - 1) < 1e-3


def test_a_mode_that_decays_and_then_grows_is_judged_at_both_ends():
    dip = 1e-5 * np.exp(-3e4 * np.abs(TIME - 100e-6)) * np.cos(2 * math.pi * 100e3 * TIME)
    grows, rate, _, how = figures(dip)
    assert grows == 0, how


# The settling of the bias

def test_bias_settling_just_before_and_after_the_latest_time():
    # the average of one fs period lags the bias, so the settling is placed that much earlier
    lag = 1 / rcmode.FS
    early = starting_bias(rcmode.LATEST_SETTLE_S - lag - 10e-6)
    late = starting_bias(rcmode.LATEST_SETTLE_S + 10e-6)
    assert figures(saturating(1e5, 100e3), early)[0] == 1
    assert "settles only" in expect_failure(rcmode.mode_figures, TIME, saturating(1e5, 100e3), late)


def test_ripple_of_a_mode_at_full_swing_does_not_hold_off_the_settling():
    ripple = BIAS + 2e-3 * np.sin(2 * math.pi * 60e3 * TIME)
    assert figures(saturating(1e5, 60e3), ripple)[0] == 1


def test_bad_runs_fail():
    expect_failure(rcmode.mode_figures, TIME[:100], saturating(1e5)[:100], BIAS[:100])
    expect_failure(rcmode.mode_figures, TIME[::-1], saturating(1e5), BIAS)
    expect_failure(rcmode.mode_figures, TIME, np.zeros_like(TIME), BIAS)
    assert "periods" in expect_failure(rcmode.mode_figures, TIME, sine(1e-5, 100, 10e3), BIAS)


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


def settled_testbench():
    """Return a copy of tb_rcmode with EN high from the operating point, so that the bias has settled at the start."""
    deck = (ROOT / "build" / "netlist" / "tb_rcmode.spice").read_text()
    enable = "Ven en 0 pwl(0 0 1u 0 1.1u {vdd})"
    guess = ".nodeset v(xin1)=0 v(xout1)=0 v(xin2)=0 v(xout2)=0"
    assert deck.count(enable) == 1 and deck.count(guess) == 1, "tb_rcmode no longer has its EN source or pin guess"
    folder = ROOT / "build" / "tests" / "rcmode"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tb_rcmode_settled.spice"
    path.write_text(deck.replace(enable, "Ven en 0 dc {vdd}").replace(guess, "* pins from the running bias"))
    return path


def test_transient_growth_from_a_settled_bias_agrees_with_the_modes_bench_at_slow_cold():
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", RUN_DECK_TESTBENCH=str(settled_testbench()))
    result = subprocess.run([str(RUN_DECK), "rcmode", "slow_cold", "1.0", str(CAPACITIVE), "board=0.5p"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr[-2000:]
    transient = spice_output.read_figures("\n".join(l for l in result.stdout.splitlines() if " = " in l),
                                          ["rc_grows", "rc_sigma_per_s"])
    small_signal = run("modes", "slow_cold", "1.0", "0.5p")
    print(f"    slow_cold 1.0 V 0.5 pF from a settled bias: {transient['rc_sigma_per_s']:.4g} 1/s in the transient, "
          f"{small_signal['rc_sigma_max_per_s']:.4g} 1/s from the roots")
    assert transient["rc_grows"] == 1
    assert abs(transient["rc_sigma_per_s"] / small_signal["rc_sigma_max_per_s"] - 1) < 0.05
