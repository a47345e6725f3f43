# ------------------------------------------------------------------------------
# model.py: parameters of the Verilog-A model from its block runs
# ------------------------------------------------------------------------------

import math

import numpy as np

from . import MeasureError
from .files import COMPLEX, REAL, read_table, read_values
from .psrr import at_frequency, psrr_db
from .vectorfit import best_fit

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15
TREF      = 300.15

# Units of the PNP block: emitter current of each source and units it feeds
PNP_CURRENTS = (0.125e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 2e-6)
PNP_UNITS    = (1, 1, 1, 1, 1, 1, 1, 8)

# Core resistors in units of the short and long resistor
SHORT_UNITS = {"r2": 4, "r3": 19, "r4": 1, "r_ptat": 40}
LONG_UNITS  = {"r5": 48}

SECTIONS        = 8
FIT_LIMIT_DB    = 1.0
PNP_LIMIT_V     = 50e-6
MUX_NAMES       = ("vref", "vreg", "vbe", "vptat")
CORE_INJECTED   = ("vbe", "vptat")
PSRR_FIGURES    = (("psrr_100hz_db", 100.0), ("psrr_100khz_db", 100e3))


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_sweep(path, count):
    """A temperature sweep with count vectors."""
    return read_table(path, (REAL,) * (count + 1), order="increasing")


def read_response(path):
    return read_table(path, (REAL, COMPLEX), order="increasing")


def read_mux_currents(path):
    """Current that the idle mux injects into each held node, per volt of its VDD pin."""
    freq, *columns = read_table(path, (REAL,) + (COMPLEX,) * (len(MUX_NAMES) + 1), order="increasing")
    supply = columns[-1]
    if np.any(supply == 0):
        raise MeasureError(f"{path}: no AC voltage at the mux's VDD pin")
    return freq, {name: current / supply for name, current in zip(MUX_NAMES, columns)}


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

def levenberg(residual, start, iterations=300):
    """Levenberg-Marquardt with a forward-difference Jacobian."""
    params = np.array(start, float)
    error = residual(params).ravel()
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, params.size))
        for index in range(params.size):
            step = 1e-6 * max(abs(params[index]), 1.0)
            trial = params.copy()
            trial[index] += step
            jacobian[:, index] = (residual(trial).ravel() - error) / step
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ error
        while True:
            change = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient, rcond=None)[0]
            trial = params + change
            trial_error = residual(trial).ravel()
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-15 * cost
                params, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-12)
                break
            damping *= 4
            if damping > 1e12:
                return params
        if converged:
            break
    return params


# ------------------------------------------------------------------------------
# PNP
# ------------------------------------------------------------------------------

PNP_VBE_NAMES  = ("pnp_lnis", "pnp_xti", "pnp_eg", "pnp_n", "pnp_tn1", "pnp_tn2", "pnp_iva", "pnp_kf", "pnp_tkf")
PNP_VBE_START  = (-40.0, 3.0, 1.12, 1.0, 0.0, 0.0, 0.0, 1.0, 0.0)
PNP_BASE_NAMES = ("pnp_lnbf", "pnp_xtb", "pnp_lnise", "pnp_ne", "pnp_xtise", "pnp_egise")
PNP_BASE_START = (3.0, 1.5, -35.0, 1.6, 3.0, 1.1)


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def pnp_vbe(params, collector, kelvin):
    """VBE of one unit at a collector current, as the model computes it."""
    delta = kelvin - TREF
    vt = thermal_voltage(kelvin)
    n = params["pnp_n"] * (1 + params["pnp_tn1"] * delta * 1e-3 + params["pnp_tn2"] * delta ** 2 * 1e-6)
    lnis = params["pnp_lnis"] + params["pnp_xti"] * np.log(kelvin / TREF) + params["pnp_eg"] / (n * vt) * (kelvin / TREF - 1)
    knee = params["pnp_kf"] * 1e3 * (1 + params["pnp_tkf"] * delta * 1e-3)
    vbe = np.full(np.broadcast(collector, kelvin).shape, 0.7)
    for _ in range(8):
        vbe = n * vt * (np.log(collector) - lnis - np.log(1 - vbe * params["pnp_iva"]) + np.log(1 + knee * collector))
    return vbe


def pnp_base(params, collector, vbe, kelvin):
    vt = thermal_voltage(kelvin)
    ratio = kelvin / TREF
    ideal = collector / np.exp(params["pnp_lnbf"]) / ratio ** params["pnp_xtb"]
    recombination = (np.exp(params["pnp_lnise"]) * ratio ** params["pnp_xtise"]
                     * np.exp(params["pnp_egise"] / (params["pnp_ne"] * vt) * (ratio - 1) + vbe / (params["pnp_ne"] * vt)))
    return ideal + recombination


