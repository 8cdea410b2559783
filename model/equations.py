from dataclasses import dataclass

import numpy as np

from measure import spectrum

THERMOMETER = 15
BINARY_UNITS = (1, 2, 4, 8)
CELL_UNITS = np.array([16] * THERMOMETER + list(BINARY_UNITS))
CELLS = [f"t{index}" for index in range(THERMOMETER)] + [f"b{bit}" for bit in range(len(BINARY_UNITS))]
FULL_SCALE = 255
RECORD = 4096
CYCLES = 1601  # fin = 1601/4096 fs, near 0.4 fs and coprime with the record
SWING_POINTS = 201


@dataclass
class Curve:
    """A quantity tabulated against the voltage on the output node."""
    level: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        self.level = np.asarray(self.level, dtype=float)
        self.value = np.asarray(self.value, dtype=float)
        if self.level.ndim != 1 or self.level.shape != self.value.shape or self.level.size < 2:
            raise ValueError("a curve needs matching level and value arrays of two points or more")
        if not np.all(np.isfinite(self.level)) or not np.all(np.isfinite(self.value)):
            raise ValueError("a curve holds values that are not finite")
        if np.any(np.diff(self.level) <= 0):
            raise ValueError("curve levels must rise")

    def __call__(self, level):
        return np.interp(level, self.level, self.value)


@dataclass
class Side:
    resistance: float  # ohm, track resistor
    bleed: float  # A
    ron_track: Curve  # ohm against out
    ron_reset: Curve  # ohm against the reset switch's source y
    step_start: float  # s, residual area per volt of code step into this sample
    step_end: float  # s, area per volt of the step to the next sample


@dataclass
class Blocks:
    cell_currents: np.ndarray  # A, t0 to t14 and b0 to b3
    positive: Side
    negative: Side
    track_time: float  # s
    out_capacitance: float  # F
    noise: float = 0.0  # V rms on each level, an estimate from .noise

    def __post_init__(self):
        self.cell_currents = np.asarray(self.cell_currents, dtype=float)
        if self.cell_currents.shape != (len(CELLS),):
            raise ValueError(f"{len(CELLS)} cell currents are needed, not {self.cell_currents.size}")
        if not np.all(self.cell_currents > 0):
            raise ValueError("every cell current must be positive")
        for name in ("track_time", "out_capacitance"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")
        if not self.noise >= 0:
            raise ValueError("noise must be zero or positive")


# CODES

def selected(codes):
    """Cells that steer to the positive side, one row a code."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("codes must be a list of integers")
    if codes.size and (codes.min() < 0 or codes.max() > FULL_SCALE):
        raise ValueError(f"codes must lie from 0 to {FULL_SCALE}")
    segments = codes[:, None] >> 4
    thermometer = np.arange(THERMOMETER)[None, :] < segments
    binary = (codes[:, None] >> np.arange(len(BINARY_UNITS))[None, :]) & 1 == 1
    return np.hstack([thermometer, binary])


def sine_codes(record=RECORD, cycles=CYCLES, amplitude=127.5, phase=0.0):
    """Full-scale coherent sine, rounded to codes."""
    if np.gcd(record, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {record} samples do not visit every phase")
    angle = 2 * np.pi * cycles * np.arange(record) / record + phase
    return np.clip(np.floor(127.5 + amplitude * np.sin(angle) + 0.5), 0, FULL_SCALE).astype(int)


# LEVELS

def levels(codes, blocks):
    """v = R (I_bleed + sum of the cell currents that the code steers to the side), both sides."""
    on = selected(codes)
    positive = blocks.positive.resistance * (blocks.positive.bleed + on @ blocks.cell_currents)
    negative = blocks.negative.resistance * (blocks.negative.bleed + ~on @ blocks.cell_currents)
    return positive, negative


# ERROR AREAS

def swing_integral(level, resistance, ron):
    """F(v) = integral from 0 to v of (R + Ron(u)) du, so that E(v) = C F(v) = tau(v) v."""
    level = np.asarray(level, dtype=float)
    top = max(float(np.max(level, initial=0.0)), 1e-3)
    grid = np.linspace(0.0, top, SWING_POINTS)
    integrand = resistance + ron(grid)
    steps = 0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)
    return np.interp(level, grid, np.concatenate(([0.0], np.cumsum(steps))))


def reset_ron(side):
    """Reset Ron against out: the reset switch's source y sits at out R / (R + Ron)."""
    def ron(out):
        source = out * side.resistance / (side.resistance + side.ron_reset(0.0))
        return side.ron_reset(source)
    return ron


def track_error(level, side, capacitance):
    return capacitance * swing_integral(level, side.resistance, side.ron_track)


def reset_error(level, side, capacitance):
    return capacitance * swing_integral(level, side.resistance, reset_ron(side))


def residual_area(level, side):
    """E_x: the summing node's residual after the step into each sample, and the next step's leak.

    The record is taken as periodic, as a coherent record is.
    """
    before, after = np.roll(level, 1), np.roll(level, -1)
    return side.step_start * (before - level) + side.step_end * (after - level)


# SAMPLE AREAS

def side_areas(level, side, blocks, reset=True):
    """A_k = v_k T_track - E_track(v_k) + E_reset(v_k) + E_x(k)."""
    area = level * blocks.track_time - track_error(level, side, blocks.out_capacitance)
    if reset:
        area = area + reset_error(level, side, blocks.out_capacitance)
    return area + residual_area(level, side)


def areas(codes, blocks, reset=True, generator=None):
    """Differential area of each sample; noise is drawn on each level when a generator is given."""
    positive, negative = levels(codes, blocks)
    if generator is not None and blocks.noise > 0:
        positive = positive + generator.normal(0.0, blocks.noise / np.sqrt(2), positive.size)
        negative = negative + generator.normal(0.0, blocks.noise / np.sqrt(2), negative.size)
    return (side_areas(positive, blocks.positive, blocks, reset)
            - side_areas(negative, blocks.negative, blocks, reset))


def sfdr(codes, blocks, reset=True, generator=None):
    codes = np.asarray(codes)
    fundamental = int(np.argmax(np.abs(np.fft.rfft(codes - codes.mean()))[1:])) + 1
    return spectrum.sfdr(areas(codes, blocks, reset, generator), fundamental)


# NOISE

def sampled_noise(frequency, density, track_time, lowest):
    """Rms noise on a level taken as the mean over the track, from a one-sided density in V/sqrt(Hz).

    Averaging over T_track weights the density by sinc^2(f T_track); the band starts at the
    record's first bin, and everything above it folds into the samples.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("noise needs matching frequency and density arrays")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density is not finite and positive")
    if np.any(np.diff(frequency) <= 0) or not 0 < lowest < frequency[-1]:
        raise ValueError("noise frequencies must rise and cover the band")
    inside = frequency >= lowest
    grid = np.concatenate(([lowest], frequency[inside]))
    power = np.interp(grid, frequency, density ** 2) * np.sinc(grid * track_time) ** 2
    return float(np.sqrt(np.trapezoid(power, grid)))
