# ------------------------------------------------------------------------------
# test_testmode.py: VREF shift, excursion and mux checks of the test phases
# ------------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from conftest import ROOT, assert_measure_failed, figures, ripple, run_measure, time_grid, write_transient, write_wrdata
from measure import MeasureError
from measure.files import Phase
from measure.testmode import (conducting, edge_window, excursion, gate_overlap_ns, longest_overlap, mux_error,
                              pin_error_mv, select_edges, vref_excursion_mv, vref_shift_mv)

US = 1e-6

PHASES    = (("idle", "none"), ("vbe", "vbe"), ("vptat", "vptat"), ("vref", "vref"), ("vreg", "vreg"),
             ("off", "none"))
PHASE_US  = 50
PRECHARGE = {"low": 0.0, "high": 5.0}
BASE_VREF = {"low": 1.2000, "high": 1.2010}
VBE, VPTAT, VREG = 0.65, 0.4, 2.4
VDDL, VDD = 1.8, 5.0
SELECT    = {"vref": "tsel0", "vreg": "tsel1", "vbe": "tsel2", "vptat": "tsel3"}


def write_pass(folder, pass_name, shifts=None, pin_errors=None, vreg=VREG, current=30e-6, bump=None):
    """One pass: VREF at its base plus a shift per phase, with a kick over each phase's first
    25 us that grows phase by phase, and bump = (phase, us into it, volts) on top for 0.1 us.

    Every level follows its phase 0.5 us late, as the pin and the core answer a select edge.
    Each node's select is high from 0.2 us into its phase until 2 us before its end, and
    its gate conducts from 10 us into the phase until the select falls.
    """
    shifts, pin_errors = shifts or {}, pin_errors or {}
    time = time_grid(len(PHASES) * PHASE_US * US, 0.1 * US, seed=len(pass_name))
    late = np.maximum(time - 0.5 * US, 0.0)
    index = np.minimum((late / (PHASE_US * US)).astype(int), len(PHASES) - 1)
    into_phase = late - index * PHASE_US * US

    vref = np.full(time.shape, BASE_VREF[pass_name])
    vtest = np.empty(time.shape)
    selects = {name: np.zeros(time.shape) for name in SELECT.values()}
    gates = {f"{kind}_{node}": np.full(time.shape, level) for node in SELECT
             for kind, level in (("en", 0.0), ("enb", VDD))}
    for number, (name, node) in enumerate(PHASES):
        here = index == number
        vref[here] += shifts.get(name, 0.0) + np.where(into_phase[here] < 25 * US, number * 1e-3, 0.0)
        level = {"none": PRECHARGE[pass_name] + 0.02, "vbe": VBE, "vptat": VPTAT, "vreg": vreg}
        vtest[here] = vref[here] if node == "vref" else level[node]
        vtest[here] += pin_errors.get(name, 0.0)
        if node != "none":
            start, end = number * PHASE_US * US, (number + 1) * PHASE_US * US
            selects[SELECT[node]][(time > start + 0.2 * US) & (time < end - 2 * US)] = VDDL
            closed = (time > start + 10 * US) & (time < end - 2 * US)
            gates[f"en_{node}"][closed] = VDD
            gates[f"enb_{node}"][closed] = 0.0
        if bump and bump[0] == name:
            start = number * PHASE_US * US + bump[1] * US
            vref[(time >= start) & (time <= start + 0.1 * US)] += bump[2]

    extra = [("v(vtest)", vtest),
             ("v(vbe)", np.full(time.shape, VBE)),
             ("v(vptat)", np.full(time.shape, VPTAT))] + [(f"v({name})", values) for name, values in selects.items()]
    write_transient(folder / f"testmode_{pass_name}.txt", time, vref + ripple(time, 1e-3),
                    np.full(time.shape, vreg), -current + ripple(time, 1e-6), extra)
    write_wrdata(folder / f"testmode_gates_{pass_name}.txt", ["time", "v(vdd)"] + list(gates),
                 [time, np.full(time.shape, VDD)] + list(gates.values()))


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


FIGURES = ["pin_error_mv", "gate_overlap_ns", "vref_shift_mv", "vref_excursion_mv"]


def named(result):
    return dict(figures(result))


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
    assert [name for name, _ in figures(result)] == FIGURES
    assert named(result)["pin_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert named(result)["vref_shift_mv"] == pytest.approx(0.7, abs=0.01)


def test_no_shift_ignores_phase_start_kicks(run_folder):
    result = run_testmode(run_folder)

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == FIGURES
    assert named(result)["pin_error_mv"] == pytest.approx(0.0, abs=0.01)
    assert named(result)["vref_shift_mv"] == pytest.approx(0.0, abs=0.01)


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

    # the gap still prints, so its own row fails, and the shift and excursion are held back
    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(8.0, abs=0.05)),
                               ("gate_overlap_ns", pytest.approx(0.0, abs=1e-9))]
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert lines[2].startswith("testmode: pass high, phase vref: vtest 1.209")
    assert lines[2].endswith(", vref 1.201 V")