def emitter_vbe(params, emitter, kelvin):
    """VBE of one unit fed at its emitter, base current included."""
    collector = 0.9 * emitter
    for _ in range(6):
        collector = emitter - pnp_base(params, collector, pnp_vbe(params, collector, kelvin), kelvin)
    return pnp_vbe(params, collector, kelvin)


def pnp_table(path):
    columns = read_sweep(path, 3 * len(PNP_CURRENTS))
    count = len(PNP_CURRENTS)
    kelvin = columns[0] + KELVIN
    vbe = np.array(columns[1:1 + count]).T
    collector = np.array(columns[1 + count:1 + 2 * count]).T
    base = np.array(columns[1 + 2 * count:]).T
    emitter = collector + base
    expected = np.array(PNP_CURRENTS)
    if np.any(np.abs(emitter - expected) > 1e-3 * expected) or np.any(collector <= 0) or np.any(base <= 0):
        raise MeasureError(f"{path}: terminal currents do not add up to the emitter sources")
    return kelvin, vbe, collector, base


def fit_pnp(kelvin, vbe, collector, base):
    """Collector law and base current of one unit; the eight-unit source counts per unit."""
    units = np.array(PNP_UNITS, float)
    kelvin = np.repeat(np.asarray(kelvin)[:, None], len(units), axis=1)
    collector, base = collector / units, base / units

    def vbe_error(values):
        return pnp_vbe(dict(zip(PNP_VBE_NAMES, values)), collector, kelvin) - vbe

    params = dict(zip(PNP_VBE_NAMES, levenberg(vbe_error, PNP_VBE_START)))
    residual = float(np.max(np.abs(vbe_error([params[name] for name in PNP_VBE_NAMES]))))
    if not residual < PNP_LIMIT_V:
        raise MeasureError(f"the PNP fit leaves {residual * 1e6:.3g} uV of VBE, over {PNP_LIMIT_V * 1e6:.3g} uV")

    def base_error(values):
        trial = params | dict(zip(PNP_BASE_NAMES, values))
        return np.log(pnp_base(trial, collector, vbe, kelvin) / base)

    params |= dict(zip(PNP_BASE_NAMES, levenberg(base_error, PNP_BASE_START)))
    return params, residual


# ------------------------------------------------------------------------------
# Resistors and OTA
# ------------------------------------------------------------------------------

def fit_quadratic(celsius, values):
    """value = v0 (1 + tc1 dT 1e-3 + tc2 dT^2 1e-6), dT in K from 27 C."""
    delta = np.asarray(celsius) + KELVIN - TREF
    c2, c1, c0 = np.polyfit(delta, values, 2)
    if c0 == 0:
        raise MeasureError("a quadratic fit with no value at 27 C")
    return c0, c1 / c0 * 1e3, c2 / c0 * 1e6


def resistor_params(path):
    celsius, short, long = read_sweep(path, 2)
    if np.any(short <= 0) or np.any(long <= 0):
        raise MeasureError(f"{path}: a resistance that is not positive")
    params = {}
    for prefix, values in (("short", short), ("long", long)):
        params[f"{prefix}_r"], params[f"{prefix}_tc1"], params[f"{prefix}_tc2"] = fit_quadratic(celsius, values)
    return params


def ota_params(path):
    celsius, offset, gain = read_sweep(path, 2)
    if np.any(gain <= 0):
        raise MeasureError(f"{path}: OTA gain that is not positive")
    delta = celsius + KELVIN - TREF
    c2, c1, c0 = np.polyfit(delta, offset, 2)
    return {"ota_vos": c0, "ota_vos1": c1 * 1e3, "ota_vos2": c2 * 1e6}, float(np.min(gain))


# ------------------------------------------------------------------------------
# Core equations
# ------------------------------------------------------------------------------

def resistors(params, kelvin):
    delta = kelvin - TREF
    short = params["short_r"] * (1 + params["short_tc1"] * delta * 1e-3 + params["short_tc2"] * delta ** 2 * 1e-6)
    long = params["long_r"] * (1 + params["long_tc1"] * delta * 1e-3 + params["long_tc2"] * delta ** 2 * 1e-6)
    values = {name: count * short for name, count in SHORT_UNITS.items()}
    values |= {name: count * long for name, count in LONG_UNITS.items()}
    return values


