# ------------------------------------------------------------------------------
# benches.py: one post step per sign-off bench
# ------------------------------------------------------------------------------

from contextlib import contextmanager

import numpy as np

from . import MeasureError, figure
from .files import COMPLEX, PASSES, REAL, read_noise, read_phases, read_segments, read_state, read_table
from .line import line_mv
from .noise import BAND_HZ, NEGATIVE_SHARE_LIMIT, SPOT_HZ, band_power, negative_share, spot_density
from .loop import loop_gain, phase_margin
from .psrr import PSRR_POINTS, at_frequency, psrr_db
from .ripple import SETTLE_BAND, segment_windows, shift_mv, unsettled
from .settle import peak_above_pct, settle_time, within_band
from .state import state_line, state_problems
from .supply import supply_current, window_state
from .tc import tc_ppm, vref_error_pct
from .testmode import gate_overlap_ns, mux_error, phase_means, pin_error_mv, vref_excursion_mv, vref_shift_mv
from .window import last_periods, window_mean

TRANSIENT     = (REAL, REAL, REAL, REAL)
TESTMODE      = (REAL,) * 11
TESTMODE_NAME = ("vref", "vreg", "isupply", "vtest", "vbe", "vptat", "tsel0", "tsel1", "tsel2", "tsel3")
GATES         = (REAL,) * 10
GATES_NAME    = ("vdd", "en_vref", "enb_vref", "en_vreg", "enb_vreg", "en_vbe", "enb_vbe", "en_vptat", "enb_vptat")
AC_PAIR       = (REAL, COMPLEX, COMPLEX)
SWEEP         = (REAL, REAL)

LOOP_SETTINGS = ("normal", "pin")
RAMPS         = (("startup_1.txt", "ramp to 3.0 V"),
                 ("startup_2.txt", "ramp to the corner VDD"),
                 ("startup_3.txt", "1 us ramp to 3.0 V"),
                 ("startup_4.txt", "1 ms ramp to 3.0 V"),
                 ("startup_5.txt", "dip of VDD to 1.5 V"))
SETTLE_RAMPS  = ("startup_1.txt", "startup_2.txt")

SETTLED_PERIODS = 2
IDLE_PERIODS    = 10


@contextmanager
def about(label):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{label}: {error}") from None


def operating_point(folder):
    state = read_state(folder / "state.txt")
    problems = state_problems(state["vreg"], state["vref"], state["ivdd"])
    return state, problems


# ------------------------------------------------------------------------------
# dc
# ------------------------------------------------------------------------------

def temperature_sweep(path):
    temp, vref = read_table(path, SWEEP)
    with about(path):
        return vref, tc_ppm(temp, vref)


def dc(folder):
    state, problems = operating_point(folder)
    if problems:
        return [state_line(problems)]

    vref_temp, tc = temperature_sweep(folder / "dc_temp.txt")
    _, vref_line = read_table(folder / "dc_line.txt", SWEEP)

    return [figure("vref", state["vref"]),
            figure("vref_error_pct", vref_error_pct(vref_temp)),
            figure("tc_ppm", tc),
            figure("line_mv", line_mv(vref_line))]


# ------------------------------------------------------------------------------
# core
# ------------------------------------------------------------------------------

def core(folder):
    state, problems = operating_point(folder)
    if problems:
        return [state_line(problems)]

    _, tc = temperature_sweep(folder / "core_temp.txt")
    return [figure("vref", state["vref"]), figure("tc_ppm", tc)]


# ------------------------------------------------------------------------------
# psrr
# ------------------------------------------------------------------------------

def psrr(folder):
    _, problems = operating_point(folder)
    if problems:
        return [state_line(problems)]

    path = folder / "psrr_ac.txt"
    freq, vref, vsupply = read_table(path, AC_PAIR, order="increasing")
    rejection = psrr_db(vref, vsupply)
    with about(path):
        return [figure(name, at_frequency(freq, rejection, target)) for name, target in PSRR_POINTS]


