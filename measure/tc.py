# ------------------------------------------------------------------------------
# tc.py: VREF error and box temperature coefficient
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError

VREF_NOMINAL = 1.200


def vref_error_pct(vref, nominal=VREF_NOMINAL):
    return float(np.max(np.abs(vref - nominal)) / nominal * 100)


def tc_ppm(temp, vref):
    """Box method, with the mean taken over the sweep's points."""
    span = np.max(temp) - np.min(temp)
    if span <= 0:
        raise MeasureError("temperature sweep spans no range")
    mean = np.mean(vref)
    if mean == 0:
        raise MeasureError("mean VREF over the sweep is zero")
    return float(abs((np.max(vref) - np.min(vref)) / (mean * span)) * 1e6)
