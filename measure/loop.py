# ------------------------------------------------------------------------------
# loop.py: loop gain by double injection and phase margin
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError

START_PHASE_LIMIT_DEG = 90.0


def loop_gain(v_driver, v_load, i_meas, i_inj):
    """Middlebrook's combination of the voltage and current return ratios.

    With these signs T is the return ratio: a negative-feedback loop has T real and
    positive (phase near 0 deg) at low frequency, and loses phase from there.
    """
    tv = -v_driver / v_load
    ti = -i_meas / i_inj
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    magnitude = np.abs(gain)
    if not magnitude[0] >= 1:
        raise MeasureError(f"no crossing: |T| = {magnitude[0]:.6g} is below 1 at the first point,"
                           f" {freq[0]:.6g} Hz")
    if not magnitude[-1] < 1:
        raise MeasureError(f"no crossing: |T| = {magnitude[-1]:.6g} is not below 1 at the last point,"
                           f" {freq[-1]:.6g} Hz")

    # phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > START_PHASE_LIMIT_DEG:
        raise MeasureError(f"T starts at {phase[0]:.6g} deg at {freq[0]:.6g} Hz, not near 0 deg:"
                           " a positive-feedback loop or a reversed probe")

    # first fall through 1, interpolated in log f
    k = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    level = np.log10(magnitude[k:k + 2])
    fraction = level[0] / (level[0] - level[1])
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180 + crossing_phase)

