# ------------------------------------------------------------------------------
# model_run.py: block runs, fit and check of the Verilog-A model
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, figure
from . import model
from .files import read_state
from .psrr import psrr_db
from .state import state_line, state_problems

ROOT    = Path(__file__).resolve().parents[1]
DECKS   = ROOT / "benches" / "model"
SOURCE  = ROOT / "model" / "nanbgr.va"
BLOCKS  = ("pnp.sp", "resistor.sp", "core_ota.sp", "prereg.sp", "core_ac.sp", "mux_ac.sp", "mux.sp")
CIRCUIT = "top.sp"
MINUTES = 10

# A line of any of these voids the run, as it voids a sign-off deck.
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                     r"Timestep too small|no such command|no such vector|Unable to open input file|"
                     r"^Undefined parameter|^Too (few|many) parameters for subcircuit", re.M)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def write_deck(name, folder, header, netlist):
    text = (DECKS / name).read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(ROOT))
    (folder / name).write_text(text)


def start(name, folder):
    log = open(folder / Path(name).with_suffix(".log").name, "w")
    return subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(name, folder, process, log, outputs):
    try:
        process.wait(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise MeasureError(f"{name}: no result after {MINUTES} minutes") from None
    finally:
        log.close()
    text = (folder / Path(name).with_suffix(".log").name).read_text(errors="replace")
    failed = FAILURE.search(text)
    if process.returncode != 0 or failed:
        cause = failed.group(0).strip() if failed else f"exit status {process.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({cause}), see {Path(name).with_suffix('.log').name}")
    for output in outputs:
        if not (folder / output).is_file():
            raise MeasureError(f"{name}: wrote no {output}")


def run(name, folder, outputs):
    process, log = start(name, folder)
    finish(name, folder, process, log, outputs)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(folder, celsius, vdd):
    kelvin = celsius + model.KELVIN
    params, notes = {}, []

    pnp, residual = model.fit_pnp(*model.pnp_table(folder / "pnp_temp.txt"))
    params |= pnp
    notes.append(f"PNP fit: largest VBE residual {residual * 1e6:.3g} uV")

    params |= model.resistor_params(folder / "resistor_temp.txt")
    ota, gain = model.ota_params(folder / "ota_temp.txt")
    params |= ota
    notes.append(f"core OTA: least gain {gain:.4g} V/V over temperature")

    prereg = model.read_values(folder / "prereg_state.txt", ("vreg", "vref", "ivdd"))
    if not model_state_ok(prereg["vreg"], 2.2, 2.6):
        raise MeasureError(f"prereg.sp: VREG {prereg['vreg']:.6g} V, not in its working range")
    standin = 2e-6 * kelvin / model.TREF
    params["vreg_offset"] = prereg["vreg"] - 2 * prereg["vref"]
    params["ivdd_ratio"]  = prereg["ivdd"] / standin
    params["vdd_fit"]     = vdd

    core = model.read_values(folder / "core_state.txt", ("vref", "vsg"))
    if not model_state_ok(core["vref"], 1.1, 1.3):
        raise MeasureError(f"core_ac.sp: the core alone settled at VREF {core['vref']:.6g} V")

    freq, feed = model.read_response(folder / "prereg_feed.txt")
    zout_freq, zout = model.read_response(folder / "prereg_zout.txt")
    reference_freq, reference = model.read_response(folder / "prereg_reference.txt")
    input_freq, shunt_input = model.read_response(folder / "prereg_input.txt")
    core_freq, core_ac = model.read_response(folder / "core_ac.txt")
    for prefix, grid, response, scale in (("feed", freq, feed, 1e6), ("zout", zout_freq, zout, 1e-6),
                                          ("reference", reference_freq, reference, 1.0),
                                          ("shunt_input", input_freq, shunt_input, 1e6),
                                          ("core", core_freq, core_ac, 1.0)):
        section, _, error = model.fit_response(prefix, grid, response * scale, 1e9)
        params |= section
        notes.append(f"{prefix} fit: {sum(1 for key, value in section.items() if key.startswith(prefix + '_ar') and value)} "
                     f"sections, {error:.3g} dB")

    # Idle mux: its current into VREF meets the model's output resistance, and
    # its current into the core's nodes reaches VREF through the core.
    mux_freq, currents = model.read_mux_currents(folder / "mux_ac.txt")
    inject_freq, inject_vref = model.read_response(folder / "core_inject_vref.txt")
    impedances = {name: model.read_response(folder / f"core_inject_{name}.txt")[1] for name in model.CORE_INJECTED}
    through_core = model.through_core(mux_freq, currents, inject_freq, impedances)
    for prefix, response, scale in (("mux_vref", currents["vref"], 1e12), ("mux_core", through_core, 1e6)):
        section, _, error = model.fit_response(prefix, mux_freq, response * scale, 1e9)
        params |= section
        notes.append(f"{prefix} fit: {sum(1 for key, value in section.items() if key.startswith(prefix + '_ar') and value)} "
                     f"sections, {error:.3g} dB")

    rout = float(model.output_resistance(params, celsius))
    notes.append(f"VREF output resistance: {inject_vref[0].real / 1e3:.4g} kohm in core_ac.sp, "
                 f"{rout / 1e3:.4g} kohm in the model")
    def hum(grid):
        return np.argmin(np.abs(np.log(grid / 100.0)))

    through_vreg = currents["vreg"][hum(mux_freq)] * zout[hum(zout_freq)] * core_ac[hum(core_freq)]
    notes.append(f"mux into VREG: {20 * np.log10(abs(through_vreg) / abs(through_core[hum(mux_freq)])):.1f} dB "
                 "against its path through the core at 100 Hz, left out")

    ron = model.read_values(folder / "mux_ron.txt", model.MUX_NAMES)
    for name, value in ron.items():
        # The pin source drives current into the mux, which ngspice counts negative.
        if not -value > 0:
            raise MeasureError(f"mux.sp: on-resistance to {name} is not positive")
        params[f"ron_{name}"] = -value
    return params, notes


