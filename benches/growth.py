#!/usr/bin/env python3
# Envelope growth of xtal32k

import math
import sys
from dataclasses import dataclass

import numpy as np

from spice_output import OutputError, check_scale_ends, print_figures, read_figure_file, read_wrdata, run_folder

FIGURES = ["sigma_run_per_s", "sigma_boost_per_s", "tau_run_ms", "tau_boost_ms", "tau_ratio", "startup_s",
           "inphase_share"]

ARM = ["arm_r1", "arm_l1", "arm_c1", "arm_temp"]
ARMS = ["arm1", "arm2"]
MODES = ("run", "boost")

# Both transients of tb_growth run from 0 to STOP_S, and the fit leaves out the
# first FIT_START_S, where the other roots of the loop still ring
STOP_S = 2e-3
FIT_START_S = 0.3e-3
LEAST_PERIODS = 40
SAMPLES_A_PERIOD = 64
# Every period must lie within the band in which the roots bench seeks a
# crystal root. In boost mode the open input load pulls the crystal root to
# -2,650 ppm at slow_cold 1.0 V, beyond the 2,000 ppm of the steady bench.
PERIOD_WINDOW_PPM = 5000.0
RESIDUAL_LIMIT = 0.01
SHARE_LIMIT = 0.1
SHARE_PERIODS = 8

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Steady amplitude of the motional current. It is the greatest that the steady
# bench found over the three corners and both supplies, 608 V on C1 at fast_hot
# 1.0 V (`make` on the schematic), which is 0.44 uA at fs. The greatest
# amplitude gives the longest start-up.
STEADY_MOTIONAL_A = 0.44e-6


@dataclass(frozen=True)
class Growth:
    sigma: float
    residual: float
    periods: int
    share: float


def series_resonance(arm):
    return 1 / (2 * math.pi * math.sqrt(arm["arm_l1"] * arm["arm_c1"]))


def rising_crossings(time, wave):
    """Return the times at which wave rises through zero, interpolated linearly."""
    below = wave < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    before, after = wave[index], wave[index + 1]
    return time[index] - before * (time[index + 1] - time[index]) / (after - before)


def resample(time, wave, start, end, periods):
    count = periods * SAMPLES_A_PERIOD
    return np.interp(start + (end - start) * np.arange(count) / count, time, wave)


def period_amplitude(time, wave, start, end):
    """Return the amplitude of the fundamental of wave over one period from start to end."""
    spectrum = np.fft.rfft(resample(time, wave, start, end, 1))
    return 2 * abs(spectrum[1]) / SAMPLES_A_PERIOD


def fit_growth(time, arm1, arm2, fs, mode):
    """Return the growth of half the difference of the arm currents, and the in-phase share at the end.

    The envelope is the fundamental of each whole period between rising zero
    crossings of the difference, so harmonics and offsets do not count. Its
    logarithm is fitted by a line over the periods that start at FIT_START_S or
    later. The in-phase share is the RMS of half the sum over that of half the
    difference, over the last SHARE_PERIODS whole periods.
    """
    difference = (arm1 - arm2) / 2
    common = (arm1 + arm2) / 2
    edges = rising_crossings(time, difference)
    starts, ends = edges[:-1], edges[1:]
    inside = starts >= FIT_START_S
    starts, ends = starts[inside], ends[inside]
    if len(starts) < LEAST_PERIODS:
        raise OutputError(f"{mode} mode: {len(starts)} whole periods after {FIT_START_S * 1e3:g} ms, "
                          f"at least {LEAST_PERIODS} needed")

    # Check that every period is one of the crystal mode
    offsets = (1 / ((ends - starts) * fs) - 1) * 1e6
    worst = offsets[np.argmax(np.abs(offsets))]
    if abs(worst) > PERIOD_WINDOW_PPM:
        raise OutputError(f"{mode} mode: a period runs at {worst:+.0f} ppm against fs, outside "
                          f"{PERIOD_WINDOW_PPM:g} ppm, so the envelope is not that of a crystal mode")

    # Fit the envelope
    amplitudes = np.array([period_amplitude(time, difference, start, end) for start, end in zip(starts, ends)])
    if np.any(amplitudes <= 0):
        raise OutputError(f"{mode} mode: a period has no amplitude")
    middles = (starts + ends) / 2
    slope, offset = np.polyfit(middles, np.log(amplitudes), 1)
    residual = float(np.sqrt(np.mean((np.log(amplitudes) - (slope * middles + offset)) ** 2)))
    if residual > RESIDUAL_LIMIT:
        raise OutputError(f"{mode} mode: the envelope departs from an exponential by {residual:.3g} rms in its "
                          f"logarithm, more than {RESIDUAL_LIMIT}")

    # Compare the in-phase part at the end
    first, last = edges[-1 - SHARE_PERIODS], edges[-1]
    share = math.sqrt(np.mean(resample(time, common, first, last, SHARE_PERIODS) ** 2)
                      / np.mean(resample(time, difference, first, last, SHARE_PERIODS) ** 2))
    return Growth(float(slope), residual, len(starts), share)


