# ------------------------------------------------------------------------------
# make_startup_ramps.py: writes the startup_ramps and startup_garbled cases
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
US   = 1e-6

# Each ramp: (file, run length in us, mean step in us, VREF corners in us and V)
RAMPS = (
    ("startup_1.txt", 120, 0.1, [(0, 0), (10, 0), (18, 1.236), (24, 1.2), (120, 1.2)]),
    ("startup_2.txt", 120, 0.1, [(0, 0), (10, 0), (16, 1.2), (20, 1.32), (30, 1.2), (120, 1.2)]),
    ("startup_3.txt", 111, 0.1, [(0, 0), (1, 0), (5, 1.224), (8, 1.2), (12, 1.2), (15, 1.26), (20, 1.2),
                                 (111, 1.2)]),
    ("startup_4.txt", 1120, 2.0, [(0, 0), (700, 0), (800, 1.29), (820, 1.2), (900, 1.2), (920, 1.218),
                                  (940, 1.2), (1120, 1.2)]),
    ("startup_5.txt", 200, 0.1, [(0, 0), (10, 0), (18, 1.2), (80, 1.2), (85, 1.05), (91, 1.05), (94, 1.362),
                                 (100, 1.2), (200, 1.2)]),
)


def time_grid(end, step, seed):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * end / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def write_wrdata(path, names, columns):
    lines = [" " + "".join(f"{name:<17} " for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def main():
    names = ["time", "v(vref)", "v(xdut.vreg)", "i(vsupply)"]
    for seed, (name, length_us, step_us, corners) in enumerate(RAMPS, 1):
        # every corner is a sample, so the peak is on the grid
        time = np.union1d(time_grid(length_us * US, step_us * US, seed), [t * US for t, _ in corners])
        ripple = np.sin(2 * np.pi * 100e3 * time + 0.3)
        vref = np.interp(time, *zip(*[(t * US, v) for t, v in corners])) + 1e-3 * ripple
        vreg = np.minimum(time / (10 * US), 1.0) * 2.4 + 5e-3 * ripple
        current = -30e-6 + 2e-6 * ripple
        write_wrdata(HERE / "startup_ramps" / name, names, [time, vref, vreg, current])

    # a row with a token that is no number
    lines = (HERE / "startup_ramps" / "startup_4.txt").read_text().splitlines(keepends=True)
    fields = lines[300].split()
    fields[1] = "1.2O00000000e+00"
    lines[300] = " ".join(fields) + " \n"
    (HERE / "startup_garbled" / "startup_4.txt").write_text("".join(lines))

    # a dip file cut short in the middle of a row
    lines = (HERE / "startup_ramps" / "startup_5.txt").read_text().splitlines(keepends=True)
    (HERE / "startup_garbled" / "startup_5.txt").write_text("".join(lines[:1500]) + lines[1500][:20] + "\n")


if __name__ == "__main__":
    main()
