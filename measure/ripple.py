# ------------------------------------------------------------------------------
# ripple.py: VREF mean shift under high-frequency supply ripple
# ------------------------------------------------------------------------------

from . import MeasureError
from .window import window_mean

# The window holds whole periods of every ripple frequency, and a segment is
# settled when its last two windows agree within the band.
WINDOW      = 2e-6
SETTLE_BAND = 50e-6


def segment_windows(segment):
    """Previous and last window of a segment, ending at its end."""
    if segment.end - segment.start < 2 * WINDOW - 1e-12:
        raise MeasureError(f"segment {segment.label} lasts {(segment.end - segment.start) * 1e6:.6g} us,"
                           f" shorter than two {WINDOW * 1e6:.6g} us windows")
    periods = WINDOW * segment.frequency
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1):
        raise MeasureError(f"segment {segment.label}: a {WINDOW * 1e6:.6g} us window holds"
                           f" {periods:.6g} ripple periods, not a whole number")
    last = (segment.end - WINDOW, segment.end)
    return (last[0] - WINDOW, last[0]), last


def settled_mean(time, values, segment):
    """Mean over the last window, and the change from the window before it."""
    if segment.start < time[0] - 1e-12 or segment.end > time[-1] + 1e-12:
        raise MeasureError(f"segment {segment.label}, {segment.start * 1e6:.6g} to"
                           f" {segment.end * 1e6:.6g} us, lies outside the run,"
                           f" {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us")
    previous, last = segment_windows(segment)
    mean = window_mean(time, values, *last)
    return mean, mean - window_mean(time, values, *previous)


def unsettled(time, vref, segments):
    """Labels of the segments whose VREF mean still moves."""
    return [segment.label for segment in segments
            if abs(settled_mean(time, vref, segment)[1]) > SETTLE_BAND]


def shift_mv(time, vref, quiet, segment):
    """Magnitude of the VREF mean shift from the quiet segment, in mV."""
    return abs(settled_mean(time, vref, segment)[0] - settled_mean(time, vref, quiet)[0]) * 1e3
