# ------------------------------------------------------------------------------
# test_dc.py: VREF error, box temperature coefficient and line regulation
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, figures, run_measure
from measure.line import line_mv
from measure.tc import tc_ppm, vref_error_pct

TEMP = np.arange(-40.0, 126.0, 15.0)


def test_linear_vref_box_tc():
    vref = 1.2 + 20e-6 * (TEMP - 27)

    # 3.3 mV over 165 C about a mean of 1.20031 V
    assert tc_ppm(TEMP, vref) == pytest.approx(3.3e-3 / (1.20031 * 165) * 1e6, rel=1e-9)
    assert tc_ppm(TEMP, vref) == pytest.approx(16.66236, rel=1e-6)


def test_falling_linear_vref_gives_positive_tc():
    vref = 1.2 - 20e-6 * (TEMP - 27)

    assert tc_ppm(TEMP, vref) == pytest.approx(3.3e-3 / (1.19969 * 165) * 1e6, rel=1e-9)


def test_parabolic_vref_box_tc():
    vref = 1.201 - 1e-7 * (TEMP - 42.5) ** 2

    # top at 35 and 50 C (7.5 C off centre), bottom at both ends (82.5 C off), mean 1.200731875 V
    assert np.max(vref) - np.min(vref) == pytest.approx(6.75e-4, rel=1e-9)
    assert tc_ppm(TEMP, vref) == pytest.approx(6.75e-4 / (1.200731875 * 165) * 1e6, rel=1e-9)


def test_tc_ignores_sweep_direction():
    vref = 1.201 - 1e-7 * (TEMP - 42.5) ** 2

    assert tc_ppm(TEMP[::-1], vref[::-1]) == pytest.approx(tc_ppm(TEMP, vref), rel=1e-12)


@pytest.mark.parametrize("vref", [[1.236, 1.2, 1.188], [1.188, 1.2, 1.236],
                                  [1.164, 1.2, 1.212], [1.212, 1.2, 1.164]])
def test_vref_error_picks_largest_either_side(vref):
    assert vref_error_pct(np.array(vref)) == pytest.approx(3.0, rel=1e-9)


def test_vref_error_is_against_1v2():
    assert vref_error_pct(np.array([1.206, 1.203])) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("vref, expected", [
    ([1.2001, 1.2006, 1.2003], 0.5),
    ([1.2006, 1.2001, 1.2003], 0.5),
    ([1.2010, 1.2008, 1.2007], 0.3),
])
def test_line_is_span_in_mv(vref, expected):
    assert line_mv(np.array(vref)) == pytest.approx(expected, rel=1e-9)


def test_dc_bench_prints_figures_in_order():
    result = run_measure("dc", CASES / "dc_good")

    assert result.returncode == 0, result.stderr
    names = [name for name, _ in figures(result)]
    values = dict(figures(result))
    assert names == ["vref", "vref_error_pct", "tc_ppm", "line_mv"]
    assert values["vref"] == pytest.approx(1.2003, rel=1e-9)
    assert values["vref_error_pct"] == pytest.approx(0.000994375 / 1.2 * 100, rel=1e-4)
    assert values["tc_ppm"] == pytest.approx(6.75e-4 / (1.200731875 * 165) * 1e6, rel=1e-4)
    assert values["line_mv"] == pytest.approx(0.5, rel=1e-4)
