# ------------------------------------------------------------------------------
# test_sheet.py: row summaries, model curve, test-mode settling and start-up
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, time_grid
from measure import MeasureError
from measure.files import Phase
from measure.sheet import Value, read_model_psrr, read_values, settling, startup_figures, summary

US = 1e-6


# ------------------------------------------------------------------------------
# Row values
# ------------------------------------------------------------------------------

def test_values_case_reads_every_line():
    values = read_values(CASES / "datasheet_values" / "values.csv")

    assert len(values) == 13
    assert values[7] == Value("vref_sigma", "tt, sigma of 30 samples", 0.006400790360680425, "V")
    assert [value.corner for value in values[8:11]] == ["tt", "tt", "tt"]


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nvref,tt,1.2,V\n", "header"),
    ("row,where,value,unit,netlist\nvref,tt,1.2x,V,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nvref,tt,nan,V,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nvref,tt,1.2,V\n", "4 fields"),
    ("row,where,value,unit,netlist\n", "no values"),
])
def test_values_garbled_fails(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_values(tmp_path / "values.csv")


def values_of(pairs):
    return [Value("row", where, value, "us") for where, value in pairs]


@pytest.mark.parametrize("pairs", [
    [("tt temp=-40", 41.5), ("tt temp=125", 31.8), ("ss_cold temp=-40", 49.0), ("ff_hot temp=125", 24.4)],
    [("tt temp=125", 31.8), ("tt temp=-40", 41.5), ("ff_hot temp=125", 24.4), ("ss_cold temp=-40", 49.0)],
])
def test_summary_under_max_takes_largest_typical(pairs):
    assert summary(values_of(pairs), None, 50) == (24.4, 41.5, 49.0)


@pytest.mark.parametrize("pairs", [
    [("tt temp=-40", 61.2), ("tt temp=125", 63.8), ("ff_hot temp=-40", 58.7)],
    [("tt temp=125", 63.8), ("tt temp=-40", 61.2), ("ff_hot temp=-40", 58.7)],
])
def test_summary_over_min_takes_smallest_typical(pairs):
    assert summary(values_of(pairs), 45, None) == (58.7, 61.2, 63.8)


@pytest.mark.parametrize("pairs", [[("tt a", 1.190), ("tt b", 1.205)], [("tt b", 1.205), ("tt a", 1.190)]])
def test_summary_in_window_takes_farthest_from_middle(pairs):
    assert summary(values_of(pairs), 1.182, 1.218)[1] == 1.190


def test_summary_without_tt_has_no_typical():
    assert summary(values_of([("ss_cold", 2.0), ("ff_hot", 3.0)]), None, 5) == (2.0, None, 3.0)


# ------------------------------------------------------------------------------
# Model curve
# ------------------------------------------------------------------------------

def test_model_case_reads_known_pole():
    freq, psrr = read_model_psrr(CASES / "model_psrr" / "model_psrr.txt")

    assert freq[0] == 1 and freq[-1] == 1e7
    assert psrr[4] == pytest.approx(120 - 10 * np.log10(2), abs=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "no header"),
    (lambda lines: lines[:3] + [lines[3].replace("e+", "x+")] + lines[4:], "not a number"),
    (lambda lines: lines[:1] + lines[1:][::-1], "not increasing"),
    (lambda lines: lines[:2] + [lines[2] + " 1.0"] + lines[3:], "columns"),
])
def test_model_garbled_fails(tmp_path, edit, message):
    lines = (CASES / "model_psrr" / "model_psrr.txt").read_text().splitlines()
    (tmp_path / "model_psrr.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_model_psrr(tmp_path / "model_psrr.txt")


def test_model_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_model_psrr(tmp_path / "model_psrr.txt")


# ------------------------------------------------------------------------------
# Test-mode settling
# ------------------------------------------------------------------------------

TAU       = 5 * US
SELECT    = 10 * US
PHASE_END = 150 * US


def select_pass(precharge, node=1.2, kick=1.0, tau=TAU, select=SELECT):
    """The pin is driven to its precharge over the first 4 us, floats, and at the
    select jumps onto a node that is pulled towards it by kick and recovers with tau."""
    time = time_grid(PHASE_END, 0.02 * US, seed=3)
    pull = np.sign(precharge - node) * kick
    after = np.clip(time - select, 0, None)
    disturbance = np.where(time >= select, pull * np.exp(-after / tau), 0.0)
    vtest = np.where(time < 4 * US, precharge + (2.0 - precharge) * np.exp(-time / (0.2 * US)),
                     np.where(time < select, precharge, node + disturbance))
    signals = {"vtest": vtest, "vref": node + disturbance, "vreg": 2.4 - 0.5 * disturbance,
               "vbe": np.full(time.shape, 0.7), "vptat": np.full(time.shape, 0.54)}
    return time, signals, Phase("low" if precharge == 0 else "high", "vref", 0, PHASE_END / US, "vref", precharge)


@pytest.mark.parametrize("precharge", [0.0, 5.0])
def test_settle_time_of_exponential(precharge):
    time, signals, phase = select_pass(precharge)
    result = settling(time, signals, phase)

    assert result.settle_us == pytest.approx(TAU / US * np.log(1.0 / 5e-3), abs=0.05)
    assert result.final_v == pytest.approx(1.2, abs=1e-6)


def test_settle_time_follows_the_recovery():
    time, signals, phase = select_pass(0.0, tau=2 * TAU)
    assert settling(time, signals, phase).settle_us == pytest.approx(2 * TAU / US * np.log(200), abs=0.05)


def test_settle_from_the_select_not_the_phase():
    time, signals, phase = select_pass(0.0, select=30 * US)
    assert settling(time, signals, phase).settle_us == pytest.approx(TAU / US * np.log(200), abs=0.05)


# Each range ends where VTEST enters the 5 mV band, 5 mV short of 1.2 V. The peak
# falls by up to 3 mV before the first sample after the select.
@pytest.mark.parametrize("precharge, vref, vreg", [(0.0, (0.2, 1.195), (2.4025, 2.9)),
                                                   (5.0, (1.205, 2.2), (1.9, 2.3975))])
def test_extremes_while_settling_keep_their_sign(precharge, vref, vreg):
    time, signals, phase = select_pass(precharge)
    result = settling(time, signals, phase)

    assert (result.vref_low, result.vref_high) == pytest.approx(vref, abs=3e-3)
    assert (result.vreg_low, result.vreg_high) == pytest.approx(vreg, abs=3e-3)


def test_unsettled_pin_fails():
    time, signals, phase = select_pass(0.0, tau=40 * US)
    with pytest.raises(MeasureError, match="still"):
        settling(time, signals, phase)


def test_pin_never_precharged_fails():
    time, signals, phase = select_pass(0.0)
    signals["vtest"] = np.maximum(signals["vtest"], 0.3)
    with pytest.raises(MeasureError, match="never reaches its precharge"):
        settling(time, signals, phase)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_startup_of_exponential_with_overshoot():
    time = time_grid(120 * US, 0.02 * US, seed=5)
    rise = np.clip(time - 10 * US, 0, None)
    vref = 1.2 - 1.2 * np.exp(-rise / (4 * US)) * np.cos(rise / (2 * US))
    vreg = 2.4 + 0.6 * np.exp(-((time - 15 * US) / (2 * US)) ** 2)
    settle_us, over_pct, vreg_peak = startup_figures(time, vref, vreg)

    last = time[np.abs(vref - 1.2) > 0.012][-1]
    assert settle_us == pytest.approx(last / US, abs=0.05)
    assert over_pct == pytest.approx((vref.max() - 1.2) / 1.2 * 100, rel=1e-3)
    assert vreg_peak == pytest.approx(3.0, abs=1e-3)


def test_startup_unsettled_fails():
    time = time_grid(120 * US, 0.02 * US, seed=5)
    with pytest.raises(MeasureError, match="did not settle"):
        startup_figures(time, 1.2 * time / time[-1], np.full(time.shape, 2.4))
