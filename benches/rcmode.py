#!/usr/bin/env python3
# RC start-up mode of xtal32k

import math
import sys

import numpy as np

from spice_output import OutputError, check_scale_ends, print_figures, read_wrdata, run_folder

FIGURES = ["rc_grows", "rc_sigma_per_s", "rc_freq_khz", "rc_grows_boost", "rc_sigma_boost_per_s",
           "rc_freq_boost_khz"]

# A mode runs once the output difference passes HIGH_V, and its rise is
# timed from LOW_V, where it has left the crystal's own swing.
LOW_V = 0.5e-3
HIGH_V = 20e-3
LEAST_POINTS = 1000

# Both transients of tb_rcmode run from 0 to this stop time. A file that ends
# before it fails, so that a mode that grows late is not read as one that does not.
STOP_S = 200e-6

# The bias has settled once vbp, averaged over one period of fs, stays within
# SETTLE_V of its final average. The average hides the ripple that a mode at
# full swing puts on vbp (4 mV peak to peak in the capacitive-node core). A
# bias that is still moving at half the run leaves too short a window to judge.
SETTLE_V = 2e-3
LATEST_SETTLE_S = STOP_S / 2

# An envelope that grows slower than this over the window cannot be told
# from the error of its sampled peaks.
LEAST_RATE = 10.0

# An oscillating envelope is judged over at least this many of its periods
LEAST_PERIODS = 3

# A root within 2 % of fs that grows slower than 1 % of ws is the crystal's, as in the modes bench
FS = 32768.0
CRYSTAL_BAND = 0.02
CRYSTAL_RATE = 0.01 * 2 * math.pi * FS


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


def rise_rate(time, magnitude, start=0.0):
    """Return the rate at which magnitude rises from LOW_V to HIGH_V after start, or None if it does not."""
    low = first_above(time, magnitude, LOW_V, start)
    if low is None:
        return None
    high = first_above(time, magnitude, HIGH_V, low)
    if high is None or high <= low:
        return None
    return math.log(HIGH_V / LOW_V) / (high - low)


def upward_crossing(values, level):
    """Return the index of the first value above level that follows one at or below it, or None."""
    rising = np.nonzero((values[1:] > level) & (values[:-1] <= level))[0]
    return int(rising[0]) + 1 if len(rising) else None


def settled_rise_rate(time, magnitude, cycle_times, cycle_peaks, high):
    """Return the rate of a rise from LOW_V to HIGH_V after the last envelope point at or below LOW_V.

    high is the index at which the envelope rises through HIGH_V. None where
    the envelope never stands at or below LOW_V before it.
    """
    below = np.nonzero(cycle_peaks[:high] <= LOW_V)[0]
    if len(below) == 0:
        return None
    return rise_rate(time, magnitude, cycle_times[below[-1]])


def trailing_average(time, values, span):
    """Return the average of values over the span before each time, or from the start where shorter."""
    area = np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))])
    first = np.searchsorted(time, time - span)
    width = time - time[first]
    average = values.astype(float).copy()
    wide = width > 0
    average[wide] = (area[wide] - area[first[wide]]) / width[wide]
    return average


def settle_time(time, bias):
    """Return the time from which the average bias stays within SETTLE_V of its final value."""
    average = trailing_average(time, bias, 1 / FS)
    away = np.nonzero(np.abs(average - average[-1]) > SETTLE_V)[0]
    settled = float(time[away[-1] + 1]) if len(away) else float(time[0])
    if settled > LATEST_SETTLE_S:
        raise OutputError(f"the bias settles only at {settled * 1e6:.1f} us, after {LATEST_SETTLE_S * 1e6:.0f} us")
    return settled


def zero_crossings(time, difference):
    """Return the interpolated times at which the difference rises through zero."""
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    return time[rising] - difference[rising] * (time[rising + 1] - time[rising]) / (
        difference[rising + 1] - difference[rising])


def frequency(time, difference):
    """Return the frequency of the rising zero crossings, or 0 below two crossings."""
    crossings = zero_crossings(time, difference)
    if len(crossings) < 2:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def envelope(time, difference):
    """Return (times, peaks) of the magnitude of the difference, one a half cycle.

    The stretches before the first and after the last zero crossing count as
    half cycles, so a difference that crosses zero fewer than twice, a real
    mode, is its own envelope.
    """
    magnitude = np.abs(difference)
    edges = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0] + 1
    if len(edges) < 2:
        return time, magnitude
    times, peaks = [], []
    bounds = [0, *edges, len(time)]
    for first, last in zip(bounds[:-1], bounds[1:]):
        k = first + int(np.argmax(magnitude[first:last]))
        times.append(time[k])
        peaks.append(magnitude[k])
    return np.array(times), np.array(peaks)


