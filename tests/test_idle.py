# ------------------------------------------------------------------------------
# test_idle.py: mean supply current under ripple
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import figures, ripple, run_measure, time_grid, write_transient
from measure.supply import supply_current
from measure.window import last_periods, window_mean

US = 1e-6


def idle_current(time):
    """40 uA until 150 us, then 25 uA with 8 uA of ripple, as drawn from the supply."""
    return -np.where(time < 150 * US, 40e-6, 25e-6) - ripple(time, 8e-6)


def test_sine_ripple_on_known_mean():
    time = time_grid(303.7 * US, 0.05 * US)
    start, end = last_periods(time, 10)

    assert start == pytest.approx(203.7 * US)
    assert supply_current(time, idle_current(time), start, end) == pytest.approx(25e-6, rel=1e-4)


def test_part_period_window_is_off():
    time = time_grid(303.7 * US, 0.05 * US)

    # 97.5 us holds a part period of ripple, worth 8 uA / (2 pi 9.75) at most
    assert abs(window_mean(time, idle_current(time), 206.2 * US, 303.7 * US) + 25e-6) > 0.02e-6


def test_window_mean_interpolates_edges():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 0.0])

    # trapezoid from 0.5 to 3.5: 0.5*0.75 + 2*2 + 0.5*2.25 over 3
    assert window_mean(time, values, 0.5, 3.5) == pytest.approx((0.375 + 4 + 1.125) / 3, rel=1e-12)


def test_idle_bench_prints_current_in_ua(run_folder):
    time = time_grid(303.7 * US, 0.05 * US)
    write_transient(run_folder / "idle.txt", time, 1.2 + ripple(time, 1e-3), np.full(time.shape, 2.4),
                    idle_current(time))

    result = run_measure("idle", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("ivdd_ua", pytest.approx(25.0, rel=1e-4))]


@pytest.mark.parametrize("vreg, vref, current, named", [
    (4.2, 4.0, 250e-6, "vreg 4.2 V"),
    (0.1, 0.0, 1e-9,   "vreg 0.1 V"),
    (2.4, 1.2, 70e-6,  "ivdd 70 uA"),
])
def test_idle_bench_refuses_state(run_folder, vreg, vref, current, named):
    time = time_grid(200 * US, 0.1 * US)
    write_transient(run_folder / "idle.txt", time, np.full(time.shape, vref), np.full(time.shape, vreg),
                    -current + ripple(time, 1e-9))

    result = run_measure("idle", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert result.stdout.startswith(f"state: not working ({named}")
