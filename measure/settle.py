# ------------------------------------------------------------------------------
# settle.py: settling and overshoot of VREF after a supply ramp
# ------------------------------------------------------------------------------

import numpy as np

from .window import window_samples

SETTLE_BAND = 0.01


def within_band(time, vref, final, start, end, band=SETTLE_BAND):
    _, samples = window_samples(time, vref, start, end)
    return bool(np.all(np.abs(samples - final) <= band * abs(final)))


def settle_time(time, vref, final, band=SETTLE_BAND):
    """Last time VREF is outside the band, where its last excursion re-enters it.

    The re-entry is interpolated between the last sample outside and the next one,
    on the band edge of the excursion's own side.
    """
    limit = band * abs(final)
    error = vref - final
    outside = np.flatnonzero(np.abs(error) > limit)
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == len(time) - 1:
        return float(time[k])
    edge = np.sign(error[k]) * limit
    fraction = (error[k] - edge) / (error[k] - error[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def peak_above_pct(vref, final):
    """Largest excursion of VREF above its final value, in % of the final value.

    A waveform that never rises above final gives 0, so the figure is a magnitude.
    """
    excess = max(float(np.max(vref)) - final, 0.0)
    return 100 * excess / abs(final)