def read_mode(folder, mode, fs):
    path = folder / f"growth_{mode}.txt"
    time, arms = read_wrdata(path, ARMS, False)
    check_scale_ends(path, time, 0.0, STOP_S, "s")
    if np.any(np.diff(time) <= 0):
        raise OutputError(f"{path}: time does not rise strictly")
    return fit_growth(time, arms["arm1"], arms["arm2"], fs, mode)


def noise_amplitude(arm):
    """Return the motional current amplitude of the thermal charge sqrt(k*T*C1) on C1, at fs."""
    kelvin = arm["arm_temp"] + KELVIN
    if kelvin <= 0:
        raise OutputError(f"temperature {arm['arm_temp']} C is below absolute zero")
    return 2 * math.pi * series_resonance(arm) * math.sqrt(BOLTZMANN * kelvin * arm["arm_c1"])


def growth_figures(arm, growth):
    run, boost = growth["run"], growth["boost"]
    noise = noise_amplitude(arm)
    return {
        "sigma_run_per_s": run.sigma,
        "sigma_boost_per_s": boost.sigma,
        "tau_run_ms": 1e3 / run.sigma,
        "tau_boost_ms": 1e3 / boost.sigma,
        "tau_ratio": run.sigma / boost.sigma,
        "startup_s": math.log(STEADY_MOTIONAL_A / noise) / boost.sigma,
        "inphase_share": max(run.share, boost.share),
    }


def main():
    try:
        folder = run_folder()
        arm = read_figure_file(folder / "growth_arm.txt", ARM)
        if arm["arm_l1"] <= 0 or arm["arm_c1"] <= 0:
            raise OutputError(f"motional arm L1 = {arm['arm_l1']} H, C1 = {arm['arm_c1']} F")
        fs = series_resonance(arm)
        growth = {}
        for mode in MODES:
            growth[mode] = read_mode(folder, mode, fs)
            found = growth[mode]
            print(f"growth: {mode} mode grows at {found.sigma:+.4g} 1/s over {found.periods} periods, "
                  f"{found.residual:.2g} rms off the exponential, in-phase share {found.share:.3g} at the end",
                  file=sys.stderr)

        # Judge the mode and the rates before printing anything
        for mode in MODES:
            if growth[mode].share > SHARE_LIMIT:
                raise OutputError(f"{mode} mode: in-phase share {growth[mode].share:.3g} at the end of the window "
                                  f"exceeds {SHARE_LIMIT}")
        for mode in MODES:
            if growth[mode].sigma <= 0:
                raise OutputError(f"{mode} mode: the crystal envelope decays at {growth[mode].sigma:.4g} 1/s")
        figures = growth_figures(arm, growth)
    except OutputError as error:
        print(f"growth: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
