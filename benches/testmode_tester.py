#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# testmode_tester.py: tester vectors of the testmode bench
# ------------------------------------------------------------------------------
"""Writes testmode_tester.spice, the tester's tck, tdi, ten and rst_n as PWL
sources with 2 ns edges at {vddl}, one pass long and repeated for the second.

Run it again after a change here; tests/test_testmode.py checks that the
committed file matches.
"""

import sys
from pathlib import Path

KEY       = 0xA53C
PERIOD_NS = 100
EDGE_NS   = 2
PASS_NS   = 1050_000
GAP       = 4
RUNT_NS   = 5
RUNTS     = 4
SIGNALS   = ("tck", "tdi", "ten", "rst_n")
NODES     = {"off": 0, "vref": 1, "vreg": 2, "vbe": 3, "vptat": 4}


def frame(node, key=KEY, extra=0):
    """Bits of a frame, first bit first, after extra ones."""
    word = (key << 8) | NODES[node]
    return [1] * extra + [(word >> (23 - index)) & 1 for index in range(24)]


# Frames of one pass: start in us, bits, rst_n pulse after this many bits, runts
# A select is dropped by a one-bit frame, which clears tsel at its frame end.
# The swap at 806 us goes from VREF to VREG with no frame between them, and the
# controller's four gap edges come as runts of 5 ns, so its all-low break lasts
# about 40 ns. The frame at 896.5 us is cut by rst_n while VREG is selected.
FRAMES = (
    (106.0, frame("vreg", key=KEY ^ 0x8000), None, False),
    (156.0, frame("vref"),                   None, False),
    (296.5, [0],                             None, False),
    (306.0, frame("vreg"),                   None, False),
    (446.5, [0],                             None, False),
    (456.0, frame("vbe"),                    None, False),
    (596.5, [0],                             None, False),
    (606.0, frame("vptat"),                  None, False),
    (746.5, [0],                             None, False),
    (756.0, frame("vref"),                   None, False),
    (806.0, frame("vreg"),                   None, True),
    (896.5, frame("vbe"),                    10,   False),
    (906.0, frame("vref", extra=8),          None, False),
    (956.0, frame("vref"),                   None, False),
)

# rst_n follows the power-on reset, low while VDDL is absent from 950 us and
# for 1 us after VDDL returns at the start of the next pass. d_cosim starts
# Icarus after it has applied the first input values, so a reset level at
# time zero is no edge: the tester releases rst_n at 0.2 us and asserts it
# again at 0.3 us.
RESET_EDGES = ((0, 0), (200, 1), (300, 0), (2_000, 1), (950_000, 0))
RESET_PULSE_NS = 200


def changes():
    """(time_ns, signal, level) of one pass, each data change on a falling tck edge."""
    events = [(time, "rst_n", level) for time, level in RESET_EDGES]
    events += [(0, "tck", 0), (0, "tdi", 0), (0, "ten", 0)]
    for start_us, bits, reset_after, runts in FRAMES:
        start = round(start_us * 1000)
        gap = GAP if len(bits) >= 24 and not runts else 0
        cycles = len(bits) + 1 + gap
        for cycle in range(cycles):
            edge = start + cycle * PERIOD_NS
            events.append((edge, "tck", 0))
            events.append((edge + PERIOD_NS // 2, "tck", 1))
            if cycle < len(bits):
                events.append((edge, "ten", 1))
                events.append((edge, "tdi", bits[cycle]))
            elif cycle == len(bits):
                events.append((edge, "ten", 0))
                events.append((edge, "tdi", 0))
            if reset_after is not None and cycle == reset_after:
                events.append((edge + PERIOD_NS // 4, "rst_n", 0))
                events.append((edge + PERIOD_NS // 4 + RESET_PULSE_NS, "rst_n", 1))
        if runts:
            frame_end = start + (cycles - 1) * PERIOD_NS + PERIOD_NS // 2
            events.append((frame_end + RUNT_NS, "tck", 0))
            for runt in range(1, RUNTS + 1):
                rise = frame_end + 2 * RUNT_NS * runt
                events.append((rise, "tck", 1))
                events.append((rise + RUNT_NS, "tck", 0))
        events.append((start + cycles * PERIOD_NS, "tck", 0))
    return sorted(events)


def points(signal):
    """PWL corners of one signal: a 2 ns edge at each change of level."""
    corners = []
    level = None
    for time, name, value in changes():
        if name != signal or value == level:
            continue
        if level is None:
            corners.append((time, value))
        else:
            corners += [(time, level), (time + EDGE_NS, value)]
        level = value
    corners.append((PASS_NS, level))
    return corners


def source(signal):
    values = [f"{time * 1e-3:g}u {'{vddl}' if level else '0'}" for time, level in points(signal)]
    lines = [f"V{signal} {signal} 0 pwl("]
    for index in range(0, len(values), 8):
        lines.append("+ " + " ".join(values[index:index + 8]))
    lines.append("+ ) r=0")
    return "\n".join(lines)


def deck():
    banner = "* " + "-" * 78
    head = [banner, "* testmode_tester.spice: tester pins of the testmode bench", banner,
            "* Written by benches/testmode_tester.py.", ""]
    return "\n".join(head + [source(signal) + "\n" for signal in SIGNALS])


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("testmode_tester.spice")
    path.write_text(deck())
