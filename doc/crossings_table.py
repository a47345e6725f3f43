# ------------------------------------------------------------------------------
# crossings_table.py: doc/crossings.rst from the logs of make crossings
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CONFIG  = "signoff/crossings/nanbgr_crossings.toml"
BENCHES = ["dc", "psrr", "loop_core", "loop_vreg", "startup", "idle", "ripple", "testmode", "model",
           "prereg", "prereg_loop", "prereg_psrr", "prereg_tran", "testmux"]
SIGNOFF_CORNERS = ["tt", "ss_cold", "ff_hot"]
RULE = "================ ============= =========== ============ ============== ============="
SETTINGS = [("none", "no select"), ("vref", "VREF selected"), ("vreg", "VREG selected")]

VDDL_FIRST = """\
VDDL stands at its corner value for 20 us with VDD at 0 V, then VDD ramps to
3.0 V in 10 us. The table gives, for each select held through the ramp, the
current drawn from VDDL before the ramp, VREF's settling time into 1 % of
its final value from the start of the ramp, and the peaks of VREF and VREG.
The figures are read from the log (run.log) of
`signoff sim {config} vddl_first --corner CORNER --samples 0`,
whole circuit with the extracted core.

A select held through the ramp shares the 20 pF pin with VREF, which slows
the start-up. startup_time is specified with every select low, so these
figures are for the tester, which should make a select only after VDD is up."""
CORNERS = [
    ("ss_hot_3v0",     "ss, 3.0 V, 125 C"),
    ("ff_cold_3v0",    "ff, 3.0 V, -40 C"),
    ("sf_hot_3v0",     "sf, 3.0 V, 125 C"),
    ("fs_cold_5v5",    "fs, 5.5 V, -40 C"),
    ("ss_cold_5v5",    "ss, 5.5 V, -40 C, VDDL 1.62 V"),
    ("ss_cold_low_rc", "ss, 3.0 V, -40 C, low R and C"),
    ("ff_hot_high_rc", "ff, 5.5 V, 125 C, high R and C"),
    ("tt_cold_high_rc", "tt, 3.0 V, -40 C, high R and C"),
    ("sf_cold_high_rc", "sf, 3.0 V, -40 C, high R and C"),
]

INTRO = """\
Crossings
=========

The sign-off corners leave out crossings that the specification's ranges
allow. Each bench below was run once at each crossing of
signoff/crossings/nanbgr_crossings.toml, on the whole circuit with the
extracted core, by `make crossings`. The figure lines are copied from those
runs' logs by doc/crossings_table.py, which writes this file. A row that the
sign-off configuration holds and that missed or could not be measured at a
crossing is listed after the figures of its corner, and the misses stand in
signoff/pending. Benches with a temperature range (loops and start-up) run at
both temperature ends at every crossing, as in sign-off.

The logic rail may come up before VDD. The startup bench ramps VDD with
VDDL already at its corner value and every select low, at every sign-off
corner. The vddl_first block bench adds the case of a select held high while
VDD is absent and then ramps, and section {last} lists it at the sign-off corners
and at every crossing.
The testmux block bench ramps VDD with VDDL at 0 V and drops and restores
VDDL with VDD up, and the testmode bench ends with VDDL absent.
"""


def figures(log):
    lines, rows = [], []
    root = str(Path.cwd()) + "/"
    for line in log.read_text().replace(root, "").splitlines():
        if re.match(r"^\w+ \w+( temp=-?\d+)?: ", line):
            lines.append(line.strip())
        elif line.startswith("row ") and " met " not in line:
            rows.append(line.strip())
    return lines, rows


def main(folder):
    out = [INTRO.format(last=len(CORNERS) + 1)]
    number = 0
    for corner, title in CORNERS:
        number += 1
        heading = f"{number}. {corner}: {title}"
        out += [heading, "-" * len(heading), "",
                f"Each figure line comes from `signoff sim {CONFIG} BENCH --corner {corner} --samples 0`.", ""]
        misses, block = [], []
        for bench in BENCHES:
            log = folder / f"{bench}.{corner}.log"
            if not log.is_file():
                raise SystemExit(f"crossings_table: missing {log}")
            lines, rows = figures(log)
            if not lines and not rows:
                raise SystemExit(f"crossings_table: no figure in {log}")
            block += lines
            misses += rows
        out += ["::", ""] + [f"    {line}" for line in block] + [""]
        if misses:
            out += ["Missed or not measured at this crossing:", ""]
            out += [f"- {row}" for row in misses] + [""]
        else:
            out += ["Every sign-off row was met at this crossing.", ""]
    out += vddl_first(folder, number + 1)
    sys.stdout.write("\n".join(out))


def echoed(log):
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+_(?:none|vref|vreg)) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def vddl_first(folder, number):
    heading = f"{number}. Logic rail before VDD"
    out = [heading, "-" * len(heading), "", VDDL_FIRST.format(config=CONFIG), "",
           "The figures at the sign-off corners and at every crossing are these.", "",
           RULE, "Corner           Select        IVDDL (uA)  Settle (us)  VREF peak (V)  VREG peak (V)", RULE]
    for corner in SIGNOFF_CORNERS + [name for name, _ in CORNERS]:
        log = folder / f"vddl_first.{corner}" / "spec" / "vddl_first" / corner / "run.log"
        if not log.is_file():
            raise SystemExit(f"crossings_table: missing {log}")
        values = echoed(log)
        for setting, title in SETTINGS:
            names = [f"{name}_{setting}" for name in
                     ("ivddl_before_ua", "settle_us", "vref_peak_v", "vreg_peak_v")]
            missing = [name for name in names if name not in values]
            if missing:
                raise SystemExit(f"crossings_table: {log} lacks {', '.join(missing)}")
            ivddl, settle, vref_peak, vreg_peak = (values[name] for name in names)
            out.append(f"{corner:<16} {title:<13} {ivddl:<11.2g} {settle:<12.2f} "
                       f"{vref_peak:<14.4f} {vreg_peak:.3f}")
    out += [RULE, ""]
    return out


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
