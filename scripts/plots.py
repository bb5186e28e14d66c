#!/usr/bin/env python3
"""Datasheet plots from the records of a signoff run.

usage: python3 scripts/plots.py [RUN_FOLDER]   (default build/signoff/hagstone_flash/spec)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hagstone.linearity import dnl_inl, levels_from_counts, peak  # noqa: E402
from hagstone.records import read_codes  # noqa: E402
from hagstone.spectrum import sndr_db  # noqa: E402

LSB = 0.03125
CYCLES = 61

# converter_ramp: 1.1 V over 142 samples from 90 ns, the first code read belongs to the sample at 82.5 ns
RAMP_SPAN = 1.1
RAMP_SAMPLES = 142
RAMP_FIRST = -1.5



def ramp_plot(run, out):
    codes = read_codes(run / "converter_ramp" / "tt" / "codes.txt")
    step = RAMP_SPAN / RAMP_SAMPLES
    inputs = np.clip(-RAMP_SPAN / 2 + step * (np.arange(len(codes)) + RAMP_FIRST), -RAMP_SPAN / 2, RAMP_SPAN / 2)
    ideal = np.clip(np.floor(inputs / LSB) + 16, 0, 31)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=80)
    axes.step(inputs * 1e3, codes, where="post", label="transistors, tt")
    axes.plot(inputs * 1e3, ideal, color="0.6", linewidth=0.8, label="ideal")
    axes.set_xlabel("differential input at sampling (mV)")
    axes.set_ylabel("output code")
    axes.set_xlim(-560, 560)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "ramp_tt.png")
    plt.close(figure)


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
    plt.close(figure)


def linearity_plot(run, out):
    rows = (run / "model_linearity" / "tt_sample_1" / "ramp_counts.txt").read_text().split("\n")
    curves = [dnl_inl(levels_from_counts([int(value) for value in row.split()])) for row in rows if row.strip()]
    order = np.argsort([peak(dnl) for dnl, _ in curves])
    picks = {"median": order[len(order) // 2], "95th percentile": order[int(0.95 * (len(order) - 1))]}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=80, sharex=True)
    for label, index in picks.items():
        dnl, inl = curves[index]
        upper.plot(range(1, 31), dnl, marker=".", label=f"{label} instance, peak {peak(dnl):.2f} LSB")
        lower.plot(range(1, 32), inl, marker=".", label=f"{label} instance, peak {peak(inl):.2f} LSB")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    upper.set_title("model, tt, sample 1, ranked by peak DNL over 100 instances", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "dnl_inl_tt.png")
    plt.close(figure)


def offset_plot(run, out):
    values = []
    for log in sorted((run / "comparator_offset").glob("tt_sample_*/run.log")):
        found = [line.split("=")[1] for line in log.read_text().splitlines() if line.startswith("offset_mv =")]
        if len(found) != 1:
            raise ValueError(f"{log}: no single offset_mv line")
        values.append(float(found[0]))
    if len(values) < 30:
        raise ValueError(f"{len(values)} comparator offsets in values.csv, 30 expected")
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=80)
    axes.hist(values, bins=12, color="0.5", edgecolor="black")
    axes.set_xlabel("comparator 1 offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"drawn slice, extracted, tt, {len(values)} samples: sigma {np.std(values, ddof=1):.2f} mV",
                   fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "offset_tt.png")
    plt.close(figure)


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/hagstone_flash/spec")
    out = Path(__file__).resolve().parent.parent / "doc"
    ramp_plot(run, out)
    spectrum_plot(run, out)
    linearity_plot(run, out)
    offset_plot(run, out)
    print(f"plots written to {out}")


if __name__ == "__main__":
    main()
