# ------------------------------------------------------------------------------
# sheet.py: datasheet figures from sign-off runs
# ------------------------------------------------------------------------------

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .files import REAL, read_table
from .settle import peak_above_pct, settle_time, within_band
from .window import last_periods, periods_ending, window_mean

VALUE_COLUMNS   = ["row", "where", "value", "unit", "netlist"]
TYPICAL         = "tt"
PRECHARGE_BAND  = 10e-3
DEPART_BAND     = 50e-3
PIN_BAND        = 5e-3
SETTLED_PERIODS = 2


# ------------------------------------------------------------------------------
# Row values
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUE_COLUMNS:
        raise MeasureError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, token, unit, _ = fields
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: not a number: {token!r}") from None
        if not math.isfinite(value) or not row or not where:
            raise MeasureError(f"{path}: line {number}: incomplete or not finite: {','.join(fields)}")
        values.append(Value(row, where, value, unit))
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def nearest_limit(values, low, high):
    """The value nearest the limit: the largest under a lone max, the smallest over a
    lone min, and the one farthest from the middle of a window."""
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is None:
        raise MeasureError("row has neither min nor max")
    middle = (low + high) / 2
    return max(values, key=lambda value: abs(value - middle))


def summary(values, low, high):
    """Least, typical and greatest of one row's values over every corner.

    Typical is the tt value, and where tt has several (temperature ends, ramps or
    samples) the one nearest the limit.
    """
    if not values:
        raise MeasureError("no values")
    numbers = [value.value for value in values]
    typical = [value.value for value in values if value.corner == TYPICAL]
    return (min(numbers), nearest_limit(typical, low, high) if typical else None, max(numbers))


# ------------------------------------------------------------------------------
# Model curve
# ------------------------------------------------------------------------------

def read_model_psrr(path):
    """Frequency in Hz and PSRR in dB, under one header line."""
    freq, psrr = read_table(path, (REAL, REAL), order="increasing")
    if freq[0] <= 0:
        raise MeasureError(f"{path}: frequency {freq[0]:.6g} Hz is not positive")
    return freq, psrr


# ------------------------------------------------------------------------------
# Test-mode settling
# ------------------------------------------------------------------------------

def _crossing(time, error, index, band):
    """Time at which error re-enters the band between samples index and index + 1."""
    edge = np.sign(error[index]) * band
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def pin_release(time, vtest, precharge, start, end):
    """Time at which the pin leaves its precharge level, which follows the select edge
    by the select shifter's delay."""
    inside = np.flatnonzero((time >= start) & (time <= end))
    at_level = inside[np.abs(vtest[inside] - precharge) <= PRECHARGE_BAND]
    if at_level.size == 0:
        raise MeasureError(f"pin never reaches its precharge of {precharge:.6g} V")
    after = inside[inside > at_level[0]]
    away = after[np.abs(vtest[after] - precharge) > DEPART_BAND]
    if away.size == 0:
        raise MeasureError(f"pin never leaves its precharge of {precharge:.6g} V")
    k = away[0] - 1
    error = vtest - precharge
    edge = np.sign(error[k + 1]) * DEPART_BAND
    fraction = (edge - error[k]) / (error[k + 1] - error[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def extremes(time, values, start, end):
    edges = np.interp([start, end], time, values)
    inside = values[(time > start) & (time < end)]
    both = np.concatenate((edges, inside))
    return float(np.min(both)), float(np.max(both))


@dataclass(frozen=True)
class Settling:
    settle_us: float
    final_v: float
    vref_low: float
    vref_high: float
    vreg_low: float
    vreg_high: float


def settling(time, signals, phase):
    """Time from the pin's release until VTEST stays within 5 mV of the selected
    node's settled value, with the extremes of VREF and VREG until then."""
    start, end = phase.start_us * 1e-6, phase.end_us * 1e-6
    window = periods_ending(time, end, SETTLED_PERIODS)
    final = window_mean(time, signals[phase.node], *window)
    vtest = signals["vtest"]

    release = pin_release(time, vtest, phase.precharge_v, start, end)
    inside = np.flatnonzero((time >= release) & (time <= end))
    error = vtest - final
    outside = inside[np.abs(error[inside]) > PIN_BAND]
    if outside.size and outside[-1] >= inside[-1]:
        raise MeasureError(f"VTEST is still {error[inside[-1]] * 1e3:.3g} mV from {phase.node}"
                           f" at the end of phase {phase.name}")
    settled = _crossing(time, error, outside[-1], PIN_BAND) if outside.size else release

    vref_low, vref_high = extremes(time, signals["vref"], release, settled)
    vreg_low, vreg_high = extremes(time, signals["vreg"], release, settled)
    return Settling((settled - release) * 1e6, final, vref_low, vref_high, vreg_low, vreg_high)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_figures(time, vref, vreg):
    """Settling time in us, VREF overshoot in % and VREG peak in V of one ramp."""
    start, end = last_periods(time, SETTLED_PERIODS)
    final = window_mean(time, vref, start, end)
    if not within_band(time, vref, final, start, end):
        raise MeasureError("VREF did not settle")
    return settle_time(time, vref, final) * 1e6, peak_above_pct(vref, final), float(np.max(vreg))
