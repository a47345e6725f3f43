# ------------------------------------------------------------------------------
# test_ripple.py: VREF mean shift under high-frequency supply ripple
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import assert_measure_failed, copy_case, figures, run_measure, write_transient
from measure import MeasureError
from measure.files import Segment, read_segments
from measure.ripple import segment_windows, settled_mean, shift_mv

US = 1e-6

QUIET = Segment("quiet", 0.0, 0.0, 4 * US)


def time_grid(end, step, seed=1):
    """Uneven points, fine enough for the 30 MHz segment."""
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(step * generator.uniform(0.5, 1.5, int(2 * end / step)))))
    return np.append(time[time < end], end)


def segment_wave(time, segments, shifts, amplitude=5e-3, tau=2 * US):
    """1.2 V, then in each ripple segment a sine and a step of its shift settling with tau."""
    wave = np.full(time.shape, 1.2)
    for segment, shift in zip(segments[1:], shifts):
        inside = (time >= segment.start) & (time < segment.end)
        elapsed = time[inside] - segment.start
        wave[inside] += (shift * (1 - np.exp(-elapsed / tau))
                         + amplitude * np.sin(2 * np.pi * segment.frequency * elapsed + 0.4))
    return wave


def write_run(folder, case, shifts, vreg=2.4, current=25e-6, tau=2 * US):
    copy_case(case, folder)
    segments = read_segments(folder / "segments.txt")
    time = time_grid(segments[-1].end, 1e-9)
    vref = segment_wave(time, segments, shifts, tau=tau)
    write_transient(folder / "ripple.txt", time, vref, np.full(time.shape, vreg) + (vref - 1.2) * 8,
                    np.full(time.shape, -current))


# ------------------------------------------------------------------------------
# Windows and means
# ------------------------------------------------------------------------------

def test_windows_end_at_the_segment_end():
    previous, last = segment_windows(Segment("30mhz", 3e7, 28 * US, 52 * US))

    assert previous == (pytest.approx(48 * US), pytest.approx(50 * US))
    assert last == (pytest.approx(50 * US), 52 * US)


def test_mean_of_settled_sine_is_its_offset():
    segment = Segment("10mhz", 1e7, 4 * US, 28 * US)
    time = time_grid(28 * US, 1e-9)
    values = 1.2 + 0.05 * np.sin(2 * np.pi * 1e7 * time + 0.4)

    mean, change = settled_mean(time, values, segment)

    assert mean == pytest.approx(1.2, abs=1e-6)
    assert abs(change) < 1e-6


@pytest.mark.parametrize("shift", [0.8e-3, -0.8e-3])
def test_shift_is_a_magnitude_in_mv(shift):
    segments = [QUIET, Segment("10mhz", 1e7, 4 * US, 28 * US)]
    time = time_grid(28 * US, 1e-9)
    vref = segment_wave(time, segments, [shift])

    assert shift_mv(time, vref, *segments) == pytest.approx(0.8, rel=1e-2)


def test_part_period_window_is_refused():
    with pytest.raises(MeasureError, match="6.6 ripple periods, not a whole number"):
        segment_windows(Segment("3mhz", 3.3e6, 28 * US, 52 * US))


def test_short_segment_is_refused():
    with pytest.raises(MeasureError, match="shorter than two 2 us windows"):
        segment_windows(Segment("10mhz", 1e7, 4 * US, 7 * US))


# ------------------------------------------------------------------------------
# Bench files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, shifts, expected", [
    ("ripple_schedule", [-0.8e-3, 0.3e-3], [("shift_10mhz_mv", 0.8), ("shift_30mhz_mv", 0.3)]),
    ("ripple_reversed", [-0.8e-3, 0.3e-3], [("shift_30mhz_mv", 0.8), ("shift_10mhz_mv", 0.3)]),
])
def test_ripple_bench_prints_each_segment(run_folder, case, shifts, expected):
    write_run(run_folder, case, shifts)

    result = run_measure("ripple", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == [(name, pytest.approx(value, rel=1e-2)) for name, value in expected]


def test_ripple_bench_reports_unsettled_segment(run_folder):
    # 3 mV settling with 12 us still moves 0.09 mV over the last window
    write_run(run_folder, "ripple_schedule", [-3e-3, 3e-3], tau=12 * US)

    result = run_measure("ripple", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert result.stdout.startswith("ripple: VREF mean moved more than 0.05 mV")
    assert "(segment 10mhz, 30mhz)" in result.stdout


def test_ripple_bench_refuses_latched_state(run_folder):
    write_run(run_folder, "ripple_schedule", [-0.8e-3, 0.3e-3], vreg=4.2, current=250e-6)

    result = run_measure("ripple", run_folder)

    assert result.returncode == 0, result.stderr
    assert figures(result) == []
    assert result.stdout.startswith("state: not working (segment quiet: vreg 4.2 V")


def test_ripple_bench_refuses_missing_waveform(run_folder):
    copy_case("ripple_schedule", run_folder)

    assert_measure_failed(run_measure("ripple", run_folder), "ripple.txt: missing file")


def test_ripple_bench_refuses_short_run(run_folder):
    copy_case("ripple_schedule", run_folder)
    time = np.linspace(0, 40 * US, 4001)
    write_transient(run_folder / "ripple.txt", time, np.full(time.shape, 1.2), np.full(time.shape, 2.4),
                    np.full(time.shape, -25e-6))

    assert_measure_failed(run_measure("ripple", run_folder), "segment 30mhz, 28 to 52 us, lies outside the run")


@pytest.mark.parametrize("case, message", [
    ("bad_ripple_overlap",   "line 3: segment 30mhz starts before segment 10mhz ends"),
    ("bad_ripple_garbled",   "line 3: not a number: '5.2e-5e'"),
    ("bad_ripple_fraction",  "a 2 us window holds 6.6 ripple periods, not a whole number"),
    ("bad_ripple_no_quiet",  "line 1: the quiet segment must come first"),
    ("bad_ripple_truncated", "truncated: the last line, line 3, has no end of line"),
])
def test_ripple_bench_refuses_bad_schedule(run_folder, case, message):
    write_run(run_folder, "ripple_schedule", [-0.8e-3, 0.3e-3])
    copy_case(case, run_folder)

    assert_measure_failed(run_measure("ripple", run_folder), message)


def test_ripple_bench_refuses_missing_schedule(run_folder):
    write_run(run_folder, "ripple_schedule", [-0.8e-3, 0.3e-3])
    (run_folder / "segments.txt").unlink()

    assert_measure_failed(run_measure("ripple", run_folder), "segments.txt: missing file")
