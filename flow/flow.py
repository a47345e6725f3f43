#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py: controller through the stock flow, timed per corner
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW    = Path(__file__).resolve().parent
CONFIG  = FLOW / "config.mk"
CORNERS = ("slow", "fast")
DESIGN  = "nanbgr_testctl"


class FlowError(Exception):
    pass


def run(command, log, env=None, cwd=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}\n"
                        + "\n".join(tail))


def make(flow_home, work, *targets, log):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    run(command, log)
    return Path(log).read_text(errors="replace")


def variable(flow_home, work, name):
    text = make(flow_home, work, f"print-{name}", log=work / f"print_{name}.log")
    match = re.search(rf"^{name}: (.*)$", text, re.M)
    if not match or not match.group(1).split():
        raise FlowError(f"the flow prints no value of {name}")
    return match.group(1).split()


def one(folder, name):
    path = folder / name
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def route_violations(reports, logs):
    """Violations in the detailed router's report, checked against its last count in the log."""
    report = one(reports, "5_route_drc.rpt").read_text(errors="replace")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    counts = re.findall(r"Number of violations = (\d+)", one(logs, "5_2_route.log").read_text(errors="replace"))
    if not counts:
        raise FlowError("5_2_route.log holds no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def slack(text, name, log):
    values = re.findall(rf"^{name} (\S+)$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"{log}: {len(values)} lines '{name}'")
    value = float(values[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{log}: {name} {values[0]}: no path was timed")
    return value


def corner_slacks(work, results, corner, library):
    env = dict(os.environ,
               TESTCTL_ODB=str(one(results, "6_final.odb")),
               TESTCTL_SPEF=str(one(results, "6_final.spef")),
               TESTCTL_SDC=str(FLOW / f"{DESIGN}.sdc"),
               TESTCTL_LIB=library)
    log = work / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, env=env, cwd=work)
    text = log.read_text(errors="replace")
    return slack(text, "setup_slack_ns", log), slack(text, "hold_slack_ns", log)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    flow_home = os.environ.get("FLOW_HOME")
    folder = os.environ.get("SIGNOFF_DIR")
    if not flow_home or not folder:
        raise FlowError("FLOW_HOME and SIGNOFF_DIR must be set")
    work = Path(folder).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    make(flow_home, work, log=work / "make.log")
    seconds = time.monotonic() - start

    variant = f"{os.environ.get('FLOW_VARIANT', 'base')}"
    results = work / "results" / "sky130hd" / DESIGN / variant
    reports = work / "reports" / "sky130hd" / DESIGN / variant
    logs    = work / "logs" / "sky130hd" / DESIGN / variant

    setups, holds = [], []
    for corner in CORNERS:
        libraries = variable(flow_home, work, f"{corner.upper()}_LIB_FILES")
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} libraries, expected one")
        setup, hold = corner_slacks(work, results, corner, libraries[0])
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
        setups.append(setup)
        holds.append(hold)

    print(f"flow took {seconds:.0f} s", file=sys.stderr)
    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    print(f"route_violations = {route_violations(reports, logs)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
