#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run."""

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
from measure import bench, linearity, settling, spectrum, timing  # noqa: E402
from model import blocks  # noqa: E402

SWEEP_START = 1.3e-9  # s, as the linearity bench's post
SWEEP_PERIOD = 3e-9
SWEEP_BEFORE = 50e-12


def load(folder, name="bench.raw"):
    os.environ["SIGNOFF_DIR"] = str(folder)
    return bench.load(name, "time")


def label_axis(axis, xlabel, ylabel, legend=None):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    if legend:
        axis.legend(fontsize=7, loc=legend)


def finish(figure, title, out):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out)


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
    label_axis(axis, "time (ns)", "V")
    axis.legend(fontsize=7, ncol=4, loc="lower left")
    finish(figure, f"Code steps, {label}", out)


def decibels(record):
    magnitude = np.abs(np.fft.rfft(record - record.mean()))
    return 20 * np.log10(magnitude / magnitude.max() + 1e-12)


SINE_START_UP = 24  # the sine benches' start-up tracks before their records


def continuous_spectra(waves, samples, period):
    """Spectra of the continuous output and of its residual, bins 0 to Nyquist, in dBc."""
    record = bench.continuous_record(waves, samples, period)
    fundamental = np.abs(np.fft.rfft(samples.code - np.mean(samples.code))).argmax()
    output = spectrum.continuous_magnitude(record)
    error = spectrum.continuous_magnitude(spectrum.pulse_residual(samples.code, record))
    return [20 * np.log10(magnitude / output[fundamental] + 1e-12) for magnitude in (output, error)]


def sine_plot(folder, out, label):
    waves = load(folder)
    codes = bench.read_codes(ROOT / "benches/vectors/sine.codes")
    samples = bench.coded_samples(waves, "xdut.xrz", codes, SINE_START_UP)
    period = float(np.median(np.diff(bench.clock_edges(waves))))
    values = np.asarray(samples.value)
    output, error = continuous_spectra(waves, samples, period)
    bins = np.arange(len(values) // 2 + 1)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    left.plot(np.arange(len(values)), values, ".-", lw=0.6, ms=4)
    label_axis(left, "sample", "outp - outn at mid-track (V)")
    right.plot(bins[1:], output[1:], "o", ms=4, label="continuous output")
    right.plot(bins[1:], error[1:], "x", ms=4, label="less its linear response")
    right.plot(bins, decibels(blocks.read_record(Path(folder) / "model_record.csv")[1]), "+", ms=5, label="model, period areas")
    right.set_ylim(-100, 5)
    label_axis(right, "bin (64-sample record, fin = 25/64 fs)", "dBc", "lower right")
    finish(figure, f"Sine, {label}", out)


def sweep_errors(folder):
    """INL and DNL of every code from one static sweep, read as the linearity post reads them."""
    waves = load(folder, "linearity.raw")
    codes = bench.read_codes(ROOT / "benches/vectors/linearity.codes")
    difference = bench.voltage(waves, "xdut.x_p") - bench.voltage(waves, "xdut.x_n")
    levels = linearity.sweep_levels(waves["time"], difference, codes, SWEEP_START, SWEEP_PERIOD, SWEEP_BEFORE)
    return linearity.code_errors(levels)


def linearity_plot(folders, out, label):
    worst, worst_inl = None, -1.0
    for folder in folders:
        inl, dnl = sweep_errors(folder)
        if np.max(np.abs(inl)) > worst_inl:
            worst, worst_inl = folder, float(np.max(np.abs(inl)))
    inl, dnl = sweep_errors(worst)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.4), dpi=90, sharex=True)
    top.plot(np.arange(inl.size), inl, lw=0.8)
    label_axis(top, "", "INL (LSB)")
    bottom.plot(np.arange(1, dnl.size + 1), dnl, lw=0.8, color="tab:orange")
    label_axis(bottom, "code", "DNL (LSB)")
    finish(figure, f"Static sweep, worst of {len(folders)} samples ({worst.name}), {label}", out)


def wake_plot(folder, out, label):
    waves = load(folder)
    time = waves["time"]
    pd = bench.voltage(waves, "pd")
    low, high = timing.swing(pd, bench.GATE_SWING)
    release = timing.crossings(time, pd, 0.5 * (low + high), "falling")[-1]
    _, intervals = bench.tracks(waves, "xdut.xcore.xrz")
    middle = timing.middles(intervals)
    value = timing.sample(time, bench.differential(waves), middle)
    settled = np.mean(value[-settling.SETTLED_COUNT:])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.4), dpi=90, sharex=True)
    for node in ("xdut.xcore.vbp", "xdut.xcore.vlow", "xdut.xcore.vcas1"):
        top.plot(time * 1e9, bench.voltage(waves, node), lw=0.8, label=node.split(".")[-1])
    label_axis(top, "", "V", "upper right")
    bottom.plot(time * 1e9, bench.differential(waves), lw=0.6, color="black", label="outp - outn")
    bottom.plot(np.asarray(middle) * 1e9, value, "o", ms=3, color="red", label="mid-track samples")
    bottom.axhline(settled, color="grey", lw=0.6)
    bottom.axvline(release * 1e9, color="grey", lw=0.6, ls="--")
    label_axis(bottom, "time (ns), pd falls at the dashed line", "V", "upper left")
    finish(figure, f"Wake-up at full scale, {label}", out)


