#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py: datasheet curves and figure tables of nanbgr
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure.benches import (AC_PAIR, IDLE_PERIODS, SWEEP, TESTMODE, TESTMODE_NAME,
                             TRANSIENT, noise_figures, operating_point)
from measure.files import read_noise, read_phases, read_table
from measure.psrr import psrr_db
from measure.sheet import read_model_psrr, read_values, settling, startup_figures, summary
from measure.state import state_problems
from measure.supply import supply_current, window_state
from measure.window import last_periods

CONFIG          = ROOT / "signoff" / "nanbgr.toml"
CORNERS         = ("tt", "ss_cold", "ff_hot")
LABELS          = {"tt": "tt, 5.0 V", "ss_cold": "ss_cold, 3.0 V", "ff_hot": "ff_hot, 5.5 V"}
COLOURS         = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
IDLE_TEMPS      = (-40, 27, 125)
STARTUP_TEMPS   = (-40, 125)
RAMPS           = ("startup_1.txt", "startup_2.txt", "startup_3.txt", "startup_4.txt", "startup_5.txt")
MODEL_CORNER    = "tt"
PLOT_CORNER     = "tt"
STARTUP_PLOT_US = 80
NODE_NAMES      = {"vref": "VREF", "vreg": "VREG", "vbe": "VBE", "vptat": "VPTAT"}
FIGURE_SIZE     = (6.4, 3.6)
DPI             = 100

# Corners whose noise figures and curve are withdrawn (datasheet, section 7):
# at tt the noise bench's operating point is not repeatable.
NOISE_WITHDRAWN = ("tt",)

SOURCES = {"model": "model", "logic": "controller RTL", "flow": "routed controller, ss and ff libraries"}


class Sheet:
    """The run folders, the figures gathered so far and the failures met."""

    def __init__(self, run, extra, out, label=None, extra_label=None):
        self.run, self.extra, self.out = run, extra, out
        self.label = label or str(run)
        self.extra_label = extra_label or str(extra)
        self.failures = []
        self.tables = []

    def attempt(self, label, step):
        try:
            step()
        except (MeasureError, OSError, ValueError) as error:
            self.failures.append(f"{label}: {error}")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def bench_folder(base, bench, corner, temp=None):
    """spec/BENCH/CORNER, or spec/BENCH/CORNER_temp_T as signoff names a run at one
    temperature (T written as -40 or -40.0)."""
    folder = base / "spec" / bench
    if temp is None:
        path = folder / corner
        if not path.is_dir():
            raise MeasureError(f"{path}: missing run folder")
        return path
    pattern = re.compile(rf"^{re.escape(corner)}_temp_(-?[0-9.]+)$")
    found = [path for path in sorted(folder.glob(f"{corner}_temp_*"))
             if (match := pattern.match(path.name)) and float(match.group(1)) == temp]
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} run folders for {corner} at {temp} C, expected 1")
    return found[0]


def extra_folder(extra, bench, corner, temp=None):
    """The datasheet's own runs, one signoff sim output folder each."""
    found = []
    for out in sorted(extra.glob(f"{bench}_*")):
        try:
            found.append(bench_folder(out, bench, corner, temp))
        except MeasureError:
            continue
    if len(found) != 1:
        where = f"{corner} at {temp} C" if temp is not None else corner
        raise MeasureError(f"{extra}: {len(found)} {bench} runs for {where}, expected 1 (run make datasheet)")
    return found[0]


BLOCK_NAMES = {"nanbgr_core": "core", "nanbgr_prereg": "prereg", "nanbgr_shunt_ota": "shunt OTA",
         "nanbgr_startup": "start-up", "nanbgr_testmux": "mux"}