def test_pin_left_off_precharge_fails(run_folder):
    result = run_testmode(run_folder, low={"pin_errors": {"off": 0.15}})

    assert result.returncode == 0, result.stderr
    assert figures(result) == [("pin_error_mv", pytest.approx(0.0, abs=0.01)),
                               ("gate_overlap_ns", pytest.approx(0.0, abs=1e-9))]
    assert result.stdout.splitlines()[2:] == ["testmode: pass low, phase off: vtest 0.17 V, precharge 0 V"]


def test_small_pin_error_passes(run_folder):
    result = run_testmode(run_folder, low={"pin_errors": {"vptat": 4e-3}},
                          high={"pin_errors": {"idle": -0.1}})

    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result)] == FIGURES
    assert named(result)["pin_error_mv"] == pytest.approx(4.0, abs=0.05)
    assert named(result)["vref_shift_mv"] == pytest.approx(0.0, abs=0.01)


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
# Excursion after select edges
# ------------------------------------------------------------------------------

def select_run(bumps, settle_us=0.0, end_us=200.0, vtest_ripple=0.0):
    """VREF at 1.2 V with bumps of (us, volts, width_us), a select from 20 to 120 us,
    and VTEST stepping to 1.2 V at 20.5 us, or settling there with a time constant
    of settle_us, with a ripple of vtest_ripple volts peak at 100 kHz."""
    time = np.arange(0, end_us + 0.025, 0.05) * US
    tsel = np.where((time > 20 * US) & (time < 120 * US), 1.8, 0.0)
    after = np.maximum(time - 20.5 * US, 0.0)
    rise = 1 - np.exp(-after / (settle_us * US)) if settle_us else np.ones(time.shape)
    vtest = np.where(time < 20.5 * US, 0.0, 1.2 * rise) + ripple(time, vtest_ripple)
    vref = np.full(time.shape, 1.2)
    for at, volts, width in bumps:
        vref[(time >= at * US) & (time <= (at + width) * US)] += volts
    return time, vref, vtest, {"tsel0": tsel, "tsel1": np.zeros(time.shape)}


def test_select_edges_both_ways():
    time, _, _, selects = select_run([])

    assert select_edges(time, selects) == pytest.approx([20 * US, 120 * US], abs=0.05 * US)


def test_no_select_edge_fails():
    time = np.arange(0, 100) * US

    with pytest.raises(MeasureError, match="no select ever rises"):
        select_edges(time, {"tsel0": np.zeros(time.shape)})


@pytest.mark.parametrize("vtest_ripple", [0.0, 0.6e-3])
def test_window_ends_when_vtest_settles(vtest_ripple):
    time, _, vtest, _ = select_run([], vtest_ripple=vtest_ripple)

    # a step of 1.2 V at 20.5 us: its mean over the 10 us before is within 0.1 mV
    # of 1.2 V from 30.5 us less 10 us x 0.1 mV / 1.2 V, whatever the ripple
    start, end = edge_window(time, vtest, 20 * US, 120 * US)
    assert start == 20 * US
    assert end == pytest.approx(30.5 * US, abs=0.06 * US)


def test_window_follows_a_slow_vtest():
    time, _, vtest, _ = select_run([], settle_us=5)

    # 1.2 exp(-t/5 us) passes 0.1 mV at 5 ln 12000 = 47 us, and its mean some 5 us later
    _, end = edge_window(time, vtest, 20 * US, 120 * US)
    assert 20.5 + 47 < end / US < 20.5 + 47 + 10


def test_window_lasts_a_ripple_period_after_a_deselect():
    time, _, vtest, _ = select_run([])

    assert edge_window(time, vtest, 120 * US, 200 * US) == (120 * US, pytest.approx(130 * US))


def test_window_stops_at_the_next_edge():
    time, _, vtest, _ = select_run([], settle_us=30)

    assert edge_window(time, vtest, 20 * US, 40 * US) == (20 * US, 40 * US)


@pytest.mark.parametrize("inside, after_deselect, expected", [
    (-7e-3, 4e-3, 7.0), (-3e-3, 6e-3, 6.0), (7e-3, -4e-3, 7.0), (3e-3, -6e-3, 6.0),
])
def test_excursion_counts_bumps_inside_windows_only(inside, after_deselect, expected):
    # before the first edge, after VTEST has settled, and after a deselect's ripple period
    outside = [(10, -11e-3, 0.2), (40, 9e-3, 0.2), (135, 10e-3, 0.2)]
    time, vref, vtest, selects = select_run([(25, inside, 1), (125, after_deselect, 1)] + outside)
    edges = select_edges(time, selects)

    assert excursion(time, vref, vtest, edges, 1.2) * 1e3 == pytest.approx(expected, rel=1e-6)


