# ------------------------------------------------------------------------------
# test_startup.py: settling and overshoot of VREF after the supply ramps
# ------------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from conftest import (CASES, assert_measure_failed, copy_case, figures, ripple, run_measure, time_grid,
                      write_transient)
from measure.settle import peak_above_pct, settle_time, within_band
from measure.window import last_periods, window_mean

US = 1e-6


def pwl(time, points):
    return np.interp(time, *zip(*[(t * US, v) for t, v in points]))


def test_exponential_step():
    time = time_grid(120 * US, 0.02 * US)
    vref = np.where(time < 10 * US, 0.0, 1.2 * (1 - np.exp(-(time - 10 * US) / (5 * US))))

    # error 1.2 exp(-t/tau) reaches 12 mV at tau ln 100 after the step
    expected = 10 * US + 5 * US * np.log(100)
    assert settle_time(time, vref, 1.2) == pytest.approx(expected, abs=0.005 * US)


def test_linear_rise_reenters_at_band_edge():
    time = np.arange(0, 121) * US
    vref = pwl(time, [(0, 0.0), (10, 0.0), (20, 1.2), (120, 1.2)])

    # 1.188 V is reached 99% of the way from 10 to 20 us
    assert settle_time(time, vref, 1.2) == pytest.approx(19.9 * US, rel=1e-9)


@pytest.mark.parametrize("points, expected", [
    # large overshoot first, small undershoot last
    ([(0, 0), (10, 1.2), (15, 1.32), (20, 1.2), (40, 1.2), (45, 1.176), (50, 1.2), (120, 1.2)], 47.5),
    # small overshoot first, large undershoot last
    ([(0, 0), (10, 1.2), (15, 1.224), (20, 1.2), (40, 1.2), (45, 1.08), (50, 1.2), (120, 1.2)], 49.5),
    # large undershoot first, small overshoot last
    ([(0, 0), (10, 1.2), (15, 1.08), (20, 1.2), (40, 1.2), (45, 1.224), (50, 1.2), (120, 1.2)], 47.5),
    # small undershoot first, large overshoot last
    ([(0, 0), (10, 1.2), (15, 1.176), (20, 1.2), (40, 1.2), (45, 1.32), (50, 1.2), (120, 1.2)], 49.5),
])
def test_last_excursion_sets_the_time(points, expected):
    time = np.arange(0, 241) * 0.5 * US
    vref = pwl(time, points)

    assert settle_time(time, vref, 1.2) == pytest.approx(expected * US, rel=1e-9)


def test_within_band_throughout_is_zero():
    time = np.arange(0, 121) * US

    assert settle_time(time, 1.2 + ripple(time, 0.005), 1.2) == 0.0


def test_final_is_mean_over_whole_periods():
    time = time_grid(123.4 * US, 0.05 * US)
    vref = 1.2 + ripple(time, 0.02)
    start, end = last_periods(time, 2)

    assert (start, end) == (pytest.approx(103.4 * US), 123.4 * US)
    assert window_mean(time, vref, start, end) == pytest.approx(1.2, abs=2e-6)


def test_drifting_window_is_not_settled():
    time = time_grid(120 * US, 0.05 * US)
    vref = pwl(time, [(0, 0), (20, 1.0), (80, 1.0), (120, 1.2)])
    start, end = last_periods(time, 2)
    final = window_mean(time, vref, start, end)

    assert not within_band(time, vref, final, start, end)


# ------------------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------------------

def test_peak_known_answer():
    time = np.arange(0, 241) * 0.5 * US
    vref = pwl(time, [(0, 0), (10, 0), (15, 1.2), (20, 1.32), (30, 1.2), (120, 1.2)])

    assert peak_above_pct(vref, 1.2) == pytest.approx(10.0, abs=1e-9)


def test_peak_ignores_undershoot():
    time = np.arange(0, 241) * 0.5 * US
    vref = pwl(time, [(0, 0), (10, 0), (15, 1.2), (20, 1.08), (30, 1.2), (120, 1.2)])

    # a dip of 10 % below final is no overshoot
    assert peak_above_pct(vref, 1.2) == 0.0


