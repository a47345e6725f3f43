# ------------------------------------------------------------------------------
# supply.py: window means of a transient run and its supply current
# ------------------------------------------------------------------------------

from .window import window_mean


def supply_current(time, current, start, end):
    return abs(window_mean(time, current, start, end))


def window_state(time, vref, vreg, current, start, end):
    return (window_mean(time, vreg, start, end),
            window_mean(time, vref, start, end),
            supply_current(time, current, start, end))
