#!/usr/bin/env python3
# ------------------------------------------------------------
# datasheet_plots.py  datasheet curves from a sign-off run
# ------------------------------------------------------------
"""Usage: PYTHONPATH=. python3 scripts/datasheet_plots.py [RUN] [OUT]

RUN is the folder of a whole `signoff run signoff/bisalt.toml` (default
build/signoff/bisalt), OUT the folder of the PNGs (default doc).
"""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

from bisalt import measure, post

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_lv")
VDD = {"tt": 1.8, "ss_cold": 1.5, "ss_hot": 1.5, "ff_hot": 1.98, "ff_hot_lv": 1.5}
SIZE = (6.0, 3.6)
DPI = 90


def run_folder(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise SystemExit(f"no run of {bench} at {corner} in {run}")
    return path


# ------------------------------------------------------------
# Static transfer at every corner
# ------------------------------------------------------------

def static_transfer(run, out):
    figure, (transfer, error) = plot.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner in CORNERS:
        trace = measure.read_trace(os.path.join(run_folder(run, "static", corner), "trace.txt"))
        levels = post.static_levels(trace, VDD[corner])
        inputs = np.array([level for level, _ in levels])
        codes = np.array([codes[-1] for _, codes in levels], dtype=float)
        line = codes[0] + (codes[-1] - codes[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
        transfer.plot(inputs, codes, "o-", markersize=3, label=corner)
        error.plot(inputs, codes - line, "o-", markersize=3, label=corner)
    transfer.set_xlabel("differential input (V)")
    transfer.set_ylabel("code")
    transfer.grid(True, alpha=0.3)
    error.axhline(2, color="red", linewidth=0.8)
    error.axhline(-2, color="red", linewidth=0.8)
    error.set_xlabel("differential input (V)")
    error.set_ylabel("error from endpoint line (LSB)")
    error.set_ylim(-2.5, 2.5)
    error.grid(True, alpha=0.3)
    error.legend(fontsize=7)
    figure.suptitle("Static transfer, transistors with the extracted DAC, 16 DC inputs", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "static_transfer.png"), dpi=DPI)


# ------------------------------------------------------------
# Transistor sine spectrum at tt
# ------------------------------------------------------------

def sine_spectrum(run, out):
    trace = measure.read_trace(os.path.join(run_folder(run, "sine", "tt"), "trace.txt"))
    codes = np.array([code for _, code in measure.codes_at_valid(trace, VDD["tt"])][-64:], dtype=float)
    figures = measure.spectrum(codes)
    power = measure.power_spectrum(codes)
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-12))
    figure, axes = plot.subplots(figsize=SIZE)
    axes.stem(np.arange(power.size) / codes.size, decibels, bottom=-100, basefmt=" ")
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("dBc")
    axes.set_title(f"Transistor sine at tt, 64 codes: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sine_spectrum_tt.png"), dpi=DPI)


# ------------------------------------------------------------
# Model linearity and Monte Carlo at ss_cold
# ------------------------------------------------------------

def model_linearity(run, out):
    codes = measure.read_codes(os.path.join(run_folder(run, "model", "ss_cold"), "model_ramp_codes.txt"))
    figures = measure.linearity(codes)
    figure, (dnl, inl) = plot.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    dnl.plot(np.arange(1, 1023), figures["dnl"], linewidth=0.6)
    dnl.set_ylabel("DNL (LSB)")
    dnl.grid(True, alpha=0.3)
    inl.plot(np.arange(1, 1024), figures["inl"], linewidth=0.6)
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.grid(True, alpha=0.3)
    dnl.set_title(f"Model at ss_cold, noise-free: DNL {figures['dnl_worst_lsb']:+.2f}, "
                  f"INL {figures['inl_worst_lsb']:+.2f} LSB", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_linearity.png"), dpi=DPI)


def model_yield(run, out):
    folders = sorted(glob.glob(os.path.join(run, "spec", "model_mc", "ss_cold_sample_*")))
    if not folders:
        raise SystemExit(f"no Monte Carlo runs in {run}")
    figure, axes = plot.subplots(figsize=SIZE)
    for folder in folders:
        draws = np.loadtxt(os.path.join(folder, "model_mc_draws.txt"))
        inl = np.abs(draws[:, 0])
        good = np.mean((draws[:, 2] == 0) & (inl <= 1.0)) * 100
        axes.hist(inl, bins=40, histtype="step",
                  label=f"kit draw {folder.rsplit('_', 1)[-1]}: yield {good:.1f} %")
    axes.axvline(1.0, color="red", linewidth=0.8)
    axes.set_xlabel("worst |INL| of a draw (LSB)")
    axes.set_ylabel("draws")
    axes.set_title("Model Monte Carlo at ss_cold, 1000 draws for each kit draw", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "model_mc_yield.png"), dpi=DPI)


def main(argv):
    run = argv[1] if len(argv) > 1 else os.path.join("build", "signoff", "bisalt")
    out = argv[2] if len(argv) > 2 else "doc"
    static_transfer(run, out)
    sine_spectrum(run, out)
    model_linearity(run, out)
    model_yield(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
