# ------------------------------------------------------------------------------
# centroid.py: centroid offsets of the matched groups of the drawn core
# ------------------------------------------------------------------------------
# The PNP array is one arrayed use, so its units are placed from the array's
# pitch, element (i, j) at i xsep, j ysep before the transform, as Magic
# writes it to GDS.

import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError

DEFAULT = Path("build/layout/nanbgr_core/nanbgr_core.mag")

# Magic's sky130A lambda is 0.01 um; "magscale a b" divides it by b / a.
LAMBDA_UM = 0.01

PNP_USE = "pnp"
Q0      = [(2, 2)]
Q1      = [(i, j) for i in (1, 2, 3) for j in (1, 2, 3) if (i, j) != (2, 2)]


def halves(name):
    return [f"{name}_1", f"{name}_2"]


# name, first set, second set; a set is device names or ("pnp", elements)
GROUPS = [
    ("A with B",         halves("XMA"),                     halves("XMB")),
    ("C1 + C2 with PD",  halves("XMC1") + halves("XMC2"),   halves("XMPD")),
    ("D with E",         halves("XMD"),                     halves("XME")),
    ("input quad",       ["XM1A", "XM1B"],                  ["XM2A", "XM2B"]),
    ("OTA load",         ["XM3A", "XM3B"],                  ["XM4A", "XM4B"]),
    ("PNP Q1 with Q0",   (PNP_USE, Q1),                     (PNP_USE, Q0)),
]

LABELS = {
    "A with B":        "XMA_1+XMA_2 - XMB_1+XMB_2",
    "C1 + C2 with PD": "XMC1_*+XMC2_* - XMPD_*",
    "D with E":        "XMD_1+XMD_2 - XME_1+XME_2",
    "input quad":      "XM1A+XM1B - XM2A+XM2B",
    "OTA load":        "XM3A+XM3B - XM4A+XM4B",
    "PNP Q1 with Q0":  "eight Q1 units - Q0",
}


@dataclass
class Use:
    cell: str
    name: str
    transform: tuple = None
    box: tuple = None
    array: tuple = None      # xlo xhi xsep ylo yhi ysep

    def point(self, x, y):
        a, b, c, d, e, f = self.transform
        return a * x + b * y + c, d * x + e * y + f

    def centre(self, i=0, j=0):
        """Centre of array element (i, j), or of the use itself, in file units."""
        x1, y1, x2, y2 = self.box
        x, y = (x1 + x2) / 2.0, (y1 + y2) / 2.0
        if self.array is not None:
            xlo, xhi, xsep, ylo, yhi, ysep = self.array
            if not (min(xlo, xhi) <= i <= max(xlo, xhi) and min(ylo, yhi) <= j <= max(ylo, yhi)):
                raise MeasureError(f"use {self.name}: element ({i}, {j}) is outside its array")
            x += (i - xlo) * (xsep if xlo <= xhi else -xsep)
            y += (j - ylo) * (ysep if ylo <= yhi else -ysep)
        elif (i, j) != (0, 0):
            raise MeasureError(f"use {self.name}: not an array")
        return self.point(x, y)


def _numbers(path, number, words, count, kind):
    if len(words) != count + 1:
        raise MeasureError(f"{path}: line {number}: {kind} needs {count} numbers")
    try:
        return tuple(int(word) for word in words[1:])
    except ValueError:
        raise MeasureError(f"{path}: line {number}: {kind} is not whole numbers") from None


def read_mag(path):
    """Return (um per file unit, {use name: Use}) of one Magic cell."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None
    if not lines or lines[0].strip() != "magic":
        raise MeasureError(f"{path}: not a Magic cell (first line is not 'magic')")

    scale = LAMBDA_UM
    uses = {}
    current = None
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key == "magscale":
            a, b = _numbers(path, number, words, 2, "magscale")
            if a <= 0 or b <= 0:
                raise MeasureError(f"{path}: line {number}: magscale must be positive")
            scale = LAMBDA_UM * a / b
        elif key == "use":
            if len(words) < 3:
                raise MeasureError(f"{path}: line {number}: use record without an instance name")
            _finish(path, current)
            if words[2] in uses:
                raise MeasureError(f"{path}: line {number}: use {words[2]} appears twice")
            current = Use(words[1], words[2])
            uses[current.name] = current
        elif key.startswith("<<"):
            _finish(path, current)
            current = None
        elif current is not None and key == "array":
            current.array = _numbers(path, number, words, 6, "array")
        elif current is not None and key == "transform":
            current.transform = _numbers(path, number, words, 6, "transform")
        elif current is not None and key == "box":
            current.box = _numbers(path, number, words, 4, "box")
    _finish(path, current)
    if not uses:
        raise MeasureError(f"{path}: no use records")
    return scale, uses


def _finish(path, use):
    if use is None:
        return
    for field in ("transform", "box"):
        if getattr(use, field) is None:
            raise MeasureError(f"{path}: use {use.name} has no {field}")


def _centroid(path, uses, members):
    if isinstance(members, tuple):
        name, elements = members
        if name not in uses:
            raise MeasureError(f"{path}: no device {name}")
        if uses[name].array is None:
            raise MeasureError(f"{path}: use {name} is not an array")
        points = [uses[name].centre(i, j) for i, j in elements]
    else:
        missing = [name for name in members if name not in uses]
        if missing:
            raise MeasureError(f"{path}: no device {', '.join(missing)}")
        points = [uses[name].centre() for name in members]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def offsets(path):
    """[(group, label, dx_um, dy_um)] of every matched group."""
    scale, uses = read_mag(path)
    rows = []
    for group, first, second in GROUPS:
        x1, y1 = _centroid(path, uses, first)
        x2, y2 = _centroid(path, uses, second)
        dx = (x1 - x2) * scale
        dy = (y1 - y2) * scale
        # -0.0 prints as 0.000
        rows.append((group, LABELS[group], dx + 0.0, dy + 0.0))
    return rows


def table(rows):
    width = max(len(label) for _, label, _, _ in rows)
    lines = [f"{'group':<16}  {'units':<{width}}  {'dx_um':>8}  {'dy_um':>8}"]
    for group, label, dx, dy in rows:
        lines.append(f"{group:<16}  {label:<{width}}  {dx:8.3f}  {dy:8.3f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] in ("-h", "--help")):
        print("usage: python3 -m measure.centroid [PATH]", file=sys.stderr)
        return 2
    path = Path(argv[0]) if argv else DEFAULT
    try:
        rows = offsets(path)
    except MeasureError as error:
        print(f"measure centroid: {error}", file=sys.stderr)
        return 1
    print(f"centroid offsets of {path}, first less second, um")
    for line in table(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
