# ------------------------------------------------------------------------------
# window.py: means over whole ripple periods
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError

RIPPLE_PERIOD = 10e-6


def last_periods(time, count):
    end = time[-1]
    start = end - count * RIPPLE_PERIOD
    if start < time[0] - 1e-12:
        raise MeasureError(f"run lasts {(end - time[0]) * 1e6:.6g} us, shorter than"
                           f" {count} ripple periods ({count * RIPPLE_PERIOD * 1e6:.6g} us)")
    return start, end


def periods_ending(time, end, count):
    start = end - count * RIPPLE_PERIOD
    if start < time[0] - 1e-12 or end > time[-1] + 1e-12:
        raise MeasureError(f"window {start * 1e6:.6g} to {end * 1e6:.6g} us lies outside the run,"
                           f" {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us")
    return start, end


def window_samples(time, values, start, end):
    """Samples inside the window, with both edges interpolated on the time grid."""
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def window_mean(time, values, start, end):
    times, samples = window_samples(time, values, start, end)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2
    return area / (end - start)
