#!/usr/bin/env python3
"""Datasheet plots from the run folders of the steps and sine benches."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import bench  # noqa: E402


def load(folder):
    os.environ["SIGNOFF_DIR"] = str(folder)
    return bench.load("bench.raw", "time")


def steps_plot(folder, out, label):
    waves = load(folder)
    codes = bench.read_codes(ROOT / "benches/vectors/steps.codes")
    samples = bench.coded_samples(waves, "xdut.xrz", codes, 3)
    time = waves["time"] * 1e9
    outp, outn = bench.voltage(waves, "outp"), bench.voltage(waves, "outn")

    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=90)
    axis.plot(time, outp, lw=0.8, label="outp")
    axis.plot(time, outn, lw=0.8, label="outn")
    axis.plot(time, outp - outn, lw=0.8, color="black", label="outp - outn")
    axis.plot(np.asarray(samples.middle) * 1e9, samples.value, "o", ms=3, color="red", label="mid-track samples")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Code steps, {label}")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=4, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def decibels(record):
    spectrum = np.abs(np.fft.rfft(record - record.mean()))
    return 20 * np.log10(spectrum / spectrum.max() + 1e-12)


def sine_plot(folder, out, label):
    waves = load(folder)
    codes = bench.read_codes(ROOT / "benches/vectors/sine.codes")
    samples = bench.coded_samples(waves, "xdut.xrz", codes, 3)
    period = float(np.median(np.diff(bench.clock_edges(waves))))
    values = np.asarray(samples.value)
    areas = bench.period_areas(waves, samples, period)
    bins = np.arange(len(values) // 2 + 1)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    left.plot(np.arange(len(values)), values, ".-", lw=0.6, ms=4)
    left.set_xlabel("sample")
    left.set_ylabel("outp - outn at mid-track (V)")
    left.grid(alpha=0.3)
    right.plot(bins, decibels(areas), "o", ms=4, label="period areas")
    right.plot(bins, decibels(values), "x", ms=4, label="mid-track")
    right.set_ylim(-100, 5)
    right.set_xlabel("bin (64-sample record, fin = 25/64 fs)")
    right.set_ylabel("dBc")
    right.grid(alpha=0.3)
    right.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Sine, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=Path, required=True, help="run folder of the steps bench")
    parser.add_argument("--sine", type=Path, required=True, help="run folder of the sine bench")
    parser.add_argument("--steps-label", required=True, help="which run made the steps data, for the title")
    parser.add_argument("--sine-label", required=True, help="which run made the sine data, for the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    steps_plot(arguments.steps, arguments.out / "steps_tt.png", arguments.steps_label)
    sine_plot(arguments.sine, arguments.out / "sine_tt.png", arguments.sine_label)


if __name__ == "__main__":
    main()