# ------------------------------------------------------------------------------
# loop_core, loop_vreg
# ------------------------------------------------------------------------------

def loop(folder):
    _, problems = operating_point(folder)
    if problems:
        return [state_line(problems)]

    lines = []
    for setting in LOOP_SETTINGS:
        voltage_path = folder / f"loop_{setting}_v.txt"
        current_path = folder / f"loop_{setting}_i.txt"
        freq, v_driver, v_load = read_table(voltage_path, AC_PAIR, order="increasing")
        current_freq, i_meas, i_inj = read_table(current_path, AC_PAIR, order="increasing")
        if current_freq.shape != freq.shape or not np.allclose(current_freq, freq, rtol=1e-6, atol=0):
            raise MeasureError(f"{current_path}: frequency grid differs from {voltage_path}")

        with about(f"{voltage_path} with {current_path.name}"), np.errstate(all="ignore"):
            gain = loop_gain(v_driver, v_load, i_meas, i_inj)
            if not np.all(np.isfinite(gain)):
                bad = freq[~np.isfinite(gain)][0]
                raise MeasureError(f"loop gain is not finite at {bad:.6g} Hz (a zero probe signal)")
            lines.append(figure("pm_deg", phase_margin(freq, gain)))
    return lines


# ------------------------------------------------------------------------------
# startup
# ------------------------------------------------------------------------------

def settled_vref(path, bench, where):
    """(time, VREF, final VREF) of a transient that ends settled in its working state.

    Otherwise None and the line that says why.
    """
    time, vref, vreg, current = read_table(path, TRANSIENT, order="nondecreasing")
    with about(path):
        start, end = last_periods(time, SETTLED_PERIODS)

    state = state_problems(*window_state(time, vref, vreg, current, start, end))
    if state:
        return None, state_line(state, where)

    final = window_mean(time, vref, start, end)
    if not within_band(time, vref, final, start, end):
        return None, f"{bench}: VREF did not settle ({where})"
    return (time, vref, final), None


def startup(folder):
    settles, peaks, problems = [], [], []
    for name, label in RAMPS:
        settled, problem = settled_vref(folder / name, "startup", f"{label}, {name}")
        if problem:
            problems.append(problem)
            continue

        time, vref, final = settled
        if name in SETTLE_RAMPS:
            settles.append(figure("settle_us", settle_time(time, vref, final) * 1e6))
        peaks.append(figure("vref_peak_pct", peak_above_pct(vref, final)))

    # The figures of the ramps that worked alone would let the rows pass
    if problems:
        return problems
    return settles + peaks


# ------------------------------------------------------------------------------
# low_state
# ------------------------------------------------------------------------------

# The deck holds the low state until this time
LOW_STATE_RELEASE = 1e-6


def low_state(folder):
    settled, problem = settled_vref(folder / "low_state.txt", "low_state", "after the low state")
    if problem:
        return [problem]

    time, vref, final = settled
    recovery = max(settle_time(time, vref, final) - LOW_STATE_RELEASE, 0.0)
    return [figure("recover_us", recovery * 1e6)]


# ------------------------------------------------------------------------------
# idle
# ------------------------------------------------------------------------------

def idle(folder):
    path = folder / "idle.txt"
    time, vref, vreg, current = read_table(path, TRANSIENT, order="nondecreasing")
    with about(path):
        start, end = last_periods(time, IDLE_PERIODS)

    problems = state_problems(*window_state(time, vref, vreg, current, start, end))
    if problems:
        return [state_line(problems)]
    return [figure("ivdd_ua", supply_current(time, current, start, end) * 1e6)]


# ------------------------------------------------------------------------------
# ripple
# ------------------------------------------------------------------------------