def model_plot(folder, out, label):
    _, areas = blocks.read_record(folder / "record.csv")
    bins = np.arange(areas.size // 2 + 1)

    figure, axis = plt.subplots(figsize=(8, 3.4), dpi=90)
    axis.plot(bins, decibels(areas), lw=0.6)
    axis.set_ylim(-130, 5)
    label_axis(axis, f"bin ({areas.size}-sample record)", "dBc")
    finish(figure, f"Model, long record, {label}", out)


def long_plot(transistor, model, out, label):
    """Analog-error spectra of the long sine record: the transistors' continuous output less its
    linear response, and the model's period areas less their straight line, against the fundamental."""
    waves = load(transistor)
    codes = bench.read_codes(ROOT / "benches/vectors/sine_long.codes")
    samples = bench.coded_samples(waves, "xdut.xrz", codes, SINE_START_UP)
    period = float(np.median(np.diff(bench.clock_edges(waves))))
    _, error = continuous_spectra(waves, samples, period)
    model_codes, model_areas = blocks.read_record(Path(model) / "record.csv")
    record = list(samples.code)
    if not any(record[turn:] + record[:turn] == list(model_codes) for turn in range(len(record))):
        raise SystemExit(f"{transistor} and {model} hold different code records")
    bins = np.arange(len(record) // 2 + 1)

    figure, axis = plt.subplots(figsize=(8, 3.4), dpi=90)
    axis.plot(bins[1:], error[1:], "o", ms=3, label="transistors, continuous output")
    fundamental = np.abs(np.fft.rfft(model_areas - model_areas.mean())).max()
    model_error = np.abs(np.fft.rfft(spectrum.analog_error(model_codes, model_areas)))
    axis.plot(bins, 20 * np.log10(model_error / fundamental + 1e-12), "+", ms=3, label="model, period areas")
    axis.set_ylim(-120, -40)
    label_axis(axis, f"bin ({len(record)}-sample record, fin = 205/512 fs)", "analog error (dBc)", "lower right")
    finish(figure, f"Long sine, analog error, {label}", out)


def pedestal(folder):
    """Mean and spread of the end-of-reset level over both outputs, after the first three tracks."""
    levels = bench.pedestals(load(folder), "xdut.xrz", 3)
    return float(np.mean(levels)), float(np.ptp(levels))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--steps", type=Path, help="run folder of the steps bench")
    parser.add_argument("--sine", type=Path, help="run folder of the sine bench")
    parser.add_argument("--steps-label", help="which run made the steps data, for the title")
    parser.add_argument("--sine-label", help="which run made the sine data, for the title")
    parser.add_argument("--linearity", type=Path, nargs="+", help="run folders of the static sweep's samples")
    parser.add_argument("--wake", type=Path, help="run folder of the wake bench")
    parser.add_argument("--label", help="which run made the static sweep and wake data, for the titles")
    parser.add_argument("--model", type=Path, help="run folder of the model bench, whose record.csv is plotted")
    parser.add_argument("--model-label", default="", help="which run made the model record, for the title")
    parser.add_argument("--pedestal", type=Path, nargs="*", default=[], help="run folders of the steps bench whose end-of-reset pedestal is printed")
    parser.add_argument("--long", type=Path, nargs=2, metavar=("TRANSISTOR", "MODEL"),
                        help="run folders of the long sine and of the model on the same record")
    parser.add_argument("--long-label", default="", help="which runs made the long record, for the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    sign_off = [arguments.steps, arguments.sine, arguments.steps_label, arguments.sine_label, arguments.linearity,
                arguments.wake, arguments.label, arguments.model]
    if any(value is not None for value in sign_off):
        if any(value is None for value in sign_off):
            parser.error("the sign-off plots need --steps, --sine, their labels, --linearity, --wake, --label and --model")
        steps_plot(arguments.steps, arguments.out / "steps_tt.png", arguments.steps_label)
        sine_plot(arguments.sine, arguments.out / "sine_tt.png", arguments.sine_label)
        linearity_plot(arguments.linearity, arguments.out / "linearity_tt.png", arguments.label)
        wake_plot(arguments.wake, arguments.out / "wake_tt.png", arguments.label)
        model_plot(arguments.model, arguments.out / "model_tt.png", arguments.model_label)
    elif arguments.long is None:
        parser.error("nothing to plot: give the sign-off run folders or --long")
    if arguments.long is not None:
        long_plot(*arguments.long, arguments.out / "long_tt.png", arguments.long_label)
    for folder in arguments.pedestal:
        level, spread = pedestal(folder)
        print(f"pedestal {folder}: {level:.3f} V, spread {spread * 1e3:.1f} mV")


if __name__ == "__main__":
    main()
