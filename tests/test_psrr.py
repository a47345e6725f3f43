# ------------------------------------------------------------------------------
# test_psrr.py: supply rejection of a first-order RC
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, figures, run_measure
from measure import MeasureError
from measure.psrr import at_frequency, psrr_db

CORNER_HZ = 1e3


def rc_rejection_db(freq):
    return 10 * np.log10(1 + (freq / CORNER_HZ) ** 2)


def rc_sweep(freq, supply=1.0):
    return supply / (1 + 1j * freq / CORNER_HZ), np.full(freq.shape, supply, dtype=complex)


def test_rc_on_grid_points():
    freq = np.logspace(1, 7, 61)
    rejection = psrr_db(*rc_sweep(freq))

    assert at_frequency(freq, rejection, 100.0) == pytest.approx(0.0432137, abs=1e-6)
    assert at_frequency(freq, rejection, 100e3) == pytest.approx(40.000434, abs=1e-5)
    assert at_frequency(freq, rejection, 1e6) == pytest.approx(60.0000043, abs=1e-5)


def test_supply_amplitude_divides_out():
    freq = np.logspace(1, 7, 61)
    rejection = psrr_db(*rc_sweep(freq, supply=2.0 - 0.5j))

    assert at_frequency(freq, rejection, 100e3) == pytest.approx(40.000434, abs=1e-5)


def test_rc_between_grid_points():
    freq = np.logspace(0.95, 7.05, 43)
    rejection = psrr_db(*rc_sweep(freq))

    for target in (100e3, 1e6):
        assert at_frequency(freq, rejection, target) == pytest.approx(rc_rejection_db(target), abs=0.01)


def test_interpolation_is_linear_in_log_frequency():
    freq = np.array([1e4, 1e6])
    rejection = np.array([20.0, 60.0])

    assert at_frequency(freq, rejection, 1e5) == pytest.approx(40.0, rel=1e-12)


def test_frequency_outside_sweep_fails():
    freq = np.logspace(1, 5.9, 50)
    rejection = psrr_db(*rc_sweep(freq))

    with pytest.raises(MeasureError, match="outside the sweep"):
        at_frequency(freq, rejection, 1e6)


def test_psrr_bench_prints_three_figures():
    result = run_measure("psrr", CASES / "psrr_rc")

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == ["psrr_100hz_db", "psrr_100khz_db", "psrr_1mhz_db"]
    values = [value for _, value in figures(result)]
    assert values == pytest.approx([0.0432137, 40.000434, 60.0000043], abs=1e-4)
