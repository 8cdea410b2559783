import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import netlist, rawfile, terminals, timing

GATE_SWING = 0.5  # V, below this a gate or the clock never switched
RESIDUE_ADVANCE = 100e-12  # s, residue read before the reset switch starts to turn off
CONTINUOUS_POINTS = 100  # parts of a period in the continuous output record
SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}


@dataclass
class Samples:
    edge: np.ndarray  # index of the clk rising edge that launched the code
    start: np.ndarray
    stop: np.ndarray
    middle: np.ndarray
    value: np.ndarray  # differential output at mid-track
    code: np.ndarray


# INPUTS

def number(text):
    """A SPICE number such as 250n or 1.5u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+))(?:e([-+]?\d+))?(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    exponent = int(match[2] or 0) + SUFFIXES.get(match[3], 0)
    return float(f"{match[1]}e{exponent}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise ValueError(f"run folder {folder} does not exist")
    return Path(folder)


def load(name, scale=None):
    path = run_folder() / name
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    waves = rawfile.read(path)
    first = next(iter(waves))
    if scale and first != scale:
        raise ValueError(f"{path} is swept over {first}, not {scale}")
    return waves


def read_codes(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read code file {path}: {error.strerror}") from None
    codes = []
    for line_number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        if not re.fullmatch(r"\s*\d+\s*", line) or int(line) > 255:
            raise ValueError(f"{path} line {line_number}: {line!r} is not a code from 0 to 255")
        codes.append(int(line))
    if not codes:
        raise ValueError(f"{path} lists no codes")
    return np.array(codes)


def voltage(waves, node):
    return terminals.node_voltage(waves, node)


def current(waves, source):
    for key in (f"i({source})", f"{source}#branch"):
        if key in waves:
            return waves[key]
    raise KeyError(f"current of {source} is not in the waveforms")


def differential(waves):
    return voltage(waves, "outp") - voltage(waves, "outn")


# CLOCK AND TRACKS

def clock_edges(waves):
    clock = voltage(waves, "clk")
    low, high = timing.swing(clock, GATE_SWING)
    return timing.crossings(waves["time"], clock, 0.5 * (low + high), "rising")


def tracks(waves, rz):
    """Track intervals with the index of the clk rising edge last before each."""
    intervals = timing.on_intervals(waves["time"], voltage(waves, f"{rz}.gtp"), GATE_SWING)
    edges = np.searchsorted(clock_edges(waves), intervals[:, 0], side="left") - 1

    # A track before the first clock edge carries no code.
    intervals, edges = intervals[edges >= 0], edges[edges >= 0]
    if len(edges) == 0:
        raise ValueError("no track interval follows a clock edge")
    if np.any(np.diff(edges) != 1):
        raise ValueError("track intervals are not one per clock period")
    return edges, intervals


def coded_samples(waves, rz, codes, skip=0, trailing=False):
    """Mid-track samples, one per code. With trailing, the run may go on past the code file,
    and its later tracks come last with code -1."""
    edges, intervals = tracks(waves, rz)
    last = len(codes) - 1
    if edges[-1] < last or (edges[-1] > last and not trailing):
        raise ValueError(f"last track follows clock edge {edges[-1]}, but the code file ends at edge {last}")
    if not 0 <= skip < len(edges):
        raise ValueError(f"cannot skip {skip} of {len(edges)} tracks")
    edges, intervals = edges[skip:], intervals[skip:]
    middle = timing.middles(intervals)
    value = timing.sample(waves["time"], differential(waves), middle)
    code = np.where(edges <= last, codes[np.minimum(edges, last)], -1)
    return Samples(edges, intervals[:, 0], intervals[:, 1], middle, value, code)


def period_areas(waves, samples, period):
    """Area of the differential output over each whole period, from the start of its track.

    The windows follow the clock edges, each offset by the median delay from edge to track
    start, so they tile the record with no gap or overlap whatever the jitter of the gates.
    """
    return window_areas(waves, samples, period, differential(waves))


def output_period_areas(waves, samples, period, node):
    """Area of one output over each period, in the windows of period_areas."""
    return window_areas(waves, samples, period, voltage(waves, node))


def window_areas(waves, samples, period, values):
    if not period > 0:
        raise ValueError(f"period {period:.4g} s is not positive")
    time = waves["time"]
    launches = clock_edges(waves)[samples.edge]
    starts = launches + float(np.median(samples.start - launches))
    return np.array([timing.average(time, values, start, start + period) * period for start in starts])


def continuous_record(waves, samples, period, points=CONTINUOUS_POINTS):
    """The differential output averaged over POINTS equal parts of each period, one row a sample.

    The periods are the windows of period_areas, so the rows join into one stretch of whole periods.
    """
    if not period > 0 or points < 2:
        raise ValueError(f"period {period:.4g} s in {points} parts cannot be sampled")
    time = waves["time"]
    launches = clock_edges(waves)[samples.edge]
    first = launches[0] + float(np.median(samples.start - launches))
    bounds = first + period * np.arange(len(samples.edge) * points + 1) / points
    return timing.averages(time, differential(waves), bounds).reshape(len(samples.edge), points)


def residues(waves, rz, samples):
    """Differential output 100 ps before the turn-off of the reset that follows each track."""
    time = waves["time"]
    gate = voltage(waves, f"{rz}.grp")
    resets = timing.on_intervals(time, gate, GATE_SWING)
    chosen = []
    for index, stop in enumerate(samples.stop):
        later = resets[resets[:, 0] >= stop]
        if len(later) == 0:
            raise ValueError(f"no complete reset after the track that ends at {stop:.4g} s")
        if index + 1 < len(samples.start) and later[0, 0] >= samples.start[index + 1]:
            raise ValueError(f"no reset between the tracks at {stop:.4g} s and {samples.start[index + 1]:.4g} s")
        chosen.append(later[0])
    reads = timing.turn_off_starts(time, gate, np.array(chosen)) - RESIDUE_ADVANCE
    return timing.sample(time, differential(waves), reads)


def pedestals(waves, rz, skip=0):
    """Each output just before each track gate rises through mid-swing, after SKIP tracks, one row a side."""
    _, intervals = tracks(waves, rz)
    if not 0 <= skip < len(intervals):
        raise ValueError(f"cannot skip {skip} of {len(intervals)} tracks")
    reads = intervals[skip:, 0] - RESIDUE_ADVANCE
    return np.array([timing.sample(waves["time"], voltage(waves, side), reads) for side in ("outp", "outn")])


def full_scale_current(waves, samples, probes, code=255):
    """Mean over the tracks at CODE of the current through the first probe less the second, read at mid-track."""
    middles = samples.middle[samples.code == code]
    if len(middles) == 0:
        raise ValueError(f"no track holds code {code}")
    positive, negative = (timing.sample(waves["time"], current(waves, probe), middles) for probe in probes)
    difference = float(np.mean(positive - negative))
    if not difference > 0:
        raise ValueError(f"current at code {code} is {difference:.4g} A, so the outputs are swapped or dead")
    return difference


# DEVICE VOLTAGE

def device_stress(waves):
    """The worst device and every other within terminals.TIE_MARGIN of it, worst first."""
    folder = run_folder()
    devices = netlist.flatten([folder / "run.sp", folder / "cells.spice"])
    return terminals.near_worst(devices, waves)


def stress_words(stresses):
    worst, others = stresses[0], stresses[1:]
    words = (f"worst device {worst.device.name} ({worst.device.model}), "
             f"{worst.high} above {worst.low} at {worst.time * 1e9:.3f} ns")
    if not others:
        return words + f"; no other device within {terminals.TIE_MARGIN * 1e3:.0f} mV"
    ties = ", ".join(f"{stress.device.name} ({stress.device.model}) {stress.volts:.5f} V, "
                     f"{stress.high} above {stress.low} at {stress.time * 1e9:.3f} ns" for stress in others)
    return words + f"; within {terminals.TIE_MARGIN * 1e3:.0f} mV: {ties}"


# OUTPUT

def report(figures, words=()):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    for line in words:
        print(line)


def run(measure):
    """Call measure; any failure exits 1 with a one-line reason."""
    try:
        measure()
    except Exception as error:  # a post that cannot measure must fail, whatever the cause
        reason = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"{Path(sys.argv[0]).stem}: {reason}".replace("\n", " "), file=sys.stderr)
        sys.exit(1)
