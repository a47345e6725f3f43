# ------------------------------------------------------------------------------
# test_datasheet.py: run folders, sources and failures of doc/datasheet.py
# ------------------------------------------------------------------------------

import importlib.util
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT, write_state, write_wrdata
from measure import MeasureError

SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def make_folder(base, *parts):
    folder = base.joinpath(*parts)
    folder.mkdir(parents=True)
    return folder


# ------------------------------------------------------------------------------
# Run folders and sources
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt_temp_-40", "tt_temp_-40.0"])
def test_folder_at_temperature(tmp_path, name):
    make_folder(tmp_path, "spec", "startup", "tt_temp_125")
    wanted = make_folder(tmp_path, "spec", "startup", name)
    assert datasheet.bench_folder(tmp_path, "startup", "tt", -40) == wanted


def test_folder_at_missing_temperature_fails(tmp_path):
    make_folder(tmp_path, "spec", "startup", "tt_temp_125")
    with pytest.raises(MeasureError, match="0 run folders"):
        datasheet.bench_folder(tmp_path, "startup", "tt", -40)


def test_extra_folder_takes_the_one_run(tmp_path):
    wanted = make_folder(tmp_path, "idle_tt_27", "spec", "idle", "tt_temp_27.0")
    make_folder(tmp_path, "idle_tt_125", "spec", "idle", "tt_temp_125.0")
    assert datasheet.extra_folder(tmp_path, "idle", "tt", 27) == wanted
    with pytest.raises(MeasureError, match="0 idle runs"):
        datasheet.extra_folder(tmp_path, "idle", "ss_cold", 27)


@pytest.mark.parametrize("heading, source", [("* nanbgr_core, extracted by Magic", "extracted core"),
                                             ("* nanbgr_core", "schematic")])
def test_source_from_core_heading(tmp_path, heading, source):
    (tmp_path / "cells.spice").write_text(f"* The cells of bench dc\n{heading}\n.subckt nanbgr_core a b\n.ends\n")
    assert datasheet.netlist_source(tmp_path) == source


@pytest.mark.parametrize("order", [("nanbgr_startup", "nanbgr_core"), ("nanbgr_core", "nanbgr_startup")])
def test_source_names_every_extracted_block(tmp_path, order):
    text = "".join(f"* {name}, extracted by Magic\n.subckt {name} a b\n.ends\n" for name in order)
    text += "* nanbgr_prereg\n.subckt nanbgr_prereg a b\n.ends\n"
    (tmp_path / "cells.spice").write_text(text)
    assert datasheet.netlist_source(tmp_path) == "extracted core, start-up"


def test_source_without_core_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* nanbgr_prereg\n.subckt nanbgr_prereg a b\n.ends\n")
    with pytest.raises(MeasureError, match="no nanbgr_core heading"):
        datasheet.netlist_source(tmp_path)


def test_rows_of_the_configuration_in_order():
    rows = [row["name"] for row in datasheet.spec_rows(datasheet.CONFIG)]
    assert rows[0] == "vref_typical"
    assert rows.index("flow_route_violations") < rows.index("testmode_pin") < rows.index("startup_overshoot")
    assert "model_agreement" in rows and len(rows) == len(set(rows))


@pytest.mark.parametrize("row, text", [({"min": 1.182, "max": 1.218, "unit": "V"}, "1.182 to 1.218 V"),
                                       ({"max": 3.0, "unit": "%"}, "at most 3 %"),
                                       ({"min": 60, "unit": "dB"}, "at least 60 dB"),
                                       ({"max": 0}, "at most 0")])
def test_limit_text(row, text):
    assert datasheet.limit_text(row) == text


# ------------------------------------------------------------------------------
# PSRR curve and its model
# ------------------------------------------------------------------------------

def psrr_run(base):
    freq = np.logspace(0, 7, 141)
    for corner in datasheet.CORNERS:
        folder = make_folder(base, "spec", "psrr", corner)
        vref = 1e-4 / (1 + 1j * freq / 1e4)
        write_wrdata(folder / "psrr_ac.txt", ["frequency", "v(vref)", "v(vsupply)"],
                     [freq, vref, np.ones(freq.shape, dtype=complex)])
    return base


def test_psrr_plot_needs_the_model(tmp_path):
    sheet = datasheet.Sheet(psrr_run(tmp_path / "run"), tmp_path / "extra", tmp_path / "out")
    with pytest.raises(MeasureError, match="model"):
        datasheet.psrr_plot(sheet)
    assert not (tmp_path / "out" / "psrr.png").exists()


