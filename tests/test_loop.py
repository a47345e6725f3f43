# ------------------------------------------------------------------------------
# test_loop.py: Middlebrook loop gain and phase margin
# ------------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, assert_measure_failed, figures, run_measure, write_state, write_wrdata
from measure import MeasureError
from measure.loop import loop_gain, phase_margin

FREQ = np.logspace(0, 9, 451)

# two-pole loop of the ngspice case: G1 into R1 C1, G2 into R2 C2, load Rin Cin
NORMAL = dict(gm1=1e-3, r1=1e6, c1=100e-12, gm2=20e-6, r2=100e3, c2=1e-12, rin=100e3, cin=0.5e-12)
PIN    = dict(NORMAL, c1=30e-12)


def impedances(freq, gm1, r1, c1, gm2, r2, c2, rin, cin):
    s = 2j * np.pi * freq
    first = gm1 * gm2 * r1 / (1 + s * r1 * c1)
    driver = r2 / (1 + s * r2 * c2)
    load = rin / (1 + s * rin * cin)
    return first, driver, load


def probe_signals(freq, **loop):
    """Both injection runs of the loop, solved by hand at the break point."""
    first, driver, load = impedances(freq, **loop)
    v_load = np.full(freq.shape, 0.3 - 0.2j)
    v_driver = -(first * driver + driver / load) * v_load
    i_inj = np.full(freq.shape, 0.7 + 0.1j)
    i_meas = -(first * load + load / driver) * i_inj
    return v_driver, v_load, i_meas, i_inj


def return_ratio(freq, **loop):
    first, driver, load = impedances(freq, **loop)
    return first * driver * load / (driver + load)


def two_pole_margin(gm1, r1, c1, gm2, r2, c2, rin, cin):
    """Closed form: |T| = 1 is a quadratic in the square of the crossing."""
    parallel = 1 / (1 / r2 + 1 / rin)
    gain = gm1 * gm2 * r1 * parallel
    pole1, pole2 = 1 / (r1 * c1), 1 / (parallel * (c2 + cin))
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


# ------------------------------------------------------------------------------
# Analytic loops
# ------------------------------------------------------------------------------

def test_closed_form_margins():
    assert two_pole_margin(**NORMAL) == pytest.approx(57.7115, abs=1e-3)
    assert two_pole_margin(**PIN) == pytest.approx(35.0349, abs=1e-3)


@pytest.mark.parametrize("loop", [NORMAL, PIN])
def test_middlebrook_gives_return_ratio(loop):
    gain = loop_gain(*probe_signals(FREQ, **loop))

    assert np.allclose(gain, return_ratio(FREQ, **loop), rtol=1e-9, atol=0)


@pytest.mark.parametrize("loop", [NORMAL, PIN])
def test_two_pole_margin(loop):
    margin = phase_margin(FREQ, loop_gain(*probe_signals(FREQ, **loop)))

    assert margin == pytest.approx(two_pole_margin(**loop), abs=0.05)


def test_voltage_ratio_alone_misses_margin():
    v_driver, v_load, _, _ = probe_signals(FREQ, **NORMAL)

    assert abs(phase_margin(FREQ, -v_driver / v_load) - two_pole_margin(**NORMAL)) > 3


def test_three_pole_margin_past_180():
    s = 2j * np.pi * FREQ / 1e3
    gain = 100 / (1 + s) ** 3

    # |1 + jx|^3 = 100 at x^2 = 100^(2/3) - 1, phase -3 atan(x)
    x = np.sqrt(100 ** (2 / 3) - 1)
    assert phase_margin(FREQ, gain) == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.05)
    assert phase_margin(FREQ, gain) < -50


def piecewise_loop(phase_points):
    log_freq = np.linspace(0, 6, 61)
    level = np.interp(log_freq, [0, 2.5, 4, 6], [2.05, -0.45, 0.3, -2])
    phase = np.interp(log_freq, *zip(*phase_points))
    return 10 ** log_freq, 10 ** level * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phase_points, expected", [
    ([(0, -5), (2.0, -120), (2.1, -130), (4.2, -60), (4.3, -70), (6, -100)], 55.0),
    ([(0, -5), (2.0, -80), (2.1, -90), (4.2, -175), (4.3, -185), (6, -200)], 95.0),
])
def test_margin_taken_at_first_fall_through_one(phase_points, expected):
    # |T| falls through 1 at 10^2.05 Hz, rises above 1 again and falls at 10^4.26 Hz
    freq, gain = piecewise_loop(phase_points)

    assert phase_margin(freq, gain) == pytest.approx(expected, abs=1e-9)


