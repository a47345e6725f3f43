# ------------------------------------------------------------------------------
# test_testmode.py: VREF shift and mux check over the test phases
# ------------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from conftest import ROOT, assert_measure_failed, figures, ripple, run_measure, time_grid, write_transient
from measure import MeasureError
from measure.files import Phase
from measure.testmode import mux_error, pin_error_mv, vref_shift_mv

US = 1e-6

PHASES    = (("idle", "none"), ("vbe", "vbe"), ("vptat", "vptat"), ("vref", "vref"), ("vreg", "vreg"),
             ("off", "none"))
PHASE_US  = 50
PRECHARGE = {"low": 0.0, "high": 5.0}
BASE_VREF = {"low": 1.2000, "high": 1.2010}
VBE, VPTAT, VREG = 0.65, 0.4, 2.4


def write_pass(folder, pass_name, shifts=None, pin_errors=None, vreg=VREG, current=30e-6):
    """One pass: VREF at its base plus a shift per phase, with a kick over each phase's first
    25 us that grows phase by phase.

    Every level follows its phase 0.5 us late, as the pin and the core answer a select edge.
    """
    shifts, pin_errors = shifts or {}, pin_errors or {}
    time = time_grid(len(PHASES) * PHASE_US * US, 0.1 * US, seed=len(pass_name))
    late = np.maximum(time - 0.5 * US, 0.0)
    index = np.minimum((late / (PHASE_US * US)).astype(int), len(PHASES) - 1)
    into_phase = late - index * PHASE_US * US

    vref = np.full(time.shape, BASE_VREF[pass_name])
    vtest = np.empty(time.shape)
    for number, (name, node) in enumerate(PHASES):
        here = index == number
        vref[here] += shifts.get(name, 0.0) + np.where(into_phase[here] < 25 * US, number * 1e-3, 0.0)
        level = {"none": PRECHARGE[pass_name] + 0.02, "vbe": VBE, "vptat": VPTAT, "vreg": vreg}
        vtest[here] = vref[here] if node == "vref" else level[node]
        vtest[here] += pin_errors.get(name, 0.0)

    extra = [("v(vtest)", vtest),
             ("v(vbe)", np.full(time.shape, VBE)),
             ("v(vptat)", np.full(time.shape, VPTAT))]
    write_transient(folder / f"testmode_{pass_name}.txt", time, vref + ripple(time, 1e-3),
                    np.full(time.shape, vreg), -current + ripple(time, 1e-6), extra)


def write_phases(folder):
    lines = []
    for pass_name in ("low", "high"):
        for number, (name, node) in enumerate(PHASES):
            start, end = number * PHASE_US, (number + 1) * PHASE_US
            lines.append(f"{pass_name} {name} {start} {end} {node} {PRECHARGE[pass_name]}")
    (folder / "phases.txt").write_text("\n".join(lines) + "\n")


def run_testmode(folder, low=None, high=None):
    write_phases(folder)
    write_pass(folder, "low", **(low or {}))
    write_pass(folder, "high", **(high or {}))
    return run_measure("testmode", folder)


# ------------------------------------------------------------------------------
# Shift
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [
    ({"vbe": 0.7e-3, "off": 0.3e-3}, {"vptat": -0.4e-3}),
    ({"vbe": -0.4e-3, "off": 0.3e-3}, {"vptat": 0.7e-3}),
    ({"vbe": -0.7e-3, "off": 0.3e-3}, {"vptat": 0.4e-3}),
    ({"vbe": 0.4e-3, "off": 0.3e-3}, {"vptat": -0.7e-3}),
])
def test_largest_shift_from_own_pass_reference(run_folder, low, high):
    result = run_testmode(run_folder, {"shifts": low}, {"shifts": high})

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(0.0, abs=0.01)),
                               ("vref_shift_mv", pytest.approx(0.7, abs=0.01))]


def test_no_shift_ignores_phase_start_kicks(run_folder):
    result = run_testmode(run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(0.0, abs=0.01)),
                               ("vref_shift_mv", pytest.approx(0.0, abs=0.01))]


