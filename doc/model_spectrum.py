# ------------------------------------------------------------------------------
# model_spectrum.py: VREF spectrum of the model under logic ripple
# ------------------------------------------------------------------------------
# Run by make spectrum after the model bench at tt:
#   python3 doc/model_spectrum.py build/model_tt/spec/model/tt

import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot

ROOT    = Path(__file__).resolve().parents[1]
PICTURE = ROOT / "doc" / "model_spectrum.png"

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------
# 100 mV of 10 MHz square wave on 5.0 V, its amplitude swept by a 100 Hz
# raised cosine. The tanh gives edges of about 1.6 ns.
VDD       = 5.0
STEP_V    = 0.1
CLOCK_HZ  = 10e6
ENVELOPE  = 100.0
EDGE      = 0.05
STOP_S    = 20e-3
SAMPLE_S  = 5e-9

DECK = f"""nanbgr model spectrum: logic ripple on VDD
.control
pre_osdi nanbgr.osdi
.endc
.include model_card.spice
.temp 27
Bsupply vdd 0 V = {VDD} + {STEP_V}*(1 - cos(2*pi*{ENVELOPE}*time))/2*(1 + tanh(sin(2*pi*{CLOCK_HZ}*time)/{EDGE}))/2
Vvddl   vddl 0 dc 1.8
Vsel0   tsel0 0 dc 0
Vsel1   tsel1 0 dc 0
Vsel2   tsel2 0 dc 0
Vsel3   tsel3 0 dc 0
Cvref   vref  0 2p
Cvtest  vtest 0 20p
Nmodel vdd 0 vddl tsel0 tsel1 tsel2 tsel3 vref vtest nanbgr_model
.options reltol=1e-4
.control
set num_threads=1
save v(vref)
tran {SAMPLE_S} {STOP_S} 0 {SAMPLE_S}
linearize v(vref)
wrdata spectrum_vref.txt v(vref)
.endc
.end
"""


def spectrum(time, values):
    """One-sided amplitude spectrum with a Hann window, in V."""
    window = np.hanning(len(values))
    amplitude = np.abs(np.fft.rfft((values - values.mean()) * window)) * 2 / window.sum()
    return np.fft.rfftfreq(len(values), time[1] - time[0]), amplitude


def main(folder):
    folder = Path(folder).resolve()
    for name in ("model_card.spice", "nanbgr.osdi"):
        if not (folder / name).is_file():
            sys.exit(f"{folder / name}: missing, run the model bench at tt first")

    deck = folder / "spectrum.sp"
    deck.write_text(DECK)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "spectrum.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout or not (folder / "spectrum_vref.txt").is_file():
        sys.exit(f"ngspice failed, see {folder / 'spectrum.log'}")

    time, vref = np.loadtxt(folder / "spectrum_vref.txt", skiprows=1, unpack=True)
    freq, amplitude = spectrum(time, vref)
    keep = freq >= 10
    level = 20 * np.log10(np.maximum(amplitude[keep], 1e-15) / 1e-6)

    # Figure
    figure, axes = plot.subplots(figsize=(6.4, 3.6), dpi=120)
    axes.semilogx(freq[keep], level, linewidth=0.6, color="#1f4e79")
    axes.set_xlim(10, 1e8)
    axes.set_ylim(max(level.min(), -120), level.max() + 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VREF (dB re 1 uV)")
    axes.set_title("VREF spectrum, model, 100 mV 10 MHz square wave on 5.0 V", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(PICTURE)
    print(f"wrote {PICTURE}; largest line {level.max():.1f} dB re 1 uV at {freq[keep][np.argmax(level)]:.4g} Hz")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "model_tt" / "spec" / "model" / "tt")