def test_slow_vtest_keeps_the_window_open():
    time, vref, vtest, selects = select_run([(60, 8e-3, 0.2)], settle_us=5)

    # VTEST is still 5 mV from 1.2 V at 48 us
    assert excursion(time, vref, vtest, select_edges(time, selects), 1.2) * 1e3 == pytest.approx(8.0, rel=1e-6)
    time, vref, vtest, selects = select_run([(60, 8e-3, 0.2)])
    assert excursion(time, vref, vtest, select_edges(time, selects), 1.2) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("low, high, expected", [
    (("vref", 3, 9e-3), ("vbe", 3, -4e-3), 9.0),
    (("vref", 3, -4e-3), ("vbe", 3, 9e-3), 9.0),
])
def test_excursion_is_largest_over_both_passes(run_folder, low, high, expected):
    result = run_testmode(run_folder, {"bump": low}, {"bump": high})

    # the bump lands on the phase's own kick (phase number in mV) and the 1 mV ripple
    number = {name: index for index, (name, _) in enumerate(PHASES)}
    kick = max(number[low[0]] * 1e-3 + low[2], number[high[0]] * 1e-3 + high[2], key=abs)
    assert result.returncode == 0, result.stderr
    assert named(result)["vref_excursion_mv"] == pytest.approx(abs(kick) * 1e3, abs=1.05)
    assert named(result)["vref_excursion_mv"] >= expected


def test_pass_without_select_fails(run_folder):
    run_testmode(run_folder)
    path = run_folder / "testmode_low.txt"
    lines = path.read_text().splitlines()
    zeroed = [lines[0]] + [" ".join(line.split()[:7] + ["0"] * 4) for line in lines[1:]]
    path.write_text("\n".join(zeroed) + "\n")

    result = run_measure("testmode", run_folder)

    assert_measure_failed(result, "pass low: no select ever rises")


# ------------------------------------------------------------------------------
# Gates conducting together
# ------------------------------------------------------------------------------

def gate_run(en_spans, enb_spans):
    """en at 5 V and enb at 0 V inside their (start_us, end_us) spans, VDD 5 V."""
    time = np.arange(0, 100.0005, 0.001) * US
    en = np.zeros(time.shape)
    enb = np.full(time.shape, 5.0)
    for start, end in en_spans:
        en[(time >= start * US) & (time <= end * US)] = 5.0
    for start, end in enb_spans:
        enb[(time >= start * US) & (time <= end * US)] = 0.0
    return time, en, enb


def test_conducting_from_either_device():
    time, en, enb = gate_run([(10, 20)], [(15, 30)])

    spans = conducting(time, np.full(time.shape, 5.0), en, enb)
    assert spans == [(pytest.approx(10 * US, abs=1e-9), pytest.approx(30 * US, abs=1e-9))]


def test_enb_threshold_follows_vdd():
    time = np.arange(0, 10.0005, 0.001) * US
    vdd = np.full(time.shape, 3.0)

    # 2.6 V is within 0.5 V of a 3.0 V rail, 2.4 V is not
    assert conducting(time, vdd, np.zeros(time.shape), np.full(time.shape, 2.6)) == []
    assert conducting(time, vdd, np.zeros(time.shape), np.full(time.shape, 2.4)) != []


@pytest.mark.parametrize("first, second, expected_ns", [
    ([(10, 20.03)], [(20, 30)], 30), ([(20, 30)], [(10, 20.03)], 30),
    ([(10, 20)], [(20.01, 30)], 0), ([(10, 20.2)], [(20.1, 20.15)], 50),
])
def test_longest_overlap_of_two_gates(first, second, expected_ns):
    gates = {"vref": first, "vreg": second, "vbe": [(50, 60)], "vptat": []}
    spans = {name: [(start * US, end * US) for start, end in runs] for name, runs in gates.items()}

    assert longest_overlap(spans) * 1e9 == pytest.approx(expected_ns, abs=1e-6)


def test_overlap_through_enb_only():
    time, en_a, enb_a = gate_run([(10, 20)], [])
    _, en_b, enb_b = gate_run([], [(19.96, 30)])
    _, en_c, enb_c = gate_run([(40, 50)], [(40, 50)])
    vdd = np.full(time.shape, 5.0)
    signals = {"vdd": vdd, "en_vref": en_a, "enb_vref": enb_a, "en_vreg": en_b, "enb_vreg": enb_b,
               "en_vbe": en_c, "enb_vbe": enb_c, "en_vptat": en_c, "enb_vptat": enb_c}

    # vref and vreg overlap 40 ns, but vbe and vptat conduct together for 10 us
    assert gate_overlap_ns([("low", time, signals)]) == pytest.approx(10_000, abs=2)
    signals["en_vptat"], signals["enb_vptat"] = gate_run([(60, 70)], [(60, 70)])[1:]
    assert gate_overlap_ns([("low", time, signals)]) == pytest.approx(40, abs=2)