def test_reference_is_first_none_phase():
    def measured(pass_name, vrefs):
        return [(Phase(pass_name, name, 0, 50, node, 0.0), {"vref": vref})
                for (name, node), vref in zip(PHASES, vrefs)]

    low = measured("low", [1.2000, 1.2002, 1.2001, 1.2000, 1.2000, 1.2009])
    high = measured("high", [1.2010, 1.2010, 1.2006, 1.2010, 1.2010, 1.2010])

    assert vref_shift_mv([low, high]) == pytest.approx(0.9, rel=1e-9)
    assert vref_shift_mv([high, low]) == pytest.approx(0.9, rel=1e-9)


def test_pass_without_none_phase_fails():
    measured = [(Phase("low", "vbe", 0, 50, "vbe", 0.0), {"vref": 1.2})]

    with pytest.raises(MeasureError, match="pass low has no phase with node none"):
        vref_shift_mv([measured])


# ------------------------------------------------------------------------------
# Mux check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("node, vtest, failed", [
    ("vbe", 0.654, False), ("vbe", 0.646, False), ("vbe", 0.656, True), ("vbe", 0.644, True),
    ("none", 0.09, False), ("none", -0.09, False), ("none", 0.11, True), ("none", -0.11, True),
])
def test_mux_limits(node, vtest, failed):
    phase = Phase("low", "sel", 0, 50, node, 0.0)

    assert (mux_error(phase, {"vtest": vtest, "vbe": 0.65}) is not None) == failed


def test_mux_error_names_pass_phase_and_voltages(run_folder):
    result = run_testmode(run_folder, high={"pin_errors": {"vref": 8e-3}})

    # the gap still prints, so its own row fails, and the shift is held back
    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(8.0, abs=0.05))]
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert lines[1].startswith("testmode: pass high, phase vref: vtest 1.209")
    assert lines[1].endswith(", vref 1.201 V")


def test_pin_left_off_precharge_fails(run_folder):
    result = run_testmode(run_folder, low={"pin_errors": {"off": 0.15}})

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(0.0, abs=0.01))]
    assert result.stdout.splitlines()[1:] == ["testmode: pass low, phase off: vtest 0.17 V, precharge 0 V"]


def test_small_pin_error_passes(run_folder):
    result = run_testmode(run_folder, low={"pin_errors": {"vptat": 4e-3}},
                          high={"pin_errors": {"idle": -0.1}})

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(4.0, abs=0.05)),
                               ("vref_shift_mv", pytest.approx(0.0, abs=0.01))]


@pytest.mark.parametrize("low, high", [
    ({"vbe": 3e-3}, {"vptat": -1e-3}),
    ({"vbe": -1e-3}, {"vptat": 3e-3}),
    ({"vreg": 1e-3}, {"vref": -3e-3}),
])
def test_pin_error_is_largest_gap_over_both_passes(run_folder, low, high):
    result = run_testmode(run_folder, {"pin_errors": low}, {"pin_errors": high})

    assert result.returncode == 0, result.stderr
    assert figures(result)[0] == ("pin_error_mv", pytest.approx(3.0, abs=0.05))


def test_pin_error_ignores_off_phases():
    off = (Phase("low", "off", 0, 50, "none", 0.0), {"vtest": 0.09})
    select = (Phase("low", "sel", 50, 100, "vbe", 0.0), {"vtest": 0.652, "vbe": 0.65})

    assert pin_error_mv([[off, select]]) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError):
        pin_error_mv([[off]])


# ------------------------------------------------------------------------------
# State and files
# ------------------------------------------------------------------------------

def test_latched_pass_is_refused(run_folder):
    result = run_testmode(run_folder, high={"vreg": 4.2, "current": 250e-6})

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert result.stdout.splitlines()[0].startswith("state: not working (pass high, phase idle: vreg 4.2 V")


def test_phase_beyond_run_fails(run_folder):
    write_phases(run_folder)
    with open(run_folder / "phases.txt", "a") as phases:
        phases.write("low late 300 340 none 0\n")
    write_pass(run_folder, "low")
    write_pass(run_folder, "high")

    result = run_measure("testmode", run_folder)

    assert_measure_failed(result, "testmode_low.txt: window 320 to 340 us lies outside the run")


def test_wrong_column_count_fails(run_folder):
    run_testmode(run_folder)
    path = run_folder / "testmode_high.txt"
    path.write_text("".join(" ".join(line.split()[:-1]) + "\n" for line in path.read_text().splitlines()))

    result = run_measure("testmode", run_folder)

    assert_measure_failed(result, "testmode_high.txt: header has 6 columns, expected 7")


