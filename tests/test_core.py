# ------------------------------------------------------------------------------
# test_core.py: post step of the drawn-core bench
# ------------------------------------------------------------------------------

import pytest

from conftest import CASES, assert_measure_failed, copy_case, figures, run_measure

# 1.201 V - 1e-7 (T - 42.5)^2 from -40 to 125 C in 5 C steps: span 6.8e-4 V,
# mean of (T - 42.5)^2 over the 34 points 2406.25
CORE_TC = 6.8e-4 / ((1.201 - 2.40625e-4) * 165) * 1e6


def test_core_prints_vref_and_box_tc():
    result = run_measure("core", CASES / "core_good")

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == ["vref", "tc_ppm"]
    values = dict(figures(result))
    assert values["vref"] == pytest.approx(1.2011, rel=1e-9)
    assert values["tc_ppm"] == pytest.approx(CORE_TC, rel=1e-5)
    assert values["tc_ppm"] == pytest.approx(3.43217, rel=1e-5)


def test_core_dead_state_prints_no_figure():
    result = run_measure("core", CASES / "state_dead")

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert result.stdout.startswith("state: not working (vreg 0.1 V")


def test_core_garbled_sweep_fails():
    result = run_measure("core", CASES / "core_garbled")

    assert_measure_failed(result, "core_temp.txt: line 13")


def test_core_missing_sweep_fails(run_folder):
    (run_folder / "state.txt").write_text((CASES / "core_good" / "state.txt").read_text())

    result = run_measure("core", run_folder)

    assert_measure_failed(result, "core_temp.txt")


def test_core_missing_state_fails(run_folder):
    result = run_measure("core", run_folder)

    assert_measure_failed(result, "state.txt")
