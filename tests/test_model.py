# ------------------------------------------------------------------------------
# test_model.py: fits and figures of the Verilog-A model bench
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata
from measure import MeasureError, model, vectorfit

GRID = np.logspace(0, 9, 91)


def first_order_pair(freq):
    s = 2j * np.pi * freq
    return 2 * (1 + s / (2 * np.pi * 50e3)) / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)))


def resonance(freq, quality=2.0):
    s = 2j * np.pi * freq / (2 * np.pi * 1e6)
    return 1 / (1 + s / quality + s ** 2)


def section_response(params, prefix, freq):
    """The model's state equations for each section, solved at each frequency."""
    response = np.full(freq.shape, params[f"{prefix}_d"], dtype=complex)
    for number in range(1, model.SECTIONS + 1):
        w, sr, si = (params[f"{prefix}_{key}{number}"] for key in ("w", "sr", "si"))
        ar, ai = params[f"{prefix}_ar{number}"], params[f"{prefix}_ai{number}"]
        for index, s in enumerate(2j * np.pi * freq):
            states = np.linalg.solve(s / w * np.eye(2) - np.array([[sr, -si], [si, sr]]), [1, 0])
            response[index] += 2 * (ar * states[0] - ai * states[1])
    return response


# ------------------------------------------------------------------------------
# Rational fit
# ------------------------------------------------------------------------------

def test_fit_finds_two_real_poles():
    direct, poles, residues, error = vectorfit.best_fit(GRID, first_order_pair(GRID), model.SECTIONS)

    corners = sorted(abs(pole) / (2 * np.pi) for pole in poles)
    assert error < 0.01
    assert corners == pytest.approx([1e3, 2e6], rel=1e-3)
    assert all(pole.real < 0 and pole.imag == 0 for pole in poles)


def test_fit_finds_a_resonant_pair():
    direct, poles, residues, error = vectorfit.best_fit(GRID, resonance(GRID), model.SECTIONS)

    assert error < 0.01
    assert len(poles) == 1
    pole = poles[0]
    assert abs(pole) / (2 * np.pi) == pytest.approx(1e6, rel=1e-3)
    assert -pole.real / abs(pole) == pytest.approx(1 / (2 * 2.0), rel=1e-3)
    assert pole.imag > 0


def test_sections_reproduce_the_response():
    response = first_order_pair(GRID) * resonance(GRID)
    params, (direct, poles, residues), error = model.fit_response("core", GRID, response, 1e9)

    assert error < 0.05
    checked = GRID[::10]
    assert section_response(params, "core", checked) == pytest.approx(
        vectorfit.evaluate(checked, direct, poles, residues), rel=1e-6)
    assert np.abs(section_response(params, "core", checked) / response[::10]) == pytest.approx(1, abs=0.01)


def test_fit_refuses_a_zero_point():
    response = first_order_pair(GRID)
    response[40] = 0

    with pytest.raises(MeasureError, match="zero point"):
        vectorfit.fit(GRID, response, 4)


# ------------------------------------------------------------------------------
# PNP
# ------------------------------------------------------------------------------

TRUTH = {"pnp_lnis": -39.5, "pnp_xti": 4.0, "pnp_eg": 1.13, "pnp_n": 1.01, "pnp_tn1": 0.02, "pnp_tn2": -0.01,
         "pnp_iva": -1 / 150.0, "pnp_kf": 3.0, "pnp_tkf": 1.0, "pnp_lnbf": math.log(18.0), "pnp_xtb": 1.8,
         "pnp_lnise": -30.0, "pnp_ne": 2.0, "pnp_xtise": 2.0, "pnp_egise": 1.2}


def emitter_fed(params, emitter, kelvin):
    collector = 0.9 * emitter
    for _ in range(30):
        vbe = model.pnp_vbe(params, collector, kelvin)
        collector = emitter - model.pnp_base(params, collector, vbe, kelvin)
    return model.pnp_vbe(params, collector, kelvin), collector


def write_pnp(path, params):
    celsius = np.arange(-40, 126, 5.0)
    kelvin = celsius + model.KELVIN
    vbe, collector, base = [], [], []
    for current, units in zip(model.PNP_CURRENTS, model.PNP_UNITS):
        voltage, per_unit = emitter_fed(params, current / units, kelvin)
        vbe.append(voltage)
        collector.append(per_unit * units)
        base.append(current - per_unit * units)
    count = len(model.PNP_CURRENTS)
    names = (["temp-sweep"] + [f"v(e{n})" for n in range(1, count + 1)] + [f"i(vc{n})" for n in range(1, count + 1)]
             + [f"i(vb{n})" for n in range(1, count + 1)])
    write_wrdata(path, names, [celsius] + vbe + collector + base)


