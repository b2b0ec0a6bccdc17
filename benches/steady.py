#!/usr/bin/env python3
# Steady-state figures of xtal32k

import math
import sys

import numpy as np

from spice_output import OutputError, print_figures, read_figure_file, read_wrdata, run_folder

FIGURES = ["mode_ok"]
OPTIONAL_FIGURES = ["idd_ua", "pull_ppm", "duty_pct", "amp_xin_v", "amp_xout_v", "hf_amp_v", "integration_ppm"]

SEARCH = ["bracketed", "steady_seed"]
RUN = ["supply", "clk_rises", "reference_first", "reference_last", "reference_rises", "arm_r1", "arm_l1", "arm_c1"]
CLOCK = ["clk_first", "clk_last", "clk_periods", "motional_rises", "idd_avg", "clk_integral", "xin_max", "xin_min",
         "xout_max", "xout_min", "motional_head", "motional_tail"]

# The control script measures only when CLK has more rising edges than this.
LEAST_CLK_RISES = 24
MODE_WINDOW_PPM = 2000.0
ENVELOPE_SHARE = 0.2
INTEGRATION_LIMIT_PPM = 0.5
ENVELOPE_PERIODS = 10

# Spectrum of the pins: the band above HF_BAND_HZ, less the bins next to each
# harmonic of the measured frequency, resampled to whole CLK periods
PINS = ["v(xin1)", "v(xout1)"]
HF_BAND_HZ = 100e3
HF_TOP_HZ = 1e6
SAMPLES_A_PERIOD = 128
HARMONIC_BINS = 3


def series_resonance(run):
    return 1 / (2 * math.pi * math.sqrt(run["arm_l1"] * run["arm_c1"]))


def whole(value, name):
    if abs(value - round(value)) > 1e-6 or value < 0:
        raise OutputError(f"{name} = {value} is no count")
    return int(round(value))


def integration_ppm(run):
    """Return the frequency error of the shorted reference crystal against fs."""
    periods = whole(run["reference_rises"], "reference_rises") - 1
    span = run["reference_last"] - run["reference_first"]
    if periods < 1 or span <= 0:
        raise OutputError(f"the reference crystal gives {periods} periods in {span} s")
    return (periods / span / series_resonance(run) - 1) * 1e6


def free_ring_down(run, span):
    """Return the share by which the crystal alone loses amplitude over span."""
    return 1 - math.exp(-run["arm_r1"] * span / (2 * run["arm_l1"]))


def hf_amplitude(time, wave, first, last, periods):
    """Return the amplitude of what oscillates from HF_BAND_HZ to HF_TOP_HZ, harmonics of the clock left out.

    The wave is resampled to SAMPLES_A_PERIOD points a period over whole
    periods from first to last, so that every harmonic of the clock falls on
    a bin, and weighted with a Hann window. The power of the band, with the
    bins within HARMONIC_BINS of a harmonic left out, is returned as the
    amplitude of one sine of that power. An oscillation at a harmonic of the
    clock is not seen. The top of the band stays well below the Nyquist
    frequency of the 0.2 us step of the written waveform.
    """
    if periods < 1 or last <= first:
        raise OutputError(f"no whole period between {first} and {last} s")
    if time[0] > first or time[-1] < last or np.any(np.diff(time) <= 0):
        raise OutputError(f"the pin waveform from {time[0]} to {time[-1]} s does not cover the window evenly")
    count = periods * SAMPLES_A_PERIOD
    grid = first + (last - first) * np.arange(count) / count
    samples = np.interp(grid, time, wave)
    window = np.hanning(count)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    bins = np.arange(len(spectrum))
    frequency = bins / (last - first)
    offset = bins % periods
    harmonic = np.minimum(offset, periods - offset) <= HARMONIC_BINS
    band = (frequency >= HF_BAND_HZ) & (frequency <= HF_TOP_HZ) & ~harmonic
    power = np.sum(np.abs(spectrum[band]) ** 2)
    return math.sqrt(4 * power / (count ** 2 * np.mean(window ** 2)))


