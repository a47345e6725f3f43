# ------------------------------------------------------------------------------
# test_low_state.py: VREF recovery from the low state
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import assert_measure_failed, figures, ripple, run_measure, time_grid, write_transient

US = 1e-6


def write_recovery(folder, points, vreg=2.4, current=30e-6, seed=1):
    time = time_grid(120 * US, 0.02 * US, seed)
    vref = np.interp(time, *zip(*[(t * US, v) for t, v in points]))
    write_transient(folder / "low_state.txt", time, vref + ripple(time, 0.0005), np.full(time.shape, vreg),
                    np.full(time.shape, -current) + ripple(time, 2e-6))


def test_recovery_known_answer(run_folder):
    # 1.188 V lies 96.6 % of the way from 0.85 to 1.2 V, 19.31 us after the release
    write_recovery(run_folder, [(0, 0.85), (1, 0.85), (21, 1.2), (120, 1.2)])

    result = run_measure("low_state", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("recover_us", pytest.approx(19.31, abs=0.15))]


@pytest.mark.parametrize("points, expected", [
    # a large overshoot first and a small dip last, then a large overshoot last
    ([(0, 0.85), (1, 0.85), (6, 1.32), (11, 1.2), (30, 1.2), (35, 1.176), (40, 1.2), (120, 1.2)], 36.5),
    ([(0, 0.85), (1, 0.85), (6, 1.2), (30, 1.2), (35, 1.32), (40, 1.2), (120, 1.2)], 38.5),
])
def test_recovery_ends_at_the_last_excursion(run_folder, points, expected):
    write_recovery(run_folder, points)

    result = run_measure("low_state", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("recover_us", pytest.approx(expected, abs=0.15))]


def test_circuit_left_in_the_low_state_prints_no_figure(run_folder):
    write_recovery(run_folder, [(0, 0.85), (120, 0.86)], vreg=1.72, current=6e-6)

    result = run_measure("low_state", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert "state: not working (after the low state" in result.stdout


def test_garbled_file_fails(run_folder):
    (run_folder / "low_state.txt").write_text("time v(vref) v(xdut.vreg) i(vsupply)\n0 1.2 2.4\n")

    assert_measure_failed(run_measure("low_state", run_folder), "low_state.txt")


def test_missing_file_fails(run_folder):
    assert_measure_failed(run_measure("low_state", run_folder), "low_state.txt")
