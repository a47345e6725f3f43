# ------------------------------------------------------------------------------
# testmode.py: VREF shift and mux check over the test phases
# ------------------------------------------------------------------------------

from . import MeasureError
from .window import RIPPLE_PERIOD, periods_ending, window_mean

WINDOW_PERIODS  = 2
MUX_TOLERANCE_V = 5e-3
PIN_TOLERANCE_V = 0.1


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
