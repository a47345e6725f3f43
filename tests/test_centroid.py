# ------------------------------------------------------------------------------
# test_centroid.py: centroid offsets of the matched groups from a Magic cell
# ------------------------------------------------------------------------------
# The cases are small hand-written cells (magscale 1 2, so 200 units a um)
# holding only the use records that the measurement reads.

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT

BUILT  = ROOT / "build" / "layout" / "nanbgr_core" / "nanbgr_core.mag"
GROUPS = ["A with B", "C1 + C2 with PD", "D with E", "input quad", "OTA load", "PNP Q1 with Q0"]


def run_centroid(path):
    return subprocess.run([sys.executable, "-m", "measure.centroid", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def table(result):
    """{group: (dx, dy)} from the printed table."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("centroid offsets of ")
    assert lines[1].split()[0] == "group"
    rows = {}
    for line in lines[2:]:
        group = line[:16].strip()
        words = line.split()
        rows[group] = (float(words[-2]), float(words[-1]))
    assert list(rows) == GROUPS
    return rows


def case(name):
    return CASES / name / "nanbgr_core.mag"


def swapped(tmp_path, name, first, second):
    """The case with two device name prefixes swapped, so the groups trade places."""
    text = case(name).read_text()
    text = text.replace(f" {first}", " @@").replace(f" {second}", f" {first}").replace(" @@", f" {second}")
    path = tmp_path / "swapped.mag"
    path.write_text(text)
    return path


def reversed_uses(tmp_path, name):
    """The case with its use records in the opposite order."""
    head, _, rest = case(name).read_text().partition("use ")
    body, _, tail = ("use " + rest).partition("<< properties >>")
    records = ["use " + record for record in body.split("use ")[1:]]
    path = tmp_path / "reversed.mag"
    path.write_text(head + "".join(reversed(records)) + "<< properties >>" + tail)
    return path


def assert_failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_centred_groups_read_zero():
    rows = table(run_centroid(case("centroid_centred")))

    for group in GROUPS:
        assert rows[group] == (0.0, 0.0), group


def test_known_offsets():
    # A: (1800 + 2600) / 2 - (2200 + 2400) / 2 = -100 units
    # PD: y (4200 + 4000) / 2 = 4100 against 4000 for C1 and C2
    # XMD_1 turned a quarter: box centre (100, 0) lands at (3200, 4100), so D
    # is at (3300, 4050) against E at (2300, 4000)
    # load: XM3A and XM3B at 1400 and 2000 against XM4A and XM4B at 1200 and 1400
    rows = table(run_centroid(case("centroid_known")))

    assert rows["A with B"] == pytest.approx((-0.5, 0.0))
    assert rows["C1 + C2 with PD"] == pytest.approx((0.0, -0.5))
    assert rows["D with E"] == pytest.approx((5.0, 0.25))
    assert rows["input quad"] == pytest.approx((0.0, 0.0))
    assert rows["OTA load"] == pytest.approx((2.0, 0.0))
    assert rows["PNP Q1 with Q0"] == pytest.approx((0.0, 0.0))


def test_off_centre_in_x_both_orders(tmp_path):
    # A at 1400 and 2600 (2000), B at 2200 and 2400 (2300): 300 units
    rows = table(run_centroid(case("centroid_off_x")))
    assert rows["A with B"] == pytest.approx((-1.5, 0.0))

    rows = table(run_centroid(swapped(tmp_path, "centroid_off_x", "XMA_", "XMB_")))
    assert rows["A with B"] == pytest.approx((1.5, 0.0))

    rows = table(run_centroid(reversed_uses(tmp_path, "centroid_off_x")))
    assert rows["A with B"] == pytest.approx((-1.5, 0.0))
    assert rows["input quad"] == pytest.approx((0.0, 0.0))


def test_off_centre_in_y_both_orders(tmp_path):
    # XM1A 200 units above XM2A, XM1B level with XM2B: 100 units
    rows = table(run_centroid(case("centroid_off_y")))
    assert rows["input quad"] == pytest.approx((0.0, 0.5))
    assert rows["A with B"] == pytest.approx((0.0, 0.0))

    rows = table(run_centroid(swapped(tmp_path, "centroid_off_y", "XM1", "XM2")))
    assert rows["input quad"] == pytest.approx((0.0, -0.5))

    rows = table(run_centroid(reversed_uses(tmp_path, "centroid_off_y")))
    assert rows["input quad"] == pytest.approx((0.0, 0.5))


def test_missing_file_fails(tmp_path):
    assert_failed(run_centroid(tmp_path / "nanbgr_core.mag"), "nanbgr_core.mag")


def test_garbled_file_fails():
    assert_failed(run_centroid(case("centroid_garbled")), "line 30: transform is not whole numbers")


def test_not_a_magic_cell_fails(tmp_path):
    path = tmp_path / "nanbgr_core.mag"
    path.write_text("use a b\ntransform 1 0 0 0 1 0\nbox 0 0 1 1\n")

    assert_failed(run_centroid(path), "not a Magic cell")


def test_truncated_use_fails(tmp_path):
    text = case("centroid_centred").read_text()
    path = tmp_path / "nanbgr_core.mag"
    path.write_text(text[:text.index("box", text.index("XMB_2"))])

    assert_failed(run_centroid(path), "use XMB_2 has no box")


def test_missing_device_fails():
    assert_failed(run_centroid(case("centroid_missing")), "no device XMB_2")


def test_built_layout():
    """Reads the drawn core; make layout must have run first."""
    assert BUILT.exists(), f"{BUILT}: not built (make layout)"
    result = run_centroid(BUILT)
    print(result.stdout)
    rows = table(result)

    for group in GROUPS:
        dx, dy = rows[group]
        assert abs(dx) <= 0.01 and abs(dy) <= 0.01, f"{group}: ({dx}, {dy}) um"
