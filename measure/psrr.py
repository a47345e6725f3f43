# ------------------------------------------------------------------------------
# psrr.py: supply rejection from an AC sweep
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError

PSRR_POINTS = (("psrr_100hz_db", 100.0), ("psrr_100khz_db", 100e3), ("psrr_1mhz_db", 1e6))


def psrr_db(vref, vsupply):
    with np.errstate(divide="ignore", invalid="ignore"):
        return -20 * np.log10(np.abs(vref) / np.abs(vsupply))


def at_frequency(freq, values, target):
    """Linear in log10(f) between the two grid points around target."""
    tolerance = 1e-9 * target
    if target < freq[0] - tolerance or target > freq[-1] + tolerance:
        raise MeasureError(f"{target:.6g} Hz lies outside the sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    target = min(max(target, freq[0]), freq[-1])
    value = float(np.interp(np.log10(target), np.log10(freq), values))
    if not np.isfinite(value):
        raise MeasureError(f"no finite value at {target:.6g} Hz (a zero magnitude)")
    return value