def model_state_ok(value, low, high):
    return low <= value <= high


def write_card(folder, params):
    lines = [".model nanbgr_model nanbgr"]
    lines += [f"+ {name} = {value:.12g}" for name, value in params.items()]
    (folder / "model_card.spice").write_text("\n".join(lines) + "\n")
    (folder / "model_params.txt").write_text("".join(f"{name} {value:.12g}\n" for name, value in params.items()))


def compile_model(folder):
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "nanbgr.osdi")], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "nanbgr.osdi").is_file():
        raise MeasureError("openvaf could not compile model/nanbgr.va, see openvaf.log")


# ------------------------------------------------------------------------------
# Figures and files
# ------------------------------------------------------------------------------

def write_columns(path, header, columns):
    rows = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    celsius, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])

    for name in (*BLOCKS, CIRCUIT, "model.sp"):
        write_deck(name, folder, header, netlist)

    # The transistor circuit runs beside the block runs: two ngspice at most.
    circuit = start(CIRCUIT, folder)
    try:
        for name, outputs in (("pnp.sp", ["pnp_temp.txt"]), ("resistor.sp", ["resistor_temp.txt"]),
                              ("core_ota.sp", ["ota_temp.txt"]),
                              ("prereg.sp", ["prereg_state.txt", "prereg_feed.txt", "prereg_zout.txt",
                                             "prereg_input.txt", "prereg_reference.txt"]),
                              ("core_ac.sp", ["core_state.txt", "core_levels.spice", "core_ac.txt", "core_inject_vref.txt",
                                              "core_inject_vbe.txt", "core_inject_vptat.txt"]),
                              ("mux_ac.sp", ["mux_ac.txt"]), ("mux.sp", ["mux_ron.txt"])):
            run(name, folder, outputs)
        params, notes = fit(folder, celsius, vdd)
        write_card(folder, params)
        compile_model(folder)
        run("model.sp", folder, ["model_temp.txt", "model_ac.txt"])
    finally:
        finish(CIRCUIT, folder, *circuit, ["state.txt"])

    for note in notes:
        print(f"note: {note}")

    model_celsius, model_vref = model.read_sweep(folder / "model_temp.txt", 1)
    freq, vref_ac, vdd_ac = model.read_table(folder / "model_ac.txt", (model.REAL, model.COMPLEX, model.COMPLEX),
                                             order="increasing")
    write_columns(folder / "model_psrr.txt", ("frequency_hz", "psrr_db"), (freq, psrr_db(vref_ac, vdd_ac)))
    rejection = model.psrr_figures(freq, vref_ac, vdd_ac)

    state = read_state(folder / "state.txt")
    problems = state_problems(state["vreg"], state["vref"], state["ivdd"])
    if problems:
        print(state_line(problems, "transistor circuit"))
    else:
        circuit_celsius, circuit_vref = model.read_sweep(folder / "top_temp.txt", 1)
        write_columns(folder / "model_vref.txt", ("temperature_c", "vref_model_v", "vref_transistor_v"),
                      (model_celsius, model_vref, circuit_vref))
        print(figure("vref_error_mv", model.vref_error_mv(model_celsius, model_vref, circuit_celsius, circuit_vref)))
    for name, value in rejection.items():
        print(figure(name, value))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