def test_psrr_plot_with_the_model(tmp_path):
    run = psrr_run(tmp_path / "run")
    shutil.copytree(CASES / "model_psrr", run / "spec" / "model" / "tt")
    datasheet.psrr_plot(datasheet.Sheet(run, tmp_path / "extra", tmp_path / "out"))
    assert (tmp_path / "out" / "psrr.png").stat().st_size > 1000


# ------------------------------------------------------------------------------
# Noise table and curve
# ------------------------------------------------------------------------------

NOISE_FREQ = np.logspace(-1, 6, 141)


def noise_runs(extra, corners, flicker):
    """One noise run a corner: flicker noise of flicker V^2 at 1 Hz, no white noise."""
    for corner in corners:
        folder = make_folder(extra, f"noise_{corner}", "spec", "noise", corner)
        write_state(folder)
        (folder / "cells.spice").write_text("* nanbgr_core, extracted by Magic\n.subckt nanbgr_core a b\n.ends\n")
        total = flicker[corner] / NOISE_FREQ
        write_wrdata(folder / "noise.txt", ["frequency", "onoise_spectrum", "frequency", "inoise_spectrum",
                                            "onoise.m.xdut.xsplit.xcore.x1"],
                     [NOISE_FREQ, total, NOISE_FREQ, total, total])


def test_noise_table_withdraws_tt(tmp_path):
    # 1e-9 V^2 at 1 Hz gives sqrt(1e-9 ln 100) = 67.86 uV rms from 0.1 to 10 Hz and 1000 nV/rtHz at 1 kHz
    flicker = {"tt": 1e-8, "ss_cold": 1e-9, "ff_hot": 4e-9}
    noise_runs(tmp_path / "extra", flicker, flicker)
    sheet = datasheet.Sheet(tmp_path / "run", tmp_path / "extra", tmp_path / "out")
    datasheet.noise_table(sheet)

    (key, _, lines), = sheet.tables
    assert key == "noise"
    rows = {line[0]: line[1:3] for line in lines}
    assert rows["tt, 5.0 V"] == ["withdrawn, see section 7", "withdrawn"]
    assert rows["ss_cold, 3.0 V"] == ["67.9", "1000"]
    assert rows["ff_hot, 5.5 V"] == ["135.7", "2000"]
    assert lines[1][3] == "extracted core"
    assert (tmp_path / "out" / "noise.png").stat().st_size > 1000


def test_noise_table_needs_no_tt_run(tmp_path):
    noise_runs(tmp_path / "extra", ("ss_cold", "ff_hot"), {"ss_cold": 1e-9, "ff_hot": 1e-9})
    sheet = datasheet.Sheet(tmp_path / "run", tmp_path / "extra", tmp_path / "out")
    datasheet.noise_table(sheet)
    assert [line[0] for line in sheet.tables[0][2]] == ["tt, 5.0 V", "ss_cold, 3.0 V", "ff_hot, 5.5 V"]


def test_noise_table_without_a_kept_corner_fails(tmp_path):
    noise_runs(tmp_path / "extra", ("tt", "ff_hot"), {"tt": 1e-9, "ff_hot": 1e-9})
    sheet = datasheet.Sheet(tmp_path / "run", tmp_path / "extra", tmp_path / "out")
    with pytest.raises(MeasureError, match="0 noise runs for ss_cold"):
        datasheet.noise_table(sheet)
    assert not (tmp_path / "out" / "noise.png").exists()


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def test_not_a_run_folder_fails(tmp_path):
    assert datasheet.main([str(tmp_path), "--table", str(tmp_path / "table.rst")]) == 1
    assert not (tmp_path / "table.rst").exists()


def test_partial_run_writes_no_table(tmp_path, capsys):
    run = make_folder(tmp_path, "run", "spec")
    shutil.copy(CASES / "datasheet_values" / "values.csv", run / "values.csv")
    result = datasheet.main([str(tmp_path / "run"), "--extra", str(tmp_path / "extra"),
                             "--out", str(tmp_path / "out"), "--table", str(tmp_path / "table.rst")])

    assert result == 1
    assert not (tmp_path / "table.rst").exists()
    errors = capsys.readouterr().err
    for part in ("supply current", "noise", "start-up", "test mode", "VREF curve", "PSRR curve"):
        assert f"datasheet: {part}:" in errors