@pytest.mark.parametrize("points", [
    # large overshoot first, small one later
    [(0, 0), (10, 1.2), (15, 1.32), (20, 1.2), (40, 1.2), (45, 1.236), (50, 1.2), (120, 1.2)],
    # small overshoot first, large one later
    [(0, 0), (10, 1.2), (15, 1.236), (20, 1.2), (40, 1.2), (45, 1.32), (50, 1.2), (120, 1.2)],
])
def test_peak_is_the_largest_in_either_order(points):
    time = np.arange(0, 241) * 0.5 * US

    assert peak_above_pct(pwl(time, points), 1.2) == pytest.approx(10.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

RUN_US = {"startup_1.txt": 120, "startup_2.txt": 120, "startup_3.txt": 111, "startup_4.txt": 1120,
          "startup_5.txt": 200}


def write_ramp(path, settle_us, vref_final=1.2, vreg=2.4, current=30e-6, seed=1):
    end = RUN_US[path.name]
    time = time_grid(end * US, 0.05 * US if end < 200 else 0.5 * US, seed)
    vref = pwl(time, [(0, 0.0), (10, 0.0), (settle_us, 0.99 * vref_final), (settle_us + 5, vref_final),
                      (end, vref_final)])
    vreg_wave = pwl(time, [(0, 0.0), (10, vreg), (end, vreg)])
    write_transient(path, time, vref + ripple(time, 0.002), vreg_wave, -current + ripple(time, 2e-6))


def write_other_ramps(folder):
    write_ramp(folder / "startup_3.txt", 15.0, seed=5)
    write_ramp(folder / "startup_4.txt", 25.0, seed=6)
    write_ramp(folder / "startup_5.txt", 20.0, seed=8)


def test_startup_bench_known_answer():
    result = run_measure("startup", CASES / "startup_ramps")

    # corners of the waveforms written by tests/cases/make_startup_ramps.py
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == ["settle_us"] * 2 + ["vref_peak_pct"] * 5
    values = [value for _, value in figures(result)]
    assert values[:2] == pytest.approx([22.0, 29.0], abs=0.3)
    assert values[2:] == pytest.approx([3.0, 10.0, 5.0, 7.5, 13.5], abs=0.1)


@pytest.mark.parametrize("first, second", [(21.0, 34.0), (34.0, 21.0)])
def test_startup_bench_prints_each_ramp_in_order(run_folder, first, second):
    write_ramp(run_folder / "startup_1.txt", first)
    write_ramp(run_folder / "startup_2.txt", second, seed=2)
    write_other_ramps(run_folder)

    result = run_measure("startup", run_folder)

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == ["settle_us"] * 2 + ["vref_peak_pct"] * 5
    assert [value for _, value in figures(result)][:2] == pytest.approx([first, second], abs=0.3)


def test_startup_bench_counts_late_glitch(run_folder):
    write_ramp(run_folder / "startup_1.txt", 21.0)
    write_other_ramps(run_folder)
    time = time_grid(120 * US, 0.05 * US, 4)
    vref = pwl(time, [(0, 0.0), (10, 0.0), (20, 1.2), (90, 1.2), (92, 1.236), (95, 1.2), (120, 1.2)])
    write_transient(run_folder / "startup_2.txt", time, vref + ripple(time, 0.002), np.full(time.shape, 2.4),
                    np.full(time.shape, -30e-6))

    result = run_measure("startup", run_folder)

    # the glitch re-enters the band at 1.212 V, two thirds of the way down from 92 to 95 us
    assert result.returncode == 0, result.stderr
    assert [value for _, value in figures(result)][:2] == pytest.approx([21.0, 94.0], abs=0.3)
    assert [value for _, value in figures(result)][3] == pytest.approx(3.0, abs=0.2)


def test_startup_bench_reports_unsettled_ramp(run_folder):
    write_ramp(run_folder / "startup_1.txt", 21.0)
    write_other_ramps(run_folder)
    time = time_grid(120 * US, 0.05 * US, 3)
    vref = pwl(time, [(0, 0), (20, 1.1), (80, 1.1), (120, 1.25)])
    write_transient(run_folder / "startup_2.txt", time, vref, np.full(time.shape, 2.4),
                    np.full(time.shape, -30e-6))

    result = run_measure("startup", run_folder)

    # the settled ramps print nothing either, so no row can pass on them alone
    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert "startup: VREF did not settle (ramp to the corner VDD, startup_2.txt)" in result.stdout


def test_startup_bench_reports_unsettled_slow_ramp(run_folder):
    write_ramp(run_folder / "startup_1.txt", 21.0)
    write_ramp(run_folder / "startup_2.txt", 30.0, seed=2)
    write_ramp(run_folder / "startup_3.txt", 15.0, seed=5)
    write_ramp(run_folder / "startup_5.txt", 20.0, seed=8)
    time = time_grid(1120 * US, 0.5 * US, 7)
    vref = pwl(time, [(0, 0), (900, 1.1), (1080, 1.1), (1120, 1.25)])
    write_transient(run_folder / "startup_4.txt", time, vref, np.full(time.shape, 2.4),
                    np.full(time.shape, -30e-6))

    result = run_measure("startup", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert "startup: VREF did not settle (1 ms ramp to 3.0 V, startup_4.txt)" in result.stdout


def test_startup_bench_refuses_latched_ramp(run_folder):
    write_ramp(run_folder / "startup_1.txt", 21.0, vref_final=4.0, vreg=4.2, current=250e-6)
    write_ramp(run_folder / "startup_2.txt", 30.0)
    write_other_ramps(run_folder)

    result = run_measure("startup", run_folder)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("state: not working (ramp to 3.0 V, startup_1.txt: vreg 4.2 V")
    assert figures(result) == []


def test_startup_bench_refuses_short_run(run_folder):
    write_ramp(run_folder / "startup_1.txt", 21.0)
    write_other_ramps(run_folder)
    time = np.arange(0, 16) * US
    write_transient(run_folder / "startup_2.txt", time, np.full(16, 1.2), np.full(16, 2.4),
                    np.full(16, -30e-6))

    result = run_measure("startup", run_folder)

    assert_measure_failed(result, "startup_2.txt: run lasts 15 us, shorter than 2 ripple periods")


def test_startup_bench_refuses_missing_ramp(run_folder):
    copy_case("startup_ramps", run_folder)
    (run_folder / "startup_3.txt").unlink()

    result = run_measure("startup", run_folder)

    assert_measure_failed(result, "startup_3.txt: missing file")


def test_startup_bench_refuses_garbled_ramp(run_folder):
    copy_case("startup_ramps", run_folder)
    shutil.copy(CASES / "startup_garbled" / "startup_4.txt", run_folder)

    result = run_measure("startup", run_folder)

    assert_measure_failed(result, "startup_4.txt: line 301: not a number: '1.2O00000000e+00'")


# ------------------------------------------------------------------------------
# VDD dip
# ------------------------------------------------------------------------------

def write_dip(path, low, high, seed=9):
    time = time_grid(200 * US, 0.05 * US, seed)
    vref = pwl(time, [(0, 0.0), (10, 0.0), (20, 1.2), (80, 1.2), (84, low), (91, low), (94, high), (100, 1.2),
                      (200, 1.2)])
    write_transient(path, time, vref + ripple(time, 0.002), np.full(time.shape, 2.4), np.full(time.shape, -30e-6))


@pytest.mark.parametrize("low, high, expected", [
    # deep dip, small overshoot
    (1.0, 1.224, 2.0),
    # shallow dip, large overshoot
    (1.15, 1.38, 15.0),
])
def test_startup_bench_dip_overshoot(run_folder, low, high, expected):
    write_ramp(run_folder / "startup_1.txt", 21.0)
    write_ramp(run_folder / "startup_2.txt", 30.0, seed=2)
    write_other_ramps(run_folder)
    write_dip(run_folder / "startup_5.txt", low, high)

    result = run_measure("startup", run_folder)

    # the dip is the last figure, and only its overshoot counts, not its undershoot
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)][-1] == "vref_peak_pct"
    assert [value for _, value in figures(result)][-1] == pytest.approx(expected, abs=0.2)


