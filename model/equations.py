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
TERMS = (
    "step_in",  # V, level less the level before
    "step_out",  # V, next level less this one
    "step_size",  # V, size of the step in
    "step_level",  # V^2, step in times the level
    "step_back",  # V, the step into the sample before
    "toggled_in",  # V, R times the current of every cell that toggles into the sample
    "toggled_out",  # V, the same at the step out
    "toggled_in_level",  # V^2
    "toggled_out_level",  # V^2
    "toggled_back",  # V, cells toggled into the sample before
)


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
class Residual:
    """Residual area of a sample as a sum of kept terms, each a coefficient times a candidate."""
    names: tuple  # kept candidates, from TERMS
    coefficients: np.ndarray  # s or s/V, as the term is in V or V^2
    errors: np.ndarray  # standard errors of the coefficients

    def __post_init__(self):
        self.names = tuple(self.names)
        self.coefficients = np.asarray(self.coefficients, dtype=float).reshape(-1)
        self.errors = np.asarray(self.errors, dtype=float).reshape(-1)
        unknown = [name for name in self.names if name not in TERMS]
        if unknown:
            raise ValueError(f"unknown residual terms {unknown}")
        if len(set(self.names)) != len(self.names):
            raise ValueError("a residual term is named twice")
        if not len(self.names) == self.coefficients.size == self.errors.size:
            raise ValueError("residual names, coefficients and errors differ in number")
        if not np.all(np.isfinite(self.coefficients)) or not np.all(self.errors >= 0):
            raise ValueError("residual coefficients are not finite or their errors not positive")


@dataclass
class Side:
    resistance: float  # ohm, track resistor
    bleed: float  # A
    track_error: Curve  # V s against the level, v T_track less the track window's area
    reset_error: Curve  # V s against the level, the area of the rest of the period
    residual: Residual


@dataclass
class Blocks:
    cell_currents: np.ndarray  # A, t0 to t14 and b0 to b3
    positive: Side
    negative: Side
    track_time: float  # s
    noise: float = 0.0  # V rms on each level, an estimate from .noise

    def __post_init__(self):
        self.cell_currents = np.asarray(self.cell_currents, dtype=float)
        if self.cell_currents.shape != (len(CELLS),):
            raise ValueError(f"{len(CELLS)} cell currents are needed, not {self.cell_currents.size}")
        if not np.all(self.cell_currents > 0):
            raise ValueError("every cell current must be positive")
        if not self.track_time > 0:
            raise ValueError("track_time must be positive")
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

def static_levels(codes, currents, resistance, bleed):
    """v = R (I_bleed + sum of the cell currents that the code steers to the side), p and n."""
    on = selected(codes)
    currents = np.asarray(currents, dtype=float)
    positive = resistance[0] * (bleed[0] + on @ currents)
    negative = resistance[1] * (bleed[1] + ~on @ currents)
    return positive, negative


def levels(codes, blocks):
    return static_levels(codes, blocks.cell_currents, (blocks.positive.resistance, blocks.negative.resistance),
                         (blocks.positive.bleed, blocks.negative.bleed))


def toggled(codes, currents, resistance):
    """R times the current of the cells that change side at the step into each sample.

    The record is taken as periodic, so the first sample's step comes from the last.
    """
    on = selected(codes)
    changed = on != np.roll(on, 1, axis=0)
    return resistance * (changed @ np.asarray(currents, dtype=float))


# RESIDUAL TERMS

def terms(level, toggles):
    """Every candidate of TERMS for each sample, one column a term, the record taken as periodic."""
    level, toggles = np.asarray(level, dtype=float), np.asarray(toggles, dtype=float)
    if level.ndim != 1 or level.shape != toggles.shape:
        raise ValueError("levels and toggled currents must be matching lists")
    before, after = np.roll(level, 1), np.roll(level, -1)
    step = level - before
    toggles_out = np.roll(toggles, -1)
    columns = {
        "step_in": step,
        "step_out": after - level,
        "step_size": np.abs(step),
        "step_level": step * level,
        "step_back": np.roll(step, 1),
        "toggled_in": toggles,
        "toggled_out": toggles_out,
        "toggled_in_level": toggles * level,
        "toggled_out_level": toggles_out * level,
        "toggled_back": np.roll(toggles, 1),
    }
    return np.column_stack([columns[name] for name in TERMS])