def test_pnp_fit_recovers_vbe_and_its_difference(tmp_path):
    write_pnp(tmp_path / "pnp_temp.txt", TRUTH)

    params, residual = model.fit_pnp(*model.pnp_table(tmp_path / "pnp_temp.txt"))

    assert residual < 1e-6
    for celsius in (-40.0, 27.0, 125.0):
        kelvin = celsius + model.KELVIN
        current = 2e-6 * kelvin / model.TREF
        truth = emitter_fed(TRUTH, current, kelvin)[0] - emitter_fed(TRUTH, current / 8, kelvin)[0]
        fitted = model.emitter_vbe(params, current, kelvin) - model.emitter_vbe(params, current / 8, kelvin)
        assert fitted == pytest.approx(truth, abs=3e-6)
        assert model.emitter_vbe(params, current, kelvin) == pytest.approx(emitter_fed(TRUTH, current, kelvin)[0], abs=5e-6)


def test_base_current_lowers_vbe_of_the_fed_unit():
    kelvin = np.array(233.15)
    ideal = TRUTH | {"pnp_lnbf": 50.0, "pnp_lnise": -200.0}

    lost = model.emitter_vbe(ideal, 2e-6, kelvin) - model.emitter_vbe(TRUTH, 2e-6, kelvin)
    collector = emitter_fed(TRUTH, 2e-6, kelvin)[1]
    assert lost == pytest.approx(-model.thermal_voltage(kelvin) * TRUTH["pnp_n"] * math.log(collector / 2e-6), rel=0.02)
    assert lost > 0


def test_pnp_currents_that_do_not_add_up_fail(tmp_path):
    write_pnp(tmp_path / "pnp_temp.txt", TRUTH)
    lines = (tmp_path / "pnp_temp.txt").read_text().splitlines()
    fields = lines[3].split()
    fields[9] = f"{2 * float(fields[9]):.8e}"
    lines[3] = " ".join(fields)
    (tmp_path / "pnp_temp.txt").write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match="do not add up"):
        model.pnp_table(tmp_path / "pnp_temp.txt")


def test_garbled_pnp_table_fails():
    with pytest.raises(MeasureError, match="pnp_temp.txt: line 4: not a number"):
        model.pnp_table(CASES / "model_garbled" / "pnp_temp.txt")


# ------------------------------------------------------------------------------
# Resistors and core
# ------------------------------------------------------------------------------

def test_quadratic_fit_recovers_coefficients():
    celsius = np.arange(-40, 126, 5.0)
    delta = celsius - 27
    values = 6600 * (1 - 0.25 * delta * 1e-3 + 1.5 * delta ** 2 * 1e-6)

    assert model.fit_quadratic(celsius, values) == pytest.approx((6600, -0.25, 1.5), rel=1e-6)


IDEAL = TRUTH | {"pnp_lnbf": 60.0, "pnp_lnise": -300.0, "pnp_iva": 0.0, "pnp_kf": 0.0, "pnp_n": 1.0,
                 "pnp_tn1": 0.0, "pnp_tn2": 0.0, "short_r": 6700.0, "short_tc1": 0.0, "short_tc2": 0.0,
                 "long_r": 1.1e5, "long_tc1": 0.0, "long_tc2": 0.0, "ota_vos": 0.0, "ota_vos1": 0.0, "ota_vos2": 0.0}


def test_core_current_is_delta_vbe_over_r2():
    current, _, _ = model.core(IDEAL, 27.0)

    assert current == pytest.approx(model.thermal_voltage(300.15) * math.log(8) / (4 * 6700), rel=1e-9)


def test_core_offset_adds_to_delta_vbe():
    base, _, _ = model.core(IDEAL, 27.0)
    raised, _, _ = model.core(IDEAL | {"ota_vos": 1e-3}, 27.0)

    assert raised - base == pytest.approx(1e-3 / (4 * 6700), rel=1e-6)


def test_core_vref_is_the_loaded_branch_c_voltage():
    current, _, vref = model.core(IDEAL, 27.0)
    r3, r4, r5 = 19 * 6700, 6700, 48 * 1.1e5
    emitter = 2 * current
    for _ in range(50):
        vbe2 = model.pnp_vbe(IDEAL, emitter, 300.15)
        emitter = 2 * current - (vbe2 + emitter * r3) / (r4 + r5)

    assert vref == pytest.approx(r5 / (r3 + r4 + r5) * (vbe2 + 2 * current * r3), abs=1e-9)
    assert vref == pytest.approx((vbe2 + emitter * r3) * r5 / (r4 + r5), abs=1e-9)


def test_output_resistance_adds_the_emitter_resistance_of_q2():
    current, _, _ = model.core(IDEAL, 27.0)
    r3, r4, r5 = 19 * 6700, 6700, 48 * 1.1e5
    emitter = 2 * current
    for _ in range(50):
        vbe2 = model.pnp_vbe(IDEAL, emitter, 300.15)
        emitter = 2 * current - (vbe2 + emitter * r3) / (r4 + r5)
    upper = r3 + r4 + model.thermal_voltage(300.15) / emitter

    assert model.output_resistance(IDEAL, 27.0) == pytest.approx(upper * r5 / (upper + r5), rel=1e-4)
    assert model.output_resistance(IDEAL, 27.0) > (r3 + r4) * r5 / (r3 + r4 + r5) * 1.03