def netlist_source(folder):
    """The blocks extracted in a run, from the block headings of its cells, or schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    headings = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"^\*\s*(nanbgr_\w+)", line)
        if found and found.group(1) in BLOCK_NAMES:
            headings[found.group(1)] = "extracted" in line
    if "nanbgr_core" not in headings:
        raise MeasureError(f"{path}: no nanbgr_core heading")
    extracted = [BLOCK_NAMES[name] for name in BLOCK_NAMES if headings.get(name)]
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def bench_source(base, bench):
    if bench in SOURCES:
        return SOURCES[bench]
    folders = sorted(path for path in (base / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{base / 'spec' / bench}: no run folder")
    sources = sorted({netlist_source(folder) for folder in folders})
    return " and ".join(sources)


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

def spec_rows(path):
    """Every [[spec]] row, those of the included files first."""
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    rows = []
    for include in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        rows += spec_rows(ROOT / include)
    return rows + config.get("spec", [])


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} {unit}".strip()


def number(value):
    return "n/a" if value is None else f"{value:.4g}"


def spec_table(sheet):
    values = read_values(sheet.run / "spec" / "values.csv")
    lines = []
    for row in spec_rows(CONFIG):
        own = [value for value in values if value.row == row["name"]]
        bench = row["figure"].split(".")[0]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not own:
            lines.append([name, limit_text(row), "not measured", "", "", "", SOURCES.get(bench, ""), ""])
            continue
        least, typical, greatest = summary(own, row.get("min"), row.get("max"))
        lines.append([name, limit_text(row), number(least), number(typical), number(greatest),
                      own[0].unit or "-", bench_source(sheet.run, bench), "sign-off"])
    sheet.tables.append(("spec", ["Row", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Run"], lines))


# ------------------------------------------------------------------------------
# Supply current and noise
# ------------------------------------------------------------------------------

def idle_current_ua(folder):
    path = folder / "idle.txt"
    time, vref, vreg, current = read_table(path, TRANSIENT, order="nondecreasing")
    start, end = last_periods(time, IDLE_PERIODS)
    problems = state_problems(*window_state(time, vref, vreg, current, start, end))
    if problems:
        raise MeasureError(f"{path}: not working ({', '.join(problems)})")
    return supply_current(time, current, start, end) * 1e6


def supply_table(sheet):
    currents, lines = {}, []
    for corner in CORNERS:
        folders = [extra_folder(sheet.extra, "idle", corner, temp) for temp in IDLE_TEMPS]
        currents[corner] = [idle_current_ua(folder) for folder in folders]
        lines.append([LABELS[corner]] + [f"{value:.1f}" for value in currents[corner]]
                     + [bench_source(folders[0].parents[2], "idle"), "datasheet"])
    header = ["Corner"] + [f"{temp} C (uA)" for temp in IDLE_TEMPS] + ["Source", "Run"]
    sheet.tables.append(("supply", header, lines))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        axes.plot(IDLE_TEMPS, currents[corner], "o-", color=COLOURS[corner], label=LABELS[corner])
    axes.set(xlabel="Temperature (C)", ylabel="VDD current (uA)")
    save(sheet, figure, axes, "supply_current.png")


def noise_table(sheet):
    lines, spectra = [], {}
    for corner in CORNERS:
        if corner in NOISE_WITHDRAWN:
            lines.append([LABELS[corner], "withdrawn, see section 7", "withdrawn", "", ""])
            continue
        folder = extra_folder(sheet.extra, "noise", corner)
        _, problems = operating_point(folder)
        if problems:
            raise MeasureError(f"{folder}: not working ({', '.join(problems)})")
        figures = noise_figures(folder / "noise.txt")
        spectra[corner] = density_nv(folder / "noise.txt")
        lines.append([LABELS[corner], f"{figures['noise_uvrms']:.1f}", f"{figures['noise_1khz_nv']:.0f}",
                      bench_source(folder.parents[2], "noise"), "datasheet"])
    sheet.tables.append(("noise", ["Corner", "0.1 to 10 Hz (uV rms)", "1 kHz (nV/rtHz)", "Source", "Run"], lines))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, spectrum in spectra.items():
        axes.loglog(*spectrum, color=COLOURS[corner], label=LABELS[corner])
    axes.set(xlabel="Frequency (Hz)", ylabel="VREF noise (nV/rtHz)")
    save(sheet, figure, axes, "noise.png")


def density_nv(path):
    freq, total, _, _ = read_noise(path)
    return freq, np.sqrt(total) * 1e9


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_table(sheet):
    lines, curves = [], {}
    for corner in CORNERS:
        for temp in STARTUP_TEMPS:
            folder = bench_folder(sheet.run, "startup", corner, temp)
            results = []
            for name in RAMPS:
                time, vref, vreg, _ = read_table(folder / name, TRANSIENT, order="nondecreasing")
                try:
                    results.append(startup_figures(time, vref, vreg))
                except MeasureError as error:
                    raise MeasureError(f"{folder / name}: {error}") from None
                if name == RAMPS[0]:
                    curves[(corner, temp)] = (time, vref, vreg)
            lines.append([LABELS[corner], str(temp), f"{results[0][0]:.1f}", f"{results[1][0]:.1f}",
                          f"{max(result[1] for result in results):.2f}",
                          f"{max(result[2] for result in results):.2f}",
                          bench_source(sheet.run, "startup"), "sign-off"])
    header = ["Corner", "Temp (C)", "To 3.0 V (us)", "To VDD (us)", "VREF overshoot (%)", "VREG peak (V)",
              "Source", "Run"]
    sheet.tables.append(("startup", header, lines))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for (corner, temp), (time, vref, vreg) in curves.items():
        style = "-" if temp == STARTUP_TEMPS[0] else "--"
        label = f"{corner}, {temp} C"
        top.plot(time * 1e6, vref, style, color=COLOURS[corner], label=label)
        bottom.plot(time * 1e6, vreg, style, color=COLOURS[corner], label=label)
    top.set(ylabel="VREF (V)", xlim=(0, STARTUP_PLOT_US))
    bottom.set(xlabel="Time from the start of a 10 us ramp to 3.0 V (us)", ylabel="VREG (V)")
    top.legend(fontsize=7, ncol=3)
    save(sheet, figure, [top, bottom], "startup.png", legend=False)


# ------------------------------------------------------------------------------
# Test mode
# ------------------------------------------------------------------------------

def testmode_pass(folder, pass_name):
    time, *columns = read_table(folder / f"testmode_{pass_name}.txt", TESTMODE, order="nondecreasing")
    return time, dict(zip(TESTMODE_NAME, columns))


def testmode_table(sheet):
    lines = []
    for corner in CORNERS:
        folder = bench_folder(sheet.run, "testmode", corner)
        phases = read_phases(folder / "phases.txt")
        for pass_name in ("low", "high"):
            time, signals = testmode_pass(folder, pass_name)
            # The swap phase selects VREG from VREF, not from a precharged pin.
            for phase in phases:
                if phase.pass_name != pass_name or phase.node == "none" or phase.name != phase.node:
                    continue
                try:
                    result = settling(time, signals, phase)
                except MeasureError as error:
                    raise MeasureError(f"{folder}, pass {pass_name}, phase {phase.name}: {error}") from None
                lines.append([LABELS[corner], f"{phase.precharge_v:g}", NODE_NAMES[phase.node],
                              f"{result.settle_us:.1f}",
                              f"{result.vref_low:.2f} to {result.vref_high:.2f}",
                              f"{result.vreg_low:.2f} to {result.vreg_high:.2f}",
                              bench_source(sheet.run, "testmode"), "sign-off"])
    header = ["Corner", "Pin (V)", "Select", "Settle (us)", "VREF (V)", "VREG (V)", "Source", "Run"]
    sheet.tables.append(("testmode", header, lines))

    folder = bench_folder(sheet.run, "testmode", PLOT_CORNER)
    phases = read_phases(folder / "phases.txt")
    figure, panels = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for axes, pass_name in zip(panels, ("low", "high")):
        time, signals = testmode_pass(folder, pass_name)
        for name, colour in (("vtest", "black"), ("vref", "tab:blue"), ("vreg", "tab:orange")):
            axes.plot(time * 1e6, signals[name], color=colour, linewidth=0.8, label=name.upper())
        own = [phase for phase in phases if phase.pass_name == pass_name]
        for phase in own:
            axes.axvline(phase.start_us, color="grey", linewidth=0.5)
            axes.text((phase.start_us + phase.end_us) / 2, 1.01, phase.name, transform=axes.get_xaxis_transform(),
                      ha="center", va="bottom", fontsize=7)
        axes.set(ylabel="V")
        axes.set_title(f"pin precharged to {own[0].precharge_v:g} V, {PLOT_CORNER}", fontsize=8, pad=12)
    panels[0].legend(fontsize=7, loc="upper right")
    panels[1].set(xlabel="Time (us)")
    save(sheet, figure, list(panels), "testmode.png", legend=False)


# ------------------------------------------------------------------------------
# VREF and PSRR curves
# ------------------------------------------------------------------------------

def vref_plot(sheet):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        temp, vref = read_table(bench_folder(sheet.run, "dc", corner) / "dc_temp.txt", SWEEP, order="increasing")
        axes.plot(temp, vref, "o-", markersize=3, color=COLOURS[corner], label=LABELS[corner])
    axes.set(xlabel="Temperature (C)", ylabel="VREF (V)")
    save(sheet, figure, axes, "vref_temperature.png")


def psrr_plot(sheet):
    curves = []
    for corner in CORNERS:
        freq, vref, vsupply = read_table(bench_folder(sheet.run, "psrr", corner) / "psrr_ac.txt", AC_PAIR,
                                         order="increasing")
        curves.append((freq, psrr_db(vref, vsupply), "-", COLOURS[corner], LABELS[corner]))
    model = bench_folder(sheet.run, "model", MODEL_CORNER) / "model_psrr.txt"
    freq, psrr = read_model_psrr(model)
    curves.append((freq, psrr, "--", "black", f"model, {MODEL_CORNER}"))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for freq, psrr, style, colour, label in curves:
        axes.semilogx(freq, psrr, style, color=colour, label=label)
    axes.set(xlabel="Frequency (Hz)", ylabel="PSRR (dB)")
    save(sheet, figure, axes, "psrr.png")


def save(sheet, figure, axes, name, legend=True):
    for each in axes if isinstance(axes, list) else [axes]:
        each.grid(True, which="both", linewidth=0.3)
        if legend:
            each.legend(fontsize=7)
    figure.tight_layout()
    sheet.out.mkdir(parents=True, exist_ok=True)
    figure.savefig(sheet.out / name, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"wrote {sheet.out / name}")


# ------------------------------------------------------------------------------
# Table file
# ------------------------------------------------------------------------------

INTROS = {
    "spec": ("Rows of the specification",
             "The rows of the specification are given over the corners tt, ss_cold and ff_hot. Typical is "
             "the tt value, and where tt has several values (both temperature ends, several supply ramps or "
             "the mismatch samples) it is the one nearest the limit. The flow rows are filed under tt, because the "
             "flow bench has no corners, but their figures are the worst of the slow (ss, -40 C, 1.60 V) and "
             "fast (ff, -40 C, 1.95 V) cell libraries."),
    "supply": ("Supply current against temperature",
               "The mean VDD current, settled, over ten ripple periods of a transient, is given at each "
               "corner's own supply voltage."),
    "noise": ("Output noise",
              "The noise at VREF is integrated from 0.1 to 10 Hz, and its density is given at 1 kHz."),
    "startup": ("Start-up",
                "Start-up time is the time from the start of a 10 us supply ramp until VREF stays within 1 % "
                "of its final value. The overshoot and the VREG peak are the largest over all five supply "
                "transients of the start-up bench."),
    "testmode": ("Test-mode settling",
                 "Settling is measured from the moment the pin leaves its precharge level, which follows the "
                 "select edge by the select shifter's delay, until VTEST stays within 5 mV of the selected "
                 "node's settled value. VREF and VREG are given as their lowest and highest values over the "
                 "same time."),
}


def rst_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    row = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, row(header), rule] + [row(line) for line in lines] + [rule]


def write_tables(sheet, path):
    text = [f".. Generated by doc/datasheet.py from the sign-off run {sheet.label} and the datasheet runs",
            f".. {sheet.extra_label}. Do not edit: make datasheet writes it again.",
            ""]
    for key, header, lines in sheet.tables:
        title, intro = INTROS[key]
        text += [title, "~" * len(title), "", textwrap.fill(intro, 78), ""]
        text += rst_table(header, lines)
        text.append("")
    closing = (f"In the Run columns, sign-off is the sign-off run {sheet.label}, and datasheet is the"
               f" runs {sheet.extra_label}.")
    text += [textwrap.fill(closing, 78), ""]
    path.write_text("\n".join(text))
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's curves and figure tables.")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "nanbgr",
                        help="sign-off run folder")
    parser.add_argument("--extra", type=Path, default=ROOT / "build" / "datasheet",
                        help="folder of the noise and supply-current runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet", help="folder of the PNGs")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "datasheet_figures.rst")
    parser.add_argument("--label", help="words that name the sign-off run in the tables (default: its folder)")
    parser.add_argument("--extra-label", help="words that name the datasheet runs (default: their folder)")
    args = parser.parse_args(argv)

    sheet = Sheet(args.run, args.extra, args.out, args.label, args.extra_label)
    if not (args.run / "spec").is_dir():
        print(f"datasheet: {args.run}: not a sign-off run folder (no spec/)", file=sys.stderr)
        return 1

    for label, step in (("rows", spec_table), ("supply current", supply_table), ("noise", noise_table),
                        ("start-up", startup_table), ("test mode", testmode_table)):
        sheet.attempt(label, lambda: step(sheet))
    table_failures = len(sheet.failures)
    for label, step in (("VREF curve", vref_plot), ("PSRR curve", psrr_plot)):
        sheet.attempt(label, lambda: step(sheet))

    for key, header, lines in sheet.tables:
        print()
        print(INTROS[key][0])
        print("\n".join(rst_table(header, lines)))

    # A table with a section missing would read as complete, so none is written
    if table_failures:
        print(f"datasheet: {args.table} not written", file=sys.stderr)
    else:
        write_tables(sheet, args.table)
    for failure in sheet.failures:
        print(f"datasheet: {failure}", file=sys.stderr)
    return 1 if sheet.failures else 0

if __name__ == "__main__":
    sys.exit(main())
