# ------------------------------------------------------------------------------
# testmode.py: VREF shift, excursion and mux checks of the test phases
# ------------------------------------------------------------------------------

import numpy as np

from . import MeasureError
from .window import RIPPLE_PERIOD, periods_ending, window_mean, window_samples

WINDOW_PERIODS  = 2
MUX_TOLERANCE_V = 5e-3
PIN_TOLERANCE_V = 0.1
SELECT_NAMES    = ("tsel0", "tsel1", "tsel2", "tsel3")


def phase_means(time, signals, phase):
    """Means of every signal over the phase's last two ripple periods."""
    if (phase.end_us - phase.start_us) * 1e-6 < WINDOW_PERIODS * RIPPLE_PERIOD - 1e-12:
        raise MeasureError(f"phase {phase.name} of pass {phase.pass_name} is shorter than its"
                           f" {WINDOW_PERIODS * RIPPLE_PERIOD * 1e6:.6g} us window")
    start, end = periods_ending(time, phase.end_us * 1e-6, WINDOW_PERIODS)
    return {name: window_mean(time, values, start, end) for name, values in signals.items()}


def mux_error(phase, means):
    vtest = means["vtest"]
    if phase.node == "none":
        if abs(vtest - phase.precharge_v) <= PIN_TOLERANCE_V:
            return None
        other = f"precharge {phase.precharge_v:.6g} V"
    else:
        if abs(vtest - means[phase.node]) <= MUX_TOLERANCE_V:
            return None
        other = f"{phase.node} {means[phase.node]:.6g} V"
    return f"testmode: pass {phase.pass_name}, phase {phase.name}: vtest {vtest:.6g} V, {other}"


def reference_vref(measured):
    for phase, means in measured:
        if phase.node == "none":
            return means["vref"]
    pass_name = measured[0][0].pass_name if measured else "?"
    raise MeasureError(f"pass {pass_name} has no phase with node none to take the reference from")


def vref_shift_mv(passes):
    """Largest VREF change from its own pass's reference, over every phase of every pass."""
    worst = 0.0
    for measured in passes:
        reference = reference_vref(measured)
        for _, means in measured:
            worst = max(worst, abs(means["vref"] - reference))
    return worst * 1e3


def pin_error_mv(passes):
    """Largest settled gap between VTEST and the selected node, over every select of every pass."""
    gaps = [abs(means["vtest"] - means[phase.node]) for measured in passes
            for phase, means in measured if phase.node != "none"]
    if not gaps:
        raise MeasureError("no phase selects a node, so the pin was never compared with one")
    return max(gaps) * 1e3


# ------------------------------------------------------------------------------
# Excursion after select edges
# ------------------------------------------------------------------------------

SETTLE_BAND_V   = 0.1e-3
FINAL_PERIODS   = 2
SHORTEST_WINDOW = RIPPLE_PERIOD


def positive_runs(time, margin):
    """Intervals in which margin is positive, with both ends interpolated on the time grid."""
    above = margin > 0
    runs = []
    start = time[0] if above[0] else None
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = margin[index] / (margin[index] - margin[index + 1])
        crossing = float(time[index] + fraction * (time[index + 1] - time[index]))
        if above[index + 1]:
            start = crossing
        else:
            runs.append((start, crossing))
            start = None
    if start is not None:
        runs.append((start, float(time[-1])))
    return runs


def select_edges(time, selects):
    """Every crossing of half the highest select level, rising or falling, in time order."""
    top = max(float(np.max(values)) for values in selects.values())
    if top <= 0:
        raise MeasureError("no select ever rises, so there is no select edge")
    edges = []
    for values in selects.values():
        for start, end in positive_runs(time, values - top / 2):
            edges += [edge for edge in (start, end) if time[0] < edge < time[-1]]
    if not edges:
        raise MeasureError("no select crosses half its highest level, so there is no select edge")
    return sorted(edges)


