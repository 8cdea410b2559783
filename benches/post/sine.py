import argparse
import os
import sys
from pathlib import Path

import numpy as np

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import bench, fitting, spectrum, timing  # noqa: E402
from model import blocks, equations  # noqa: E402


def model_figures(codes):
    """The same record through the model, from block runs at this run's corner and seed.

    The analog error is taken without the noise draw, as the transistor transient has none.
    """
    folder = bench.run_folder()
    temperature, seed = os.environ.get("SIGNOFF_TEMP"), blocks.mismatch_seed()
    if temperature is None:
        raise ValueError("SIGNOFF_TEMP must be set for the model")
    setting = blocks.Setting(folder / "model", blocks.header_from_run(folder / "run.sp"), folder / "cells.spice",
                             float(temperature))
    model, details = blocks.measure(setting, 1 / (blocks.PERIOD * len(codes)))
    blocks.write_record(folder / "model_record.csv", codes,
                        equations.areas(codes, model, generator=np.random.default_rng(seed)))
    figures = {"model_sfdr_dbc": equations.sfdr(codes, model, generator=np.random.default_rng(seed)),
               "model_error_sfdr_dbc": equations.error_sfdr(codes, model)}
    positive, negative = equations.output_areas(codes, model)
    figures.update(second_harmonics("model_", codes, positive, negative, equations.fundamental_bin(codes)))
    return figures, blocks.residual_words(model, details)


def second_harmonics(prefix, codes, positive, negative, fundamental):
    """H2 of the analog error of the difference and of each output, against the differential fundamental."""
    difference = positive - negative
    return {f"{prefix}error_h2_dbc": spectrum.error_harmonic(codes, difference, 2, fundamental),
            f"{prefix}error_h2_p_dbc": spectrum.error_harmonic(codes, positive, 2, fundamental, difference),
            f"{prefix}error_h2_n_dbc": spectrum.error_harmonic(codes, negative, 2, fundamental, difference)}


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    codes = bench.read_codes(arguments.codes)
    samples = bench.coded_samples(waves, arguments.rz, codes, arguments.skip)
    time = waves["time"]

    period = float(np.median(np.diff(bench.clock_edges(waves))))
    power = (bench.voltage(waves, "avdd_src") * -bench.current(waves, "vavdd")
             + bench.voltage(waves, "dvdd_src") * -bench.current(waves, "vdvdd"))
    mean_power = timing.average(time, power, samples.start[0], samples.start[-1] + period)

    # the last area needs a whole period after its track starts
    areas = bench.period_areas(waves, samples, period)

    fundamental = int(np.argmax(np.abs(np.fft.rfft(samples.code))[1:])) + 1
    figures = {
        "sample_error_lsb": fitting.worst_line_error(samples.code, samples.value),
        "power_mw": mean_power * 1e3,
        "sfdr_dbc": spectrum.sfdr(areas, fundamental),
        "error_sfdr_dbc": spectrum.error_sfdr(samples.code, areas, fundamental),
        "midtrack_sfdr_dbc": spectrum.sfdr(samples.value, fundamental),
        "ideal_sfdr_dbc": spectrum.sfdr(samples.code, fundamental),
    }
    # the continuous output, whose spectrum keeps where in each period the charge arrives
    figures.update(spectrum.continuous_figures(samples.code, bench.continuous_record(waves, samples, period), fundamental))
    outputs = [bench.output_period_areas(waves, samples, period, node) for node in ("outp", "outn")]
    figures.update(second_harmonics("", samples.code, *outputs, fundamental))
    words = []
    if arguments.model:
        model, words = model_figures(samples.code)
        figures["model_sfdr_dbc"] = model["model_sfdr_dbc"]
        figures["sfdr_gap_db"] = abs(figures["model_sfdr_dbc"] - figures["sfdr_dbc"])
        figures["model_error_sfdr_dbc"] = model["model_error_sfdr_dbc"]
        figures["error_sfdr_gap_db"] = abs(figures["model_error_sfdr_dbc"] - figures["error_sfdr_dbc"])
        figures.update({name: value for name, value in model.items() if "_h2_" in name})
        words.append("model_error_sfdr_dbc is the model's analog error without its noise draw, as the transistor "
                     "transient has no noise")
    bench.report(figures, words)


def main():
    parser = argparse.ArgumentParser(description="Coherent sine: mid-track line error, power, SFDR of the continuous output and of the period areas, analog-error and ideal SFDR.")
    parser.add_argument("--codes", required=True, help="code file, start-up codes and then the record")
    parser.add_argument("--rz", required=True, help="hierarchical prefix of the rz_core instance, such as xdut.xrz")
    parser.add_argument("--skip", type=int, default=0, help="start-up tracks before the record")
    parser.add_argument("--model", action="store_true", help="also run the model's blocks and print the SFDR and analog-error SFDR gaps")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