def core(params, celsius):
    """Branch current, VBE of Q0 and VREF, as the Verilog-A model has them."""
    kelvin = np.asarray(celsius, float) + KELVIN
    delta = kelvin - TREF
    r = resistors(params, kelvin)
    offset = params["ota_vos"] + params["ota_vos1"] * delta * 1e-3 + params["ota_vos2"] * delta ** 2 * 1e-6

    current = thermal_voltage(kelvin) * math.log(8) / r["r2"]
    for _ in range(6):
        current = (emitter_vbe(params, current, kelvin) - emitter_vbe(params, current / 8, kelvin) + offset) / r["r2"]

    emitter = branch_c(params, current, kelvin, r)
    vref = (emitter_vbe(params, emitter, kelvin) + emitter * r["r3"]) * r["r5"] / (r["r4"] + r["r5"])
    return current, emitter_vbe(params, current, kelvin), vref


def branch_c(params, current, kelvin, r):
    """Emitter current of Q2, the rest of 2 I flowing in R4 + R5."""
    tail = r["r4"] + r["r5"]
    emitter = 2 * current
    for _ in range(6):
        emitter = (2 * current - emitter_vbe(params, emitter, kelvin) / tail) / (1 + r["r3"] / tail)
    return emitter


def output_resistance(params, celsius):
    """R5 against R3 + R4 and the emitter resistance of Q2, as the model has it."""
    kelvin = np.asarray(celsius, float) + KELVIN
    r = resistors(params, kelvin)
    current, _, _ = core(params, celsius)
    emitter = branch_c(params, current, kelvin, r)
    emitter_r = (emitter_vbe(params, 1.001 * emitter, kelvin) - emitter_vbe(params, emitter, kelvin)) / (1e-3 * emitter)
    upper = r["r3"] + r["r4"] + emitter_r
    return upper * r["r5"] / (upper + r["r5"])


# ------------------------------------------------------------------------------
# Rejection path
# ------------------------------------------------------------------------------

def section_params(prefix, direct, poles, residues):
    """Pole pairs as the model's sections: magnitude, scaled pole and residue."""
    if len(poles) > SECTIONS:
        raise MeasureError(f"{prefix}: {len(poles)} poles, the model has {SECTIONS} sections")
    params = {f"{prefix}_d": direct}
    for index in range(SECTIONS):
        number = index + 1
        if index < len(poles):
            pole, residue = poles[index], residues[index]
            magnitude = abs(pole)
            real_pole = pole.imag == 0
            residue = residue.real / 2 if real_pole else residue
            params |= {f"{prefix}_w{number}": magnitude, f"{prefix}_sr{number}": pole.real / magnitude,
                       f"{prefix}_si{number}": pole.imag / magnitude,
                       f"{prefix}_ar{number}": residue.real / magnitude, f"{prefix}_ai{number}": residue.imag / magnitude}
        else:
            params |= {f"{prefix}_w{number}": 1.0, f"{prefix}_sr{number}": -1.0, f"{prefix}_si{number}": 0.0,
                       f"{prefix}_ar{number}": 0.0, f"{prefix}_ai{number}": 0.0}
    return params


def through_core(freq, currents, freq_core, impedances):
    """VREF per volt of VDD from the mux's current into the core's own nodes."""
    if len(freq) != len(freq_core) or np.any(np.abs(np.asarray(freq) / np.asarray(freq_core) - 1) > 1e-6):
        raise MeasureError("the mux and core runs were not swept over the same frequencies")
    return sum(currents[name] * impedances[name] for name in CORE_INJECTED)


def fit_response(prefix, freq, response, top_hz):
    keep = freq <= top_hz
    direct, poles, residues, error = best_fit(freq[keep], response[keep], SECTIONS)
    if not error <= FIT_LIMIT_DB:
        raise MeasureError(f"{prefix}: the rational fit is {error:.3g} dB off, over {FIT_LIMIT_DB} dB")
    return section_params(prefix, direct, poles, residues), (direct, poles, residues), error


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def vref_error_mv(celsius_model, vref_model, celsius_circuit, vref_circuit):
    """Largest VREF gap at the circuit's temperatures, which the model grid must hold."""
    celsius_model, celsius_circuit = np.asarray(celsius_model), np.asarray(celsius_circuit)
    if len(celsius_model) != len(celsius_circuit) or np.any(np.abs(celsius_model - celsius_circuit) > 1e-6):
        raise MeasureError("the model and the circuit were not swept over the same temperatures")
    if len(celsius_model) < 2:
        raise MeasureError("fewer than two temperatures")
    return float(np.max(np.abs(np.asarray(vref_model) - np.asarray(vref_circuit)))) * 1e3


def psrr_figures(freq, vref, vsupply):
    rejection = psrr_db(vref, vsupply)
    return {name: at_frequency(freq, rejection, target) for name, target in PSRR_FIGURES}
