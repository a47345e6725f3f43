# ------------------------------------------------------------------------------
# noise.py: output noise density, its integral and negative shares
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError

BAND_HZ              = (0.1, 10.0)
SPOT_HZ              = 1e3
NEGATIVE_SHARE_LIMIT = 1e-4


def band_power(freq, density, low, high):
    """Integral of a power density (V^2/Hz) from low to high.

    Each grid step is taken as a power law between its two points, which is exact
    for flicker and white noise alike.
    """
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or high <= low:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz lies outside the sweep,"
                           f" {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive at every point")

    edges = np.clip(freq, low, high)
    values = np.exp(np.interp(np.log(edges), np.log(freq), np.log(density)))
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if f2 <= f1:
            continue
        ratio = f2 / f1
        slope = np.log(s2 / s1) / np.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return float(total)


def spot_density(freq, density, target):
    """Power density at target, interpolated in log-log."""
    if target < freq[0] * (1 - 1e-9) or target > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{target:.6g} Hz lies outside the sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive at every point")
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(density))))


def negative_share(total, devices):
    """Largest part of the total that negative device terms take away, over frequency,
    with the column that takes the most."""
    negative = -np.minimum(devices, 0.0)
    share = negative.sum(axis=1) / total
    worst = int(np.argmax(share))
    return float(share[worst]), worst, int(np.argmax(negative[worst]))
