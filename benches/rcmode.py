#!/usr/bin/env python3
# RC start-up mode of xtal32k

import math
import sys

import numpy as np

from spice_output import OutputError, check_scale_ends, print_figures, read_wrdata, run_folder

FIGURES = ["rc_grows", "rc_sigma_per_s", "rc_freq_khz", "rc_grows_boost", "rc_sigma_boost_per_s",
           "rc_freq_boost_khz"]

# The growth rate is read between these two levels of the output difference,
# where the mode has left the start-up kick and not yet reached the rails.
LOW_V = 0.5e-3
HIGH_V = 20e-3
LEAST_POINTS = 1000
# Both transients of tb_rcmode run from 0 to this stop time. A file that ends
# before it fails, so that a mode that grows late is not read as one that does not.
STOP_S = 200e-6


def first_above(time, magnitude, level, start=0.0):
    """Return the interpolated first time after start at which magnitude exceeds level, or None."""
    later = np.nonzero((time >= start) & (magnitude > level))[0]
    if len(later) == 0:
        return None
    k = later[0]
    if k == 0 or time[k - 1] < start:
        return float(time[k])
    share = (level - magnitude[k - 1]) / (magnitude[k] - magnitude[k - 1])
    return float(time[k - 1] + share * (time[k] - time[k - 1]))


def growth_rate(time, difference):
    """Return the rate at which the output difference grows from LOW_V to HIGH_V, or None if it never does."""
    magnitude = np.abs(difference)
    low = first_above(time, magnitude, LOW_V)
    if low is None:
        return None
    high = first_above(time, magnitude, HIGH_V, low)
    if high is None or high <= low:
        return None
    return math.log(HIGH_V / LOW_V) / (high - low)


def decay_rate(time, difference):
    """Return the slope of the log of the peak difference over the second half of the run."""
    half = time >= time[-1] / 2
    quarter = (time >= time[-1] / 2) & (time < 3 * time[-1] / 4)
    last = time >= 3 * time[-1] / 4
    first_peak = np.max(np.abs(difference[quarter]))
    last_peak = np.max(np.abs(difference[last]))
    if not np.any(half) or first_peak <= 0 or last_peak <= 0:
        raise OutputError("the output difference is zero over the second half of the run")
    return math.log(last_peak / first_peak) / (time[-1] / 4)


def frequency(time, difference, start):
    """Return the frequency of the rising zero crossings after start, or 0 below two crossings."""
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0) & (time[1:] > start))[0]
    if len(rising) < 2:
        return 0.0
    crossings = time[rising] - difference[rising] * (time[rising + 1] - time[rising]) / (
        difference[rising + 1] - difference[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def mode_figures(time, difference):
    """Return (grows, rate, frequency in Hz) of the RC mode in one run."""
    if len(time) < LEAST_POINTS or np.any(np.diff(time) <= 0):
        raise OutputError(f"the run holds {len(time)} points or a time that does not rise")
    rate = growth_rate(time, difference)
    if rate is None:
        return 0, decay_rate(time, difference), frequency(time, difference, time[-1] / 2)
    start = first_above(time, np.abs(difference), HIGH_V)
    return 1, rate, frequency(time, difference, start)


def main():
    try:
        folder = run_folder()
        results = {}
        for mode in ("run", "boost"):
            path = folder / f"rcmode_{mode}.txt"
            time, vectors = read_wrdata(path, ["difference"], complex_values=False)
            check_scale_ends(path, time, 0.0, STOP_S, "s")
            results[mode] = mode_figures(time, vectors["difference"])
            grows, rate, hertz = results[mode]
            print(f"rcmode: {mode} mode {'grows' if grows else 'does not grow'}, {rate:+.4g} 1/s, "
                  f"{hertz / 1e3:.4g} kHz", file=sys.stderr)
    except OutputError as error:
        print(f"rcmode: {error}", file=sys.stderr)
        return 1
    (grows, rate, hertz), (grows_boost, rate_boost, hertz_boost) = results["run"], results["boost"]
    print_figures({
        "rc_grows": grows,
        "rc_sigma_per_s": rate,
        "rc_freq_khz": hertz / 1e3,
        "rc_grows_boost": grows_boost,
        "rc_sigma_boost_per_s": rate_boost,
        "rc_freq_boost_khz": hertz_boost / 1e3,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