def ripple(folder):
    segments_path = folder / "segments.txt"
    segments = read_segments(segments_path)
    path = folder / "ripple.txt"
    time, vref, vreg, current = read_table(path, TRANSIENT, order="nondecreasing")

    lines = []
    with about(f"{path} with {segments_path.name}"):
        for segment in segments:
            _, last = segment_windows(segment)
            problems = state_problems(*window_state(time, vref, vreg, current, *last))
            if problems:
                lines.append(state_line(problems, f"segment {segment.label}"))
        if lines:
            return lines

        moving = unsettled(time, vref, segments)
        if moving:
            return [f"ripple: VREF mean moved more than {SETTLE_BAND * 1e3:.6g} mV between the"
                    f" last two windows (segment {', '.join(moving)})"]

        quiet, *rippled = segments
        return [figure(f"shift_{segment.label}_mv", shift_mv(time, vref, quiet, segment))
                for segment in rippled]


# ------------------------------------------------------------------------------
# testmode
# ------------------------------------------------------------------------------

def testmode(folder):
    phases_path = folder / "phases.txt"
    phases = read_phases(phases_path)

    passes, runs, gate_runs = [], [], []
    for pass_name in PASSES:
        own = [phase for phase in phases if phase.pass_name == pass_name]
        if not own:
            raise MeasureError(f"{phases_path}: no phase for pass {pass_name}")
        path = folder / f"testmode_{pass_name}.txt"
        time, *columns = read_table(path, TESTMODE, order="nondecreasing")
        signals = dict(zip(TESTMODE_NAME, columns))
        with about(path):
            passes.append([(phase, phase_means(time, signals, phase)) for phase in own])
        runs.append((passes[-1], time, signals))

        path = folder / f"testmode_gates_{pass_name}.txt"
        time, *columns = read_table(path, GATES, order="nondecreasing")
        gate_runs.append((pass_name, time, dict(zip(GATES_NAME, columns))))

    # state on each pass's first phase
    lines = []
    for measured in passes:
        first, means = measured[0]
        problems = state_problems(means["vreg"], means["vref"], abs(means["isupply"]))
        if problems:
            lines.append(state_line(problems, f"pass {first.pass_name}, phase {first.name}"))
    if lines:
        return lines

    # mux on every phase, and no two gates closed together
    with about(phases_path):
        lines = [figure("pin_error_mv", pin_error_mv(passes))]
    with about(folder / "testmode_gates_*.txt"):
        lines.append(figure("gate_overlap_ns", gate_overlap_ns(gate_runs)))
    errors = [error for measured in passes for phase, means in measured
              if (error := mux_error(phase, means))]
    if errors:
        return lines + errors

    with about(phases_path):
        lines.append(figure("vref_shift_mv", vref_shift_mv(passes)))
    with about(folder / "testmode_*.txt"):
        lines.append(figure("vref_excursion_mv", vref_excursion_mv(runs)))
    return lines


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------

def noise_figures(path):
    freq, total, devices, names = read_noise(path)
    with about(path):
        if not names:
            raise MeasureError("no device terms, so a negative one cannot be ruled out")
        if np.any(total <= 0):
            raise MeasureError(f"total density is not positive at {freq[total <= 0][0]:.6g} Hz")

        # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which
        # lowers the total wherever such a switch reaches the output.
        share, row, column = negative_share(total, devices)
        if share > NEGATIVE_SHARE_LIMIT:
            raise MeasureError(f"negative noise terms take {share * 100:.3g} % off the total at"
                               f" {freq[row]:.6g} Hz, most of it {names[column]}")

        return {"noise_uvrms":        np.sqrt(band_power(freq, total, *BAND_HZ)) * 1e6,
                "noise_1khz_nv":      np.sqrt(spot_density(freq, total, SPOT_HZ)) * 1e9,
                "negative_share_ppm": share * 1e6}


def noise(folder):
    _, problems = operating_point(folder)
    if problems:
        return [state_line(problems)]
    return [figure(name, value) for name, value in noise_figures(folder / "noise.txt").items()]


BENCHES = {
    "dc":        dc,
    "core":      core,
    "psrr":      psrr,
    "loop_core": loop,
    "loop_vreg": loop,
    "startup":   startup,
    "low_state": low_state,
    "idle":      idle,
    "ripple":    ripple,
    "testmode":  testmode,
    "noise":     noise,
}