def test_phases_with_gaps_between_them(run_folder):
    """Selects are dropped between phases, so a phase can end before the next one starts."""
    write_pass(run_folder, "low")
    write_pass(run_folder, "high")
    lines = []
    for pass_name in ("low", "high"):
        for number, (name, node) in enumerate(PHASES):
            start, end = number * PHASE_US, (number + 1) * PHASE_US - 4
            lines.append(f"{pass_name} {name} {start} {end} {node} {PRECHARGE[pass_name]}")
    (run_folder / "phases.txt").write_text("\n".join(lines) + "\n")

    result = run_measure("testmode", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(0.0, abs=0.01)),
                               ("vref_shift_mv", pytest.approx(0.0, abs=0.01))]


# ------------------------------------------------------------------------------
# Tester pins of the bench
# ------------------------------------------------------------------------------

TESTER  = ROOT / "benches" / "testmode_tester.spice"
KEY     = 0xA53C
SOURCES = ("tck", "tdi", "ten", "rst_n")


def load_tester():
    spec = importlib.util.spec_from_file_location("testmode_tester", ROOT / "benches" / "testmode_tester.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_tester(text):
    """Corners of each PWL source, (time_ns, level 0 or 1)."""
    sources, name = {}, None
    for line in text.splitlines():
        if line.startswith("V"):
            name = line.split()[1]
            sources[name] = []
        elif line.startswith("+ )"):
            assert line.split() == ["+", ")", "r=0"]
            name = None
        elif line.startswith("+") and name:
            tokens = line[1:].split()
            for time, level in zip(tokens[::2], tokens[1::2]):
                assert time.endswith("u") and level in ("0", "{vddl}")
                sources[name].append((round(float(time[:-1]) * 1000, 3), int(level != "0")))
    return sources


def level_at(corners, time):
    level = corners[0][1]
    for corner_time, corner_level in corners:
        if corner_time > time:
            break
        level = corner_level
    return level


def frames(sources):
    """Frames as the controller sees them: bits sampled on rising tck while ten is high."""
    tck = sources["tck"]
    rises = [time for (time, level), (_, before) in zip(tck[1:], tck) if level == 1 and before == 0]
    found, bits, start, reset_seen = [], [], None, False
    for rise in rises:
        sample = rise + 1
        if not level_at(sources["rst_n"], sample):
            reset_seen = True
            bits = []
            continue
        if level_at(sources["ten"], sample):
            start = start if bits else rise
            bits.append(level_at(sources["tdi"], sample))
        elif bits:
            found.append((start, bits, reset_seen))
            bits, reset_seen = [], False
    return found


def test_tester_file_is_current():
    assert TESTER.read_text() == load_tester().deck()


def test_tester_sources_repeat_each_pass():
    sources = read_tester(TESTER.read_text())

    assert sorted(sources) == sorted(SOURCES)
    for corners in sources.values():
        assert corners[0][0] == 0 and corners[-1][0] == 1_050_000
        assert corners[0][1] == corners[-1][1]
        assert [time for time, _ in corners] == sorted(time for time, _ in corners)


def test_tester_frames():
    found = frames(read_tester(TESTER.read_text()))

    def word(bits):
        return int("".join(map(str, bits)), 2)

    lengths = [len(bits) for _, bits, _ in found]
    assert lengths == [24, 24, 1, 24, 1, 24, 1, 24, 1, 12, 32]
    assert word(found[0][1]) >> 8 == KEY ^ 0x8000
    assert [word(found[index][1]) for index in (1, 3, 5, 7)] == [(KEY << 8) | node for node in (1, 2, 3, 4)]
    assert [start for start, _, _ in found[1:9:2]] == [156_052, 306_052, 456_052, 606_052]
    assert found[9][2] and word(found[10][1]) & 0xFFFFFF == (KEY << 8) | 1


def test_tester_changes_data_away_from_rising_tck():
    sources = read_tester(TESTER.read_text())
    rises = [time for (time, level), (_, before) in zip(sources["tck"][1:], sources["tck"])
             if level == 1 and before == 0]
    for name in ("tdi", "ten"):
        changes = [time for (time, level), (_, before) in zip(sources[name][1:], sources[name])
                   if level != before]
        assert min(abs(change - rise) for change in changes for rise in rises) >= 40