def trailing_mean(time, values, span):
    """Mean of values over the span before each sample, or since the start where that is shorter."""
    area = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) * np.diff(time) / 2)))
    start = np.maximum(time - span, time[0])
    width = time - start
    before = np.interp(start, time, area)
    return np.where(width > 0, (area - before) / np.where(width > 0, width, 1.0), values)


def edge_window(time, vtest, edge, following):
    """From an edge to the moment VTEST settles, cut at the next edge.

    VTEST's final level is its mean over the last two ripple periods before the
    next edge. It has settled once its mean over one ripple period stays within
    0.1 mV of that level, which a precharged pin reaches only after its gate has
    closed and the node has taken it over. The window lasts at least one ripple
    period, so that a deselect, which leaves VTEST in place, still covers the
    node's answer to its gate opening.
    """
    if following <= edge:
        return edge, edge
    final = window_mean(time, vtest, max(edge, following - FINAL_PERIODS * RIPPLE_PERIOD), following)
    inside = np.flatnonzero((time > edge) & (time < following))
    smooth = trailing_mean(time, vtest, RIPPLE_PERIOD)[inside]
    outside = np.flatnonzero(np.abs(smooth - final) > SETTLE_BAND_V)
    if not outside.size:
        settled = edge
    elif outside[-1] + 1 < inside.size:
        settled = float(time[inside[outside[-1] + 1]])
    else:
        settled = following
    return edge, min(following, max(settled, edge + SHORTEST_WINDOW))


def excursion(time, vref, vtest, edges, reference):
    """Largest VREF deviation from reference over every edge's window, in V."""
    worst = 0.0
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else float(time[-1])
        start, end = edge_window(time, vtest, edge, following)
        _, samples = window_samples(time, vref, start, end)
        worst = max(worst, float(np.max(np.abs(samples - reference))))
    return worst


def vref_excursion_mv(passes):
    """Largest VREF deviation from its own pass's reference after any select edge, both passes.

    passes holds (measured, time, signals) for each pass, measured as vref_shift_mv takes it.
    """
    worst = 0.0
    for measured, time, signals in passes:
        reference = reference_vref(measured)
        selects = {name: signals[name] for name in SELECT_NAMES}
        try:
            edges = select_edges(time, selects)
        except MeasureError as error:
            pass_name = measured[0][0].pass_name if measured else "?"
            raise MeasureError(f"pass {pass_name}: {error}") from None
        worst = max(worst, excursion(time, signals["vref"], signals["vtest"], edges, reference))
    return worst * 1e3


# ------------------------------------------------------------------------------
# Gates conducting together
# ------------------------------------------------------------------------------

GATE_NODES    = ("vref", "vreg", "vbe", "vptat")
GATE_MARGIN_V = 0.5


def conducting(time, vdd, en, enb):
    """Intervals in which a gate counts as conducting: en above 0.5 V, or enb more
    than 0.5 V below VDD. Both lie inside every device threshold of the kit."""
    runs = positive_runs(time, en - GATE_MARGIN_V) + positive_runs(time, (vdd - GATE_MARGIN_V) - enb)
    merged = []
    for start, end in sorted(runs):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def longest_overlap(gates):
    """Longest time in which two gates conduct at once, in s, 0 if never."""
    longest = 0.0
    names = list(gates)
    for first, name in enumerate(names):
        for other in names[first + 1:]:
            for start, end in gates[name]:
                for other_start, other_end in gates[other]:
                    longest = max(longest, min(end, other_end) - max(start, other_start))
    return longest


def gate_overlap_ns(gate_passes):
    """Longest time two gates conduct at once over both passes, in ns.

    Every gate must conduct at some time in each pass, or the figure would pass
    a mux that never closes.
    """
    longest = 0.0
    for pass_name, time, signals in gate_passes:
        gates = {}
        for node in GATE_NODES:
            gates[node] = conducting(time, signals["vdd"], signals[f"en_{node}"], signals[f"enb_{node}"])
            if not gates[node]:
                raise MeasureError(f"pass {pass_name}: the {node} gate never conducts")
        longest = max(longest, longest_overlap(gates))
    return longest * 1e9
