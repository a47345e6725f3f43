# ------------------------------------------------------------------------------
# crossings_table.py: doc/crossings.rst from the logs of make crossings
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CONFIG  = "signoff/crossings/nanbgr_crossings.toml"
BENCHES = ["dc", "psrr", "loop_core", "loop_vreg", "startup", "idle", "ripple", "testmode",
           "prereg", "prereg_loop", "prereg_psrr", "prereg_tran", "testmux"]
CORNERS = [
    ("ss_hot_3v0",     "ss, 3.0 V, 125 C"),
    ("ff_cold_3v0",    "ff, 3.0 V, -40 C"),
    ("sf_hot_3v0",     "sf, 3.0 V, 125 C"),
    ("fs_cold_5v5",    "fs, 5.5 V, -40 C"),
    ("ss_cold_5v5",    "ss, 5.5 V, -40 C, VDDL 1.62 V"),
    ("ss_cold_low_rc", "ss, 3.0 V, -40 C, low R and C"),
    ("ff_hot_high_rc", "ff, 5.5 V, 125 C, high R and C"),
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

The logic rail's order is covered in part. The testmux block bench ramps VDD
with VDDL at 0 V and drops and restores VDDL with VDD up, and the testmode
bench ends with VDDL absent. A ramp of VDD with VDDL already present has not
been run, and stands in signoff/pending.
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
    out = [INTRO]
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
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