def pins_hf_amplitude(path, clock):
    """Return the greatest amplitude above the band edge on the pins of PINS.

    The file must cover the window of whole CLK periods; one cut before its end fails, naming the file.
    """
    time, waves = read_wrdata(path, PINS, False)
    periods = whole(clock["clk_periods"], "clk_periods")
    try:
        return max(hf_amplitude(time, waves[name], clock["clk_first"], clock["clk_last"], periods) for name in PINS)
    except OutputError as error:
        raise OutputError(f"{path}: {error}") from None


def steady_figures(run, clock):
    """Return the figures of a run whose CLK toggles, mode_ok first."""
    fs = series_resonance(run)
    periods = whole(clock["clk_periods"], "clk_periods")
    motional = whole(clock["motional_rises"], "motional_rises")
    span = clock["clk_last"] - clock["clk_first"]
    if periods < 1 or span <= 0:
        raise OutputError(f"CLK gives {periods} periods in {span} s")
    if clock["motional_head"] <= 0:
        raise OutputError("the motional current has no swing at the start of the window")
    frequency = periods / span
    pull = (frequency / fs - 1) * 1e6

    # Judge the mode
    separation = span * (1 - ENVELOPE_PERIODS / periods)
    envelope = clock["motional_tail"] / clock["motional_head"] - 1
    limit = ENVELOPE_SHARE * free_ring_down(run, separation)
    checks = {
        "CLK periods equal motional periods": periods == motional,
        f"frequency within {MODE_WINDOW_PPM:g} ppm of fs": abs(pull) < MODE_WINDOW_PPM,
        "envelope steadier than a fifth of a free ring-down": abs(envelope) < limit,
    }
    for name, passed in checks.items():
        print(f"steady: {name}: {'yes' if passed else 'no'}", file=sys.stderr)
    print(f"steady: {periods} CLK and {motional} motional periods, {pull:+.3f} ppm, "
          f"envelope {envelope * 100:+.3f} % against {limit * 100:.3f} %", file=sys.stderr)
    if not all(checks.values()):
        return {"mode_ok": 0}
    return {
        "mode_ok": 1,
        "idd_ua": -clock["idd_avg"] * 1e6,
        "pull_ppm": pull,
        "duty_pct": clock["clk_integral"] / (run["supply"] * span) * 100,
        "amp_xin_v": (clock["xin_max"] - clock["xin_min"]) / 2,
        "amp_xout_v": (clock["xout_max"] - clock["xout_min"]) / 2,
    }


def main():
    try:
        folder = run_folder()
        search = read_figure_file(folder / "steady_search.txt", SEARCH)
        if search["bracketed"] not in (0, 1):
            raise OutputError(f"bracketed = {search['bracketed']} is neither 0 nor 1")
        if not search["bracketed"]:
            if (folder / "steady_run.txt").exists():
                raise OutputError("steady_run.txt exists although the search found no steady amplitude")
            print("steady: no stable amplitude of C1 between 10 V and 5,000 V", file=sys.stderr)
            print_figures({"mode_ok": 0})
            return 0
        print(f"steady: long run seeded at {search['steady_seed']:.4g} V", file=sys.stderr)
        run = read_figure_file(folder / "steady_run.txt", RUN)
        error = integration_ppm(run)
        print(f"steady: reference crystal at {error:+.3f} ppm", file=sys.stderr)
        if abs(error) > INTEGRATION_LIMIT_PPM:
            raise OutputError(f"integration error {error:+.3f} ppm exceeds {INTEGRATION_LIMIT_PPM} ppm")
        rises = whole(run["clk_rises"], "clk_rises")
        clock_file = folder / "steady_clock.txt"
        if rises > LEAST_CLK_RISES:
            clock = read_figure_file(clock_file, CLOCK)
            figures = steady_figures(run, clock)
            if figures["mode_ok"]:
                figures["hf_amp_v"] = pins_hf_amplitude(folder / "steady_pins.txt", clock)
        elif clock_file.exists():
            raise OutputError(f"{clock_file} exists although CLK rose only {rises} times")
        else:
            print(f"steady: CLK rose {rises} times", file=sys.stderr)
            figures = {"mode_ok": 0}
    except OutputError as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1

    # Print the mode alone unless the crystal mode holds
    if figures["mode_ok"]:
        figures["integration_ppm"] = error
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