def test_positive_feedback_fails():
    gain = loop_gain(*probe_signals(FREQ, **NORMAL))

    with pytest.raises(MeasureError, match="not near 0 deg"):
        phase_margin(FREQ, -gain)


def test_reversed_probe_fails():
    v_driver, v_load, i_meas, i_inj = probe_signals(FREQ, **NORMAL)

    with pytest.raises(MeasureError):
        phase_margin(FREQ, loop_gain(v_load, v_driver, i_inj, i_meas))


def test_gain_below_one_at_start_fails():
    gain = loop_gain(*probe_signals(FREQ, **NORMAL))
    high = FREQ > 1e7

    with pytest.raises(MeasureError, match="below 1 at the first point"):
        phase_margin(FREQ[high], gain[high])


def test_gain_above_one_at_end_fails():
    gain = loop_gain(*probe_signals(FREQ, **NORMAL))
    low = FREQ < 1e5

    with pytest.raises(MeasureError, match="not below 1 at the last point"):
        phase_margin(FREQ[low], gain[low])


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

def write_loop(folder, setting, freq, loop):
    v_driver, v_load, i_meas, i_inj = probe_signals(freq, **loop)
    write_wrdata(folder / f"loop_{setting}_v.txt", ["frequency", "v(d)", "v(l)"], [freq, v_driver, v_load])
    write_wrdata(folder / f"loop_{setting}_i.txt", ["frequency", "i(vmeas)", "i(vinj)"],
                 [freq, i_meas, i_inj])


@pytest.mark.parametrize("bench", ["loop_core", "loop_vreg"])
@pytest.mark.parametrize("normal, pin", [(NORMAL, PIN), (PIN, NORMAL)])
def test_loop_bench_prints_normal_then_pin(run_folder, bench, normal, pin):
    write_state(run_folder)
    write_loop(run_folder, "normal", FREQ, normal)
    write_loop(run_folder, "pin", FREQ, pin)

    result = run_measure(bench, run_folder)

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == ["pm_deg", "pm_deg"]
    margins = [value for _, value in figures(result)]
    assert margins == pytest.approx([two_pole_margin(**normal), two_pole_margin(**pin)], abs=0.05)


def test_loop_bench_needs_both_settings(run_folder):
    write_state(run_folder)
    write_loop(run_folder, "normal", FREQ, NORMAL)

    result = run_measure("loop_core", run_folder)

    assert_measure_failed(result, "loop_pin_v.txt: missing file")


def test_loop_bench_without_crossing_fails(run_folder):
    write_state(run_folder)
    write_loop(run_folder, "normal", FREQ, NORMAL)
    write_loop(run_folder, "pin", FREQ[FREQ < 1e5], PIN)

    result = run_measure("loop_core", run_folder)

    assert_measure_failed(result, "loop_pin_v.txt" in result.stderr and "no crossing")


def test_loop_bench_refuses_unequal_grids(run_folder):
    write_state(run_folder)
    write_loop(run_folder, "normal", FREQ, NORMAL)
    write_loop(run_folder, "pin", FREQ, PIN)
    short = FREQ[:-1]
    write_wrdata(run_folder / "loop_pin_i.txt", ["frequency", "i(vmeas)", "i(vinj)"],
                 [short, *probe_signals(short, **PIN)[2:]])

    result = run_measure("loop_core", run_folder)

    assert result.returncode != 0
    assert "loop_pin_i.txt: frequency grid differs" in result.stderr


# ------------------------------------------------------------------------------
# ngspice loop
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_ngspice_two_pole_loop(run_folder):
    deck = CASES / "two_pole_loop.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_folder, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    result = run_measure("loop_core", run_folder)

    assert result.returncode == 0, result.stderr
    margins = [value for _, value in figures(result)]
    assert margins == pytest.approx([two_pole_margin(**NORMAL), two_pole_margin(**PIN)], abs=1.0)