def terms_of(table, residual):
    """The kept terms' sum on each row of a table of every candidate."""
    chosen = [TERMS.index(name) for name in residual.names]
    return np.asarray(table, dtype=float)[:, chosen] @ residual.coefficients


def residual_area(level, toggles, residual):
    """E_x of each sample from the kept terms."""
    return terms_of(terms(level, toggles), residual)


def fit_residual(table, residual, limit=3.0, spare=5):
    """Least squares of the residual areas on the candidate columns, by backward elimination.

    The term whose coefficient is least resolved (|coefficient| over its standard error) is
    dropped until every kept one stands above limit. There is no constant, because a sample
    that no step reaches has no residual by construction.
    """
    table, residual = np.asarray(table, dtype=float), np.asarray(residual, dtype=float)
    if table.ndim != 2 or table.shape != (residual.size, len(TERMS)):
        raise ValueError(f"the fit needs one row of {len(TERMS)} candidates for each residual")
    if not np.all(np.isfinite(table)) or not np.all(np.isfinite(residual)):
        raise ValueError("the residual fit holds values that are not finite")
    if residual.size < len(TERMS) + spare:
        raise ValueError(f"{residual.size} residuals cannot resolve {len(TERMS)} candidate terms")
    kept = list(range(len(TERMS)))
    while kept:
        columns = table[:, kept]
        if np.linalg.matrix_rank(columns) < len(kept):
            # columns that the codes cannot tell apart: drop the last of the dependent ones
            for index in range(len(kept)):
                if np.linalg.matrix_rank(columns[:, :index + 1]) < index + 1:
                    kept.pop(index)
                    break
            continue
        coefficients, _, _, _ = np.linalg.lstsq(columns, residual, rcond=None)
        left = residual - columns @ coefficients
        variance = left @ left / (residual.size - len(kept))
        errors = np.sqrt(variance * np.diag(np.linalg.inv(columns.T @ columns)))
        ratio = np.abs(coefficients) / np.where(errors > 0, errors, 1.0)
        ratio[errors == 0] = np.where(coefficients[errors == 0] == 0, 0.0, np.inf)
        weakest = int(np.argmin(ratio))
        if ratio[weakest] > limit:
            return Residual([TERMS[index] for index in kept], coefficients, errors)
        kept.pop(weakest)
    return Residual([], [], [])


# SAMPLE AREAS

def side_areas(level, toggles, side, blocks, reset=True):
    """A_k = v_k T_track - E_track(v_k) + E_reset(v_k) + E_x(k)."""
    area = level * blocks.track_time - side.track_error(level)
    if reset:
        area = area + side.reset_error(level)
    return area + residual_area(level, toggles, side.residual)


def output_areas(codes, blocks, reset=True, generator=None):
    """Area of each sample on outp and on outn; noise is drawn on each level when a generator is given."""
    positive, negative = levels(codes, blocks)
    if generator is not None and blocks.noise > 0:
        positive = positive + generator.normal(0.0, blocks.noise / np.sqrt(2), positive.size)
        negative = negative + generator.normal(0.0, blocks.noise / np.sqrt(2), negative.size)
    return (side_areas(positive, toggled(codes, blocks.cell_currents, blocks.positive.resistance),
                       blocks.positive, blocks, reset),
            side_areas(negative, toggled(codes, blocks.cell_currents, blocks.negative.resistance),
                       blocks.negative, blocks, reset))


def areas(codes, blocks, reset=True, generator=None):
    """Differential area of each sample."""
    positive, negative = output_areas(codes, blocks, reset, generator)
    return positive - negative


def fundamental_bin(codes):
    codes = np.asarray(codes)
    return int(np.argmax(np.abs(np.fft.rfft(codes - codes.mean()))[1:])) + 1


def sfdr(codes, blocks, reset=True, generator=None):
    return spectrum.sfdr(areas(codes, blocks, reset, generator), fundamental_bin(codes))


def error_sfdr(codes, blocks, reset=True, generator=None):
    """SFDR of the areas' analog error, the areas less their straight line through the codes."""
    return spectrum.error_sfdr(codes, areas(codes, blocks, reset, generator), fundamental_bin(codes))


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
