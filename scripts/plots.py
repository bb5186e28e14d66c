#!/usr/bin/env python3
"""Datasheet plots from a signoff run: the typical ramp's transfer curve and the
typical output spectrum. Writes doc/ramp_tt.png and doc/spectrum_tt.png.

usage: python3 scripts/plots.py [RUN_FOLDER]   (default build/signoff/hagstone_flash/spec)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hagstone.records import read_codes  # noqa: E402
from hagstone.spectrum import sndr_db  # noqa: E402

LSB = 0.03125
SPAN = 1.2
CYCLES = 61


def ramp_plot(run, out):
    codes = read_codes(run / "converter_ramp" / "tt" / "codes.txt")
    ramp_samples = 158
    step = SPAN / ramp_samples
    inputs = -SPAN / 2 + step * (np.arange(len(codes)) - 1.5)
    ideal = np.clip(np.floor(inputs / LSB) + 16, 0, 31)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=80)
    axes.step(inputs * 1e3, codes, where="post", label="transistors, tt")
    axes.plot(inputs * 1e3, ideal, color="0.6", linewidth=0.8, label="ideal")
    axes.set_xlabel("differential input at sampling (mV)")
    axes.set_ylabel("output code")
    axes.set_xlim(-600, 600)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "ramp_tt.png")


def spectrum_plot(run, out):
    codes = np.array(read_codes(run / "converter_sndr" / "tt" / "codes.txt", 128), dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum_db = 10 * np.log10(np.maximum(spectrum / spectrum.max(), 1e-12))
    frequency = np.arange(len(spectrum)) * 200.0 / len(codes)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=80)
    axes.stem(frequency[1:], spectrum_db[1:], bottom=-80, markerfmt=" ", basefmt=" ")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB below the tone)")
    axes.set_ylim(-80, 5)
    axes.set_title(f"95.3125 MHz, -0.5 dBFS, tt: SNDR {sndr_db(codes, CYCLES):.1f} dB", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_tt.png")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hagstone_flash/spec")
    out = Path(__file__).resolve().parent.parent / "doc"
    ramp_plot(run, out)
    spectrum_plot(run, out)
    print(f"plots written to {out}")


if __name__ == "__main__":
    main()
