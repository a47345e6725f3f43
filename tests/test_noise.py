# ------------------------------------------------------------------------------
# test_noise.py: noise integral, spot density and negative terms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import assert_measure_failed, copy_case, figures, run_measure, write_state
from measure import MeasureError
from measure.files import read_noise
from measure.noise import band_power, negative_share, spot_density

FREQ    = np.logspace(-1, 6, 141)
FLICKER = 1e-9          # V^2 at 1 Hz
WHITE   = 1e-14         # V^2/Hz


def write_noise(path, freq, total, devices):
    names = ["frequency", "onoise_spectrum", "frequency", "inoise_spectrum"] + list(devices)
    columns = [freq, total, freq, total * 4] + list(devices.values())
    lines = [" " + " ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def spectrum(freq=FREQ):
    flicker = FLICKER / freq
    return flicker + WHITE, {"onoise.m.xcore.x1": flicker, "onoise_r.xcore.x2.rbody_thermal": np.full(freq.shape, WHITE)}


def noise_run(folder, devices=None):
    total, own = spectrum()
    write_noise(folder / "noise.txt", FREQ, total, devices or own)
    write_state(folder)
    return run_measure("noise", folder)


# ------------------------------------------------------------------------------
# Integral and spot density
# ------------------------------------------------------------------------------

def test_flicker_band_is_log_ratio():
    assert band_power(FREQ, FLICKER / FREQ, 0.1, 10) == pytest.approx(FLICKER * np.log(100), rel=1e-9)


def test_white_band_is_width():
    assert band_power(FREQ, np.full(FREQ.shape, WHITE), 0.1, 10) == pytest.approx(WHITE * 9.9, rel=1e-9)


def test_band_edges_between_grid_points():
    freq = np.array([0.05, 0.5, 50.0])
    assert band_power(freq, FLICKER / freq, 0.1, 10) == pytest.approx(FLICKER * np.log(100), rel=1e-9)


def test_spot_density_between_points():
    freq = np.array([100.0, 10e3])
    assert spot_density(freq, FLICKER / freq, 1e3) == pytest.approx(FLICKER / 1e3, rel=1e-9)


def test_band_outside_sweep_fails():
    with pytest.raises(MeasureError, match="outside the sweep"):
        band_power(FREQ[20:], FLICKER / FREQ[20:], 0.1, 10)


@pytest.mark.parametrize("first, second", [(-2e-15, -1e-15), (-1e-15, -2e-15)])
def test_negative_share_takes_the_larger(first, second):
    total = np.array([1e-12, 1e-12])
    devices = np.array([[first, 0.0], [0.0, second]])
    share, row, column = negative_share(total, devices)

    assert share == pytest.approx(2e-3)
    assert (row, column) == ((0, 0) if first < second else (1, 1))


# ------------------------------------------------------------------------------
# Post
# ------------------------------------------------------------------------------

def test_post_prints_known_figures(run_folder):
    result = noise_run(run_folder)

    assert result.returncode == 0, result.stderr
    values = dict(figures(result))
    assert values["noise_uvrms"] == pytest.approx(np.sqrt(FLICKER * np.log(100) + WHITE * 9.9) * 1e6, rel=1e-5)
    assert values["noise_1khz_nv"] == pytest.approx(np.sqrt(FLICKER / 1e3 + WHITE) * 1e9, rel=1e-5)
    assert values["negative_share_ppm"] == 0


def test_post_fails_on_negative_switch(run_folder):
    copy_case("noise_switch", run_folder)
    result = run_measure("noise", run_folder)
    assert_measure_failed(result, "xshift_vref.xn1")


def test_post_passes_a_negligible_negative_term(run_folder):
    total, devices = spectrum()
    devices["onoise.m.xmux.xn1"] = -1e-6 * total
    result = noise_run(run_folder, devices)

    assert result.returncode == 0, result.stderr
    assert dict(figures(result))["negative_share_ppm"] == pytest.approx(1.0, rel=1e-5)


def test_post_fails_on_nan(run_folder):
    total, devices = spectrum()
    write_noise(run_folder / "noise.txt", FREQ, total, devices)
    text = (run_folder / "noise.txt").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[4], "-nan", 1)
    (run_folder / "noise.txt").write_text("\n".join(text) + "\n")
    write_state(run_folder)
    assert_measure_failed(run_measure("noise", run_folder), "not finite")


def test_post_fails_without_device_terms(run_folder):
    total, _ = spectrum()
    write_noise(run_folder / "noise.txt", FREQ, total, {})
    write_state(run_folder)
    assert_measure_failed(run_measure("noise", run_folder), "no device terms")


def test_post_fails_on_missing_file(run_folder):
    write_state(run_folder)
    assert_measure_failed(run_measure("noise", run_folder), "missing file")


def test_post_fails_on_garbled_file(run_folder):
    total, devices = spectrum()
    write_noise(run_folder / "noise.txt", FREQ, total, devices)
    text = (run_folder / "noise.txt").read_text()
    (run_folder / "noise.txt").write_text(text.replace("e-", "x-", 1))
    write_state(run_folder)
    assert_measure_failed(run_measure("noise", run_folder), "not a number")


def test_reader_drops_repeated_frequency(tmp_path):
    total, devices = spectrum()
    write_noise(tmp_path / "noise.txt", FREQ, total, devices)
    freq, read_total, read_devices, names = read_noise(tmp_path / "noise.txt")

    assert names == list(devices)
    assert np.allclose(freq, FREQ) and np.allclose(read_total, total)
    assert read_devices.shape == (len(FREQ), 2)