# ------------------------------------------------------------------------------
# Idle test mux
# ------------------------------------------------------------------------------

MUX_COLUMNS = ["frequency", "i(vhold_vref)", "i(vhold_vreg)", "i(vhold_vbe)", "i(vhold_vptat)", "v(vdd)"]


def write_mux(path, currents, supply):
    freq = np.logspace(0, 9, 91)
    columns = [np.full(freq.shape, value, dtype=complex) for value in currents]
    write_wrdata(path, MUX_COLUMNS, [freq] + columns + [np.full(freq.shape, supply, dtype=complex)])
    return freq


def test_mux_currents_are_per_volt_of_the_pin(tmp_path):
    write_mux(tmp_path / "mux_ac.txt", (1e-12, 2e-12, -3e-12 + 1e-12j, 4e-12), 0.5)

    freq, currents = model.read_mux_currents(tmp_path / "mux_ac.txt")

    assert currents["vref"][0] == pytest.approx(2e-12, rel=1e-6)
    assert currents["vreg"][0] == pytest.approx(4e-12, rel=1e-6)
    assert currents["vbe"][0] == pytest.approx(-6e-12 + 2e-12j, rel=1e-6)
    assert currents["vptat"][0] == pytest.approx(8e-12, rel=1e-6)


def test_mux_without_supply_fails(tmp_path):
    write_mux(tmp_path / "mux_ac.txt", (1e-12, 1e-12, 1e-12, 1e-12), 0.0)

    with pytest.raises(MeasureError, match="no AC voltage"):
        model.read_mux_currents(tmp_path / "mux_ac.txt")


def test_garbled_mux_table_fails():
    with pytest.raises(MeasureError, match="mux_ac.txt: line 3: not a number"):
        model.read_mux_currents(CASES / "model_mux_garbled" / "mux_ac.txt")


def test_path_through_the_core_sums_each_node_with_its_sign():
    freq = np.logspace(0, 9, 91)
    currents = {"vref": np.full(91, 5e-12), "vreg": np.full(91, 7e-12), "vbe": np.full(91, 1e-12),
                "vptat": np.full(91, 2e-12 + 0j)}
    impedances = {"vbe": np.full(91, 1.25e5 + 0j), "vptat": np.full(91, -2e4 + 1e4j)}

    response = model.through_core(freq, currents, freq, impedances)

    assert response[0] == pytest.approx(1.25e-7 - 4e-8 + 2e-8j, rel=1e-9)


def test_path_through_the_core_needs_one_frequency_grid():
    freq = np.logspace(0, 9, 91)
    currents = {name: np.ones(91) for name in model.MUX_NAMES}
    impedances = {name: np.ones(91) for name in model.CORE_INJECTED}

    with pytest.raises(MeasureError, match="same frequencies"):
        model.through_core(freq, currents, np.logspace(0, 9, 90).tolist() + [2e9], impedances)


# ------------------------------------------------------------------------------
# Figures and inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_vref, circuit_vref", [((1.2015, 1.2000, 1.1990), (1.2000, 1.2008, 1.1990)),
                                                        ((1.2000, 1.2008, 1.1990), (1.2015, 1.2000, 1.1990))])
def test_vref_error_takes_the_largest_gap_either_way(model_vref, circuit_vref):
    celsius = (-40.0, 42.5, 125.0)

    assert model.vref_error_mv(celsius, model_vref, celsius, circuit_vref) == pytest.approx(1.5, rel=1e-9)


def test_vref_error_needs_one_temperature_grid():
    with pytest.raises(MeasureError, match="same temperatures"):
        model.vref_error_mv((-40.0, 125.0), (1.2, 1.2), (-40.0, 110.0), (1.2, 1.2))


def test_psrr_figures_of_a_first_order_path():
    freq = np.logspace(0, 8, 81)
    vref = 1e-3 / (1 + 1j * freq / 1e3)

    figures = model.psrr_figures(freq, vref, np.ones_like(vref))

    assert figures["psrr_100hz_db"] == pytest.approx(60.0432, abs=1e-3)
    assert figures["psrr_100khz_db"] == pytest.approx(100.0004, abs=1e-3)


def test_missing_mux_value_fails():
    with pytest.raises(MeasureError, match="no value for vptat"):
        model.read_values(CASES / "model_mux_missing" / "mux_ron.txt", model.MUX_NAMES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        model.read_values(tmp_path / "mux_ron.txt", model.MUX_NAMES)


def test_bench_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.model_run"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)

    assert result.returncode != 0
    assert "vref_error_mv" not in result.stdout
    assert result.stderr.startswith("model:")