def test_gate_that_never_conducts_fails():
    time, en, enb = gate_run([(10, 20)], [(10, 20)])
    idle = np.zeros(time.shape)
    signals = {"vdd": np.full(time.shape, 5.0)}
    for node in ("vref", "vreg", "vbe", "vptat"):
        signals[f"en_{node}"], signals[f"enb_{node}"] = en, enb
    signals["en_vbe"], signals["enb_vbe"] = idle, np.full(time.shape, 5.0)

    with pytest.raises(MeasureError, match="pass high: the vbe gate never conducts"):
        gate_overlap_ns([("high", time, signals)])


def test_overlapping_gates_in_the_bench_files(run_folder):
    write_phases(run_folder)
    write_pass(run_folder, "low")
    write_pass(run_folder, "high")
    path = run_folder / "testmode_gates_high.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    # en_vbe (column 6) also high from 45 to 45.2 us, when no other gate conducts,
    # and en_vptat (column 8) from 170 to 172 us, while the vref gate conducts
    for row in rows:
        time = float(row[0])
        if 45e-6 <= time <= 45.2e-6:
            row[6] = "5.0"
        if 170e-6 <= time <= 172e-6:
            row[8] = "5.0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")

    result = run_measure("testmode", run_folder)

    assert result.returncode == 0, result.stderr
    # the samples lie up to 0.15 us apart, and each edge is interpolated between two of them
    assert named(result)["gate_overlap_ns"] == pytest.approx(2000, abs=300)


def test_missing_gates_file_fails(run_folder):
    run_testmode(run_folder)
    (run_folder / "testmode_gates_low.txt").unlink()

    result = run_measure("testmode", run_folder)

    assert_measure_failed(result, "testmode_gates_low.txt: missing file")


def test_garbled_gates_file_fails(run_folder):
    run_testmode(run_folder)
    path = run_folder / "testmode_gates_high.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    result = run_measure("testmode", run_folder)

    assert_measure_failed(result, "testmode_gates_high.txt: line 41: not a number")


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

    assert_measure_failed(result, "testmode_high.txt: header has 10 columns, expected 11")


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
    assert [name for name, _ in figures(result)] == FIGURES
    assert named(result)["vref_shift_mv"] == pytest.approx(0.0, abs=0.01)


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
    assert lengths == [24, 24, 1, 24, 1, 24, 1, 24, 1, 24, 24, 12, 32]
    assert word(found[0][1]) >> 8 == KEY ^ 0x8000
    assert [word(found[index][1]) for index in (1, 3, 5, 7)] == [(KEY << 8) | node for node in (1, 2, 3, 4)]
    assert [start for start, _, _ in found[1:9:2]] == [156_052, 306_052, 456_052, 606_052]

    # VREF then VREG with no frame between them, then rst_n inside the next frame
    assert [word(found[index][1]) for index in (9, 10)] == [(KEY << 8) | 1, (KEY << 8) | 2]
    assert found[11][2] and not found[10][2]
    assert word(found[12][1]) & 0xFFFFFF == (KEY << 8) | 1


def rises_and_falls(corners):
    rises = [time for (time, level), (_, before) in zip(corners[1:], corners) if level == 1 and before == 0]
    falls = [time for (time, level), (_, before) in zip(corners[1:], corners) if level == 0 and before == 1]
    return rises, falls


def test_tester_runts_in_the_swap_break():
    sources = read_tester(TESTER.read_text())
    rises, falls = rises_and_falls(sources["tck"])

    # the frame end of the VREG frame at 806 us and four runts within one period,
    # each corner 2 ns after the edge starts
    frame_end = 806_000 + 24 * 100 + 50 + 2
    burst = [rise for rise in rises if frame_end < rise < frame_end + 100]
    assert len(burst) == 4
    for rise in [frame_end] + burst:
        width = min(fall for fall in falls if fall > rise) - rise
        assert width == pytest.approx(5, abs=0.01)

    # no other tck edge until the rst_n frame
    assert not [rise for rise in rises if frame_end + 100 <= rise < 896_500]


def test_tester_changes_data_away_from_rising_tck():
    sources = read_tester(TESTER.read_text())
    rises = [time for (time, level), (_, before) in zip(sources["tck"][1:], sources["tck"])
             if level == 1 and before == 0]
    for name in ("tdi", "ten"):
        changes = [time for (time, level), (_, before) in zip(sources[name][1:], sources[name])
                   if level != before]
        assert min(abs(change - rise) for change in changes for rise in rises) >= 40
