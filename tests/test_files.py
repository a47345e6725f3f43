# ------------------------------------------------------------------------------
# test_files.py: strict reading and failures to measure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, assert_measure_failed, copy_case, figures, run_measure, write_wrdata
from measure import MeasureError
from measure.files import COMPLEX, REAL, read_phases, read_state, read_table

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------


def test_table_reads_columns_by_position(tmp_path):
    path = tmp_path / "ac.txt"
    freq = np.array([10.0, 100.0, 1000.0])
    write_wrdata(path, ["frequency", "v(a)", "v(b)"], [freq, freq * (1 - 2j), np.full(3, 3 + 4j)])

    scale, first, second = read_table(path, (REAL, COMPLEX, COMPLEX), order="increasing")

    assert np.allclose(scale, freq)
    assert np.allclose(first, freq * (1 - 2j))
    assert np.allclose(second, 3 + 4j)


def test_table_refuses_split_complex_pair(tmp_path):
    path = tmp_path / "ac.txt"
    write_wrdata(path, ["frequency", "v(a)", "v(b)", "v(c)", "v(d)"], [np.arange(1.0, 4.0)] * 5)

    with pytest.raises(MeasureError, match="one complex vector"):
        read_table(path, (REAL, COMPLEX, COMPLEX))


def test_table_refuses_falling_frequency(tmp_path):
    path = tmp_path / "ac.txt"
    write_wrdata(path, ["frequency", "v(a)"], [np.array([10.0, 100.0, 50.0]), np.ones(3)])

    with pytest.raises(MeasureError, match="not increasing at data row 3"):
        read_table(path, (REAL, REAL), order="increasing")


def test_table_refuses_header_only(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" temp-sweep      v(vref)\n")

    with pytest.raises(MeasureError, match="0 data rows"):
        read_table(path, (REAL, REAL))


def test_state_reads_any_order(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text("ivdd 2.9e-05\nvref 1.2003\nvreg 2.401\n")

    assert read_state(path) == {"vreg": 2.401, "vref": 1.2003, "ivdd": 2.9e-5}


@pytest.mark.parametrize("text, problem", [
    ("vreg 2.4\nvref 1.2\n", "no value for ivdd"),
    ("vreg 2.4\nvref 1.2\nvref 1.2\nivdd 3e-05\n", "vref given twice"),
    ("vreg 2.4\nvbg 1.2\nivdd 3e-05\n", "unknown name 'vbg'"),
    ("vreg 2.4\nvref 1,2\nivdd 3e-05\n", "not a number: '1,2'"),
])
def test_state_refuses_bad_text(tmp_path, text, problem):
    path = tmp_path / "state.txt"
    path.write_text(text)

    with pytest.raises(MeasureError, match=problem):
        read_state(path)


def test_phases_refuse_unknown_node(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("low idle 0 60 none 0\nlow sel 60 120 vout 0\n")

    with pytest.raises(MeasureError, match="line 2: node 'vout'"):
        read_phases(path)


def test_phases_refuse_overlap(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("low idle 0 60 none 0\nhigh idle 0 60 none 5\nlow sel 50 120 vbe 0\n")

    with pytest.raises(MeasureError, match="line 3: phase sel starts before"):
        read_phases(path)


# ------------------------------------------------------------------------------
# Failures through the command line
# ------------------------------------------------------------------------------

BAD_CASES = [
    ("bad_empty",     "dc_line.txt",  "empty file"),
    ("bad_garbled",   "dc_temp.txt",  "line 5: not a number: '1.2008#938e+00'"),
    ("bad_columns",   "dc_temp.txt",  "header has 3 columns, expected 2"),
    ("bad_row",       "dc_line.txt",  "line 7: 1 columns, expected 2"),
    ("bad_truncated", "dc_line.txt",  "truncated"),
    ("bad_header",    "dc_temp.txt",  "no header line"),
    ("bad_nan",       "dc_temp.txt",  "line 4: value 'nan' is not finite"),
    ("bad_state",     "state.txt",    "line 2: expected 'name value'"),
]


@pytest.mark.parametrize("case, file_name, problem", BAD_CASES)
def test_bad_file_fails_dc(run_folder, case, file_name, problem):
    copy_case("dc_good", run_folder)
    copy_case(case, run_folder)

    result = run_measure("dc", run_folder)

    assert result.returncode != 0
    assert figures(result) == []
    assert f"{run_folder / file_name}: " in result.stderr
    assert problem in result.stderr


@pytest.mark.parametrize("file_name", ["state.txt", "dc_temp.txt", "dc_line.txt"])
def test_missing_file_fails_dc(run_folder, file_name):
    copy_case("dc_good", run_folder)
    (run_folder / file_name).unlink()

    result = run_measure("dc", run_folder)

    assert result.returncode != 0
    assert figures(result) == []
    assert f"{run_folder / file_name}: missing file" in result.stderr


def test_real_vector_for_complex_fails_psrr():
    result = run_measure("psrr", CASES / "psrr_real")

    assert_measure_failed(result, "psrr_ac.txt: header has 4 columns, expected 5")


def test_good_case_passes_dc():
    result = run_measure("dc", CASES / "dc_good")

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == ["vref", "vref_error_pct", "tc_ppm", "line_mv"]


def test_signoff_dir_names_the_folder():
    result = run_measure("dc", env={"SIGNOFF_DIR": str(CASES / "dc_good")})

    assert result.returncode == 0, result.stderr
    assert figures(result)[0] == ("vref", 1.2003)


def test_no_folder_fails():
    result = run_measure("dc")

    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_dir_option_overrides_signoff_dir():
    result = run_measure("dc", CASES / "dc_good", env={"SIGNOFF_DIR": str(CASES / "state_latched")})

    assert result.returncode == 0, result.stderr
    assert figures(result)[0] == ("vref", 1.2003)
