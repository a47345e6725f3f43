# ------------------------------------------------------------------------------
# test_logic.py: logic bench of the controller, clean and with its fault
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

from conftest import ROOT, figures

PATCH = ROOT / "tests" / "faults" / "testctl_key_15_bits.patch"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def copy_project(folder):
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_logic(project, run_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_folder))
    return subprocess.run(["sh", "benches/logic/logic.sh"], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def project(tmp_path):
    (tmp_path / "run").mkdir()
    return copy_project(tmp_path / "project")


def test_clean_controller_passes(project, tmp_path):
    result = run_logic(project, tmp_path / "run")

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("failures", 0), ("reset_unknowns", 0)]


def test_key_fault_is_caught(project, tmp_path):
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=project, check=True, capture_output=True)

    result = run_logic(project, tmp_path / "run")

    assert result.returncode == 0, result.stderr
    assert figures(result)[0][0] == "failures" and figures(result)[0][1] > 0
    assert figures(result)[1] == ("reset_unknowns", 0)
    assert "key with bit 15 inverted" in result.stderr


def test_select_without_gap_is_caught(project, tmp_path):
    rtl = project / "rtl" / "nanbgr_testctl.sv"
    text = rtl.read_text()
    assert "            tsel   <= '0;\n            target <= decoded;" in text
    rtl.write_text(text.replace("            tsel   <= '0;\n            target <= decoded;",
                                "            tsel   <= decoded;\n            target <= decoded;"))

    result = run_logic(project, tmp_path / "run")

    assert result.returncode == 0, result.stderr
    assert figures(result)[0][1] > 0
    assert "before the gap ended" in result.stderr


def test_asynchronous_reset_is_needed(project, tmp_path):
    rtl = project / "rtl" / "nanbgr_testctl.sv"
    rtl.write_text(rtl.read_text().replace("@(posedge tck or negedge rst_n)", "@(posedge tck)"))

    result = run_logic(project, tmp_path / "run")

    assert result.returncode == 0, result.stderr
    assert figures(result)[1][0] == "reset_unknowns" and figures(result)[1][1] > 0


def test_compile_error_fails(project, tmp_path):
    rtl = project / "rtl" / "nanbgr_testctl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))

    result = run_logic(project, tmp_path / "run")

    assert result.returncode != 0
    assert figures(result) == []


def test_testbench_without_its_figure_fails(project, tmp_path):
    bench = project / "benches" / "logic" / "tb_nanbgr_testctl.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))

    result = run_logic(project, tmp_path / "run")

    assert result.returncode != 0
    assert figures(result) == []
    assert "holds 0 lines 'failures = N'" in result.stderr
