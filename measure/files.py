# ------------------------------------------------------------------------------
# files.py: strict readers of wrdata tables, state and phases
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError

REAL    = "real"
COMPLEX = "complex"

STATE_NAMES = ("vreg", "vref", "ivdd")
PASSES      = ("low", "high")
NODES       = ("none", "vref", "vreg", "vbe", "vptat")
QUIET       = "quiet"


@dataclass(frozen=True)
class Segment:
    label: str
    frequency: float
    start: float
    end: float


@dataclass(frozen=True)
class Phase:
    pass_name: str
    name: str
    start_us: float
    end_us: float
    node: str
    precharge_v: float


# ------------------------------------------------------------------------------
# Shared parsing
# ------------------------------------------------------------------------------

def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every line it writes, so a missing end of line marks a cut file
    if not text.endswith("\n"):
        last = len(text.splitlines())
        raise MeasureError(f"{path}: truncated: the last line, line {last}, has no end of line")
    return [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]


def _number(path, number, token):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{path}: line {number}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {number}: value {token!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def table_width(kinds):
    return sum(2 if kind == COMPLEX else 1 for kind in kinds)


def read_table(path, kinds, order=None):
    """Columns by position: kinds[0] is the real scale, then one entry per vector.

    order is None, "increasing" or "nondecreasing" and is checked on the scale.
    """
    lines = _lines(path)
    width = table_width(kinds)

    # header
    header_number, header = lines[0]
    if all(_is_number(token) for token in header):
        raise MeasureError(f"{path}: line {header_number}: no header line of column names")
    if len(header) != width:
        raise MeasureError(f"{path}: header has {len(header)} columns, expected {width}")
    _check_pairs(path, header, kinds)

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, expected at least 2")
    data = np.empty((len(rows), width))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise MeasureError(f"{path}: line {number}: {len(tokens)} columns, expected {width}"
                               " (truncated or wrong column count)")
        data[index] = [_number(path, number, token) for token in tokens]

    _check_order(path, data[:, 0], order)
    return _split(data, kinds)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _check_pairs(path, header, kinds):
    column = 0
    for kind in kinds:
        if kind == COMPLEX:
            real, imag = header[column], header[column + 1]
            if real != imag:
                raise MeasureError(f"{path}: header columns {column + 1} and {column + 2} should name"
                                   f" one complex vector, found {real!r} and {imag!r}")
            column += 2
        else:
            column += 1


def _check_order(path, scale, order):
    if order is None:
        return
    steps = np.diff(scale)
    bad = np.flatnonzero(steps <= 0) if order == "increasing" else np.flatnonzero(steps < 0)
    if bad.size:
        raise MeasureError(f"{path}: scale is not {order} at data row {bad[0] + 2}")


def _split(data, kinds):
    columns = []
    column = 0
    for kind in kinds:
        if kind == COMPLEX:
            columns.append(data[:, column] + 1j * data[:, column + 1])
            column += 2
        else:
            columns.append(data[:, column].copy())
            column += 1
    return columns


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def read_values(path, names):
    """Lines of 'name value', each name once and all present."""
    values = {}
    for number, tokens in _lines(path):
        if len(tokens) != 2:
            raise MeasureError(f"{path}: line {number}: expected 'name value', found {len(tokens)} fields")
        name, token = tokens
        if name not in names:
            raise MeasureError(f"{path}: line {number}: unknown name {name!r}")
        if name in values:
            raise MeasureError(f"{path}: line {number}: {name} given twice")
        values[name] = _number(path, number, token)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_state(path):
    return read_values(path, STATE_NAMES)


# ------------------------------------------------------------------------------
# Test-mode phases
# ------------------------------------------------------------------------------

def read_phases(path):
    phases = []
    for number, tokens in _lines(path):
        if len(tokens) != 6:
            raise MeasureError(f"{path}: line {number}: {len(tokens)} fields, expected 6"
                               " (pass name start_us end_us node precharge_v)")
        pass_name, name, start, end, node, precharge = tokens
        if pass_name not in PASSES:
            raise MeasureError(f"{path}: line {number}: pass {pass_name!r} is not low or high")
        if node not in NODES:
            raise MeasureError(f"{path}: line {number}: node {node!r} is not one of {', '.join(NODES)}")
        phase = Phase(pass_name, name, _number(path, number, start), _number(path, number, end),
                      node, _number(path, number, precharge))
        if phase.end_us <= phase.start_us:
            raise MeasureError(f"{path}: line {number}: phase {name} ends before it starts")
        earlier = [other for other in phases if other.pass_name == pass_name]
        if earlier and phase.start_us < earlier[-1].end_us:
            raise MeasureError(f"{path}: line {number}: phase {name} starts before the previous"
                               f" phase of pass {pass_name} ends")
        phases.append(phase)
    return phases


# ------------------------------------------------------------------------------
# Ripple segments
# ------------------------------------------------------------------------------

def read_segments(path):
    """The quiet segment first, then the ripple segments in time order."""
    segments = []
    for number, tokens in _lines(path):
        if len(tokens) != 4:
            raise MeasureError(f"{path}: line {number}: {len(tokens)} fields, expected 4"
                               " (label frequency_hz start_s end_s)")
        label = tokens[0]
        if not label.isalnum():
            raise MeasureError(f"{path}: line {number}: label {label!r} is not a plain word")
        segment = Segment(label, *(_number(path, number, token) for token in tokens[1:]))
        if segment.end <= segment.start:
            raise MeasureError(f"{path}: line {number}: segment {label} ends before it starts")
        if any(other.label == label for other in segments):
            raise MeasureError(f"{path}: line {number}: segment {label} given twice")
        if segments and segment.start < segments[-1].end:
            raise MeasureError(f"{path}: line {number}: segment {label} starts before"
                               f" segment {segments[-1].label} ends")
        if (label == QUIET) != (segment.frequency == 0) or segment.frequency < 0:
            raise MeasureError(f"{path}: line {number}: segment {label} at {tokens[1]} Hz"
                               f" (only {QUIET} has no ripple)")
        if (label == QUIET) != (not segments):
            raise MeasureError(f"{path}: line {number}: the {QUIET} segment must come first,"
                               " and only once")
        segments.append(segment)
    if len(segments) < 2:
        raise MeasureError(f"{path}: no ripple segment after {QUIET}")
    return segments


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

NOISE_TOTAL = "onoise_spectrum"


def read_noise(path):
    """Every vector of a noise1 plot written in squared units: the frequency, the
    total output density and each device term, by name.

    ngspice lists the frequency again among the vectors, and that copy is dropped.
    """
    lines = _lines(path)
    header_number, header = lines[0]
    if all(_is_number(token) for token in header):
        raise MeasureError(f"{path}: line {header_number}: no header line of vector names")
    if header[0] != "frequency":
        raise MeasureError(f"{path}: the first column is {header[0]!r}, not frequency")
    if NOISE_TOTAL not in header:
        raise MeasureError(f"{path}: no {NOISE_TOTAL} column")

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, expected at least 2")
    data = np.empty((len(rows), len(header)))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != len(header):
            raise MeasureError(f"{path}: line {number}: {len(tokens)} columns, expected {len(header)}"
                               " (truncated or wrong column count)")
        data[index] = [_number(path, number, token) for token in tokens]
    _check_order(path, data[:, 0], "increasing")

    keep = [column for column, name in enumerate(header)
            if column > 0 and name not in ("frequency", NOISE_TOTAL) and not name.startswith("inoise")]
    total = data[:, header.index(NOISE_TOTAL)]
    return data[:, 0].copy(), total.copy(), data[:, keep], [header[column] for column in keep]