def test_startup_bench_reports_unsettled_dip(run_folder):
    write_ramp(run_folder / "startup_1.txt", 21.0)
    write_ramp(run_folder / "startup_2.txt", 30.0, seed=2)
    write_other_ramps(run_folder)
    time = time_grid(200 * US, 0.05 * US, 9)
    vref = pwl(time, [(0, 0.0), (10, 0.0), (20, 1.2), (80, 1.2), (84, 1.0), (160, 1.0), (200, 1.15)])
    write_transient(run_folder / "startup_5.txt", time, vref, np.full(time.shape, 2.4), np.full(time.shape, -30e-6))

    result = run_measure("startup", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert "startup: VREF did not settle (dip of VDD to 1.5 V, startup_5.txt)" in result.stdout


def test_startup_bench_refuses_missing_dip(run_folder):
    copy_case("startup_ramps", run_folder)
    (run_folder / "startup_5.txt").unlink()

    result = run_measure("startup", run_folder)

    assert_measure_failed(result, "startup_5.txt: missing file")


def test_startup_bench_refuses_truncated_dip(run_folder):
    copy_case("startup_ramps", run_folder)
    shutil.copy(CASES / "startup_garbled" / "startup_5.txt", run_folder)

    result = run_measure("startup", run_folder)

    assert_measure_failed(result, "startup_5.txt: line 1501: 2 columns, expected 4")
