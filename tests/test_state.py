# ------------------------------------------------------------------------------
# test_state.py: working-state check on operating points
# ------------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, copy_case, figures, run_measure
from measure.state import state_line, state_problems

LATCHED = (4.2, 4.0, 250e-6)
DEAD    = (0.1, 0.0, 1e-9)


def test_working_point_passes():
    assert state_problems(2.401, 1.2003, 29e-6) == []


def test_latched_point_is_refused():
    problems = state_problems(*LATCHED)

    assert problems == ["vreg 4.2 V outside 2.2 to 2.6 V",
                        "vref 4 V outside 1.1 to 1.3 V",
                        "ivdd 250 uA not under 60 uA"]


def test_dead_point_is_refused():
    problems = state_problems(*DEAD)

    assert problems == ["vreg 0.1 V outside 2.2 to 2.6 V", "vref 0 V outside 1.1 to 1.3 V"]


@pytest.mark.parametrize("vreg, vref, ivdd, named", [
    (2.19,  1.2,   30e-6,   "vreg"),
    (2.61,  1.2,   30e-6,   "vreg"),
    (2.4,   1.09,  30e-6,   "vref"),
    (2.4,   1.31,  30e-6,   "vref"),
    (2.4,   1.2,   60.1e-6, "ivdd"),
    (2.4,   1.2,   -61e-6,  "ivdd"),
])
def test_each_limit_names_its_value(vreg, vref, ivdd, named):
    problems = state_problems(vreg, vref, ivdd)

    assert len(problems) == 1
    assert problems[0].startswith(named)


@pytest.mark.parametrize("vreg, vref, ivdd", [(2.2, 1.1, 59.9e-6), (2.6, 1.3, 0.0)])
def test_range_edges_pass(vreg, vref, ivdd):
    assert state_problems(vreg, vref, ivdd) == []


def test_state_line_names_the_place():
    line = state_line(["vref 4 V outside 1.1 to 1.3 V"], "pass low, phase idle")

    assert line == "state: not working (pass low, phase idle: vref 4 V outside 1.1 to 1.3 V)"


@pytest.mark.parametrize("case", ["state_latched", "state_dead"])
@pytest.mark.parametrize("bench", ["dc", "psrr", "loop_core", "loop_vreg"])
def test_bench_prints_state_and_no_figure(run_folder, case, bench):
    copy_case("dc_good", run_folder)
    shutil.copy(CASES / "psrr_rc" / "psrr_ac.txt", run_folder)
    copy_case(case, run_folder)

    result = run_measure(bench, run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert result.stdout.startswith("state: not working (vreg ")
    assert "vref" in result.stdout