def fitted_rate(times, peaks):
    """Return the least-squares slope of the log of the peaks against time."""
    if len(times) < 2 or np.any(peaks <= 0):
        raise OutputError("the envelope holds fewer than two points or a zero peak")
    return float(np.polyfit(times, np.log(peaks), 1)[0])


def mode_figures(time, difference, bias):
    """Return (grows, rate, frequency in Hz, how it was read) of the RC mode in one run."""
    if len(time) < LEAST_POINTS or np.any(np.diff(time) <= 0):
        raise OutputError(f"the run holds {len(time)} points or a time that does not rise")
    settled = settle_time(time, bias)
    after = time >= settled
    times, peaks = envelope(time[after], difference[after])

    # A mode at full swing at the end has grown, after the settling or before it.
    # The larger of two half cycles is taken, so that an offset swing that
    # decays is not read as one that rises.
    cycle_times, cycle_peaks = times[1:], np.maximum(peaks[:-1], peaks[1:])
    if len(cycle_peaks) < 2:
        raise OutputError("the settled window holds fewer than three points of the envelope")
    crossing = upward_crossing(cycle_peaks, HIGH_V)
    if cycle_peaks[-1] > HIGH_V or crossing is not None:
        rate = None
        if crossing is not None:
            rate = settled_rise_rate(time, np.abs(difference), cycle_times, cycle_peaks, crossing)
            start = cycle_times[crossing]
        how = "read after the bias settled"
        if rate is None:
            rate = rise_rate(time, np.abs(difference))
            start = first_above(time, np.abs(difference), HIGH_V)
            how = "read while the bias started, the mode had grown before it settled"
        if rate is None:
            raise OutputError("the difference swings past the upper level but never rises through both levels")
        later = time >= (start if start is not None else settled)
        return 1, rate, frequency(time[later], difference[later]), how

    # Otherwise judge the envelope over the settled window, on the whole and at
    # both ends, from whole half cycles only
    hertz = frequency(time[after], difference[after])
    if hertz > 0:
        times, peaks = times[1:-1], peaks[1:-1]
    if 0 < hertz * (times[-1] - times[0]) < LEAST_PERIODS:
        raise OutputError(f"the settled window holds fewer than {LEAST_PERIODS} periods of a {hertz / 1e3:.4g} kHz mode")
    rate = fitted_rate(times, peaks)
    middle = times[0] + (times[-1] - times[0]) / 2
    halves = [fitted_rate(times[times <= middle], peaks[times <= middle]),
              fitted_rate(times[times >= middle], peaks[times >= middle])]
    growing = rate > LEAST_RATE and min(halves) > LEAST_RATE
    crystal = abs(hertz / FS - 1) < CRYSTAL_BAND and abs(rate) < CRYSTAL_RATE
    if growing and crystal:
        how = "the crystal mode, read after the bias settled"
    else:
        how = f"read after the bias settled, halves {halves[0]:+.4g} and {halves[1]:+.4g} 1/s"
    return int(growing and not crystal), rate, hertz, how


def main():
    try:
        folder = run_folder()
        results = {}
        for mode in ("run", "boost"):
            path = folder / f"rcmode_{mode}.txt"
            time, vectors = read_wrdata(path, ["difference", "bias"], complex_values=False)
            check_scale_ends(path, time, 0.0, STOP_S, "s")
            try:
                results[mode] = mode_figures(time, vectors["difference"], vectors["bias"])
            except OutputError as error:
                raise OutputError(f"{path}: {error}") from None
            grows, rate, hertz, how = results[mode]
            print(f"rcmode: {mode} mode {'grows' if grows else 'does not grow'}, {rate:+.4g} 1/s, "
                  f"{hertz / 1e3:.4g} kHz, {how}", file=sys.stderr)
    except OutputError as error:
        print(f"rcmode: {error}", file=sys.stderr)
        return 1
    (grows, rate, hertz, _), (grows_boost, rate_boost, hertz_boost, _) = results["run"], results["boost"]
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
