# ------------------------------------------------------------------------------
# conftest.py: shared writers and runners for the measure tests
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_wrdata(path, names, columns):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header, data = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            data += [column.real, column.imag]
        else:
            header.append(name)
            data.append(column)
    lines = [" " + "".join(f"{name:<16}" for name in header)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*data)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_state(folder, vreg=2.401, vref=1.2003, ivdd=2.9e-5):
    Path(folder, "state.txt").write_text(f"vreg {vreg}\nvref {vref}\nivdd {ivdd}\n")


def run_measure(bench, folder=None, env=None):
    command = [sys.executable, "-m", "measure", bench]
    if folder is not None:
        command += ["--dir", str(folder)]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    values = []
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values.append((name, float(value)))
    return values


def copy_case(name, folder):
    shutil.copytree(CASES / name, folder, dirs_exist_ok=True)
    return folder


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def time_grid(end, step, seed=1):
    """Uneven time points from 0 to end, as a transient run writes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * end / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end]
    return np.append(time, end)


def ripple(time, amplitude, phase=0.3):
    return amplitude * np.sin(2 * np.pi * 100e3 * time + phase)


def write_transient(path, time, vref, vreg, isupply, extra=()):
    names = ["time", "v(vref)", "v(vreg)", "i(vsupply)"] + [name for name, _ in extra]
    columns = [time, vref, vreg, isupply] + [column for _, column in extra]
    write_wrdata(path, names, columns)


def assert_measure_failed(result, message):
    assert result.returncode != 0
    assert figures(result) == []
    assert message in result.stderr
