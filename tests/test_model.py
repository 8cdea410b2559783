import numpy as np
import pytest

from measure import spectrum
from model import equations
from model.equations import Blocks, Curve, Side

UNIT = 4e-3 / 255
RESISTANCE = 100.0
BLEED = 0.5e-3
TRACK = 2.35e-9


def flat(value):
    return Curve([0.0, 1.0], [value, value])


def side(ron_track=None, ron_reset=None, start=0.0, end=0.0):
    return Side(RESISTANCE, BLEED, ron_track or flat(25.0), ron_reset or flat(25.0), start, end)


def ideal(currents=None, **sides):
    currents = UNIT * equations.CELL_UNITS if currents is None else currents
    return Blocks(currents, side(**sides), side(**sides), TRACK, 0.6e-12)


def with_weight(cell, units):
    currents = UNIT * equations.CELL_UNITS.astype(float)
    currents[equations.CELLS.index(cell)] = UNIT * units
    return currents


# CODES AND LEVELS

@pytest.mark.parametrize("code, cells", [
    (0, []),
    (19, ["t0", "b0", "b1"]),
    (16, ["t0"]),
    (15, ["b0", "b1", "b2", "b3"]),
    (255, equations.CELLS),
])
def test_selected_cells(code, cells):
    on = equations.selected(np.array([code]))[0]
    assert [name for name, chosen in zip(equations.CELLS, on) if chosen] == cells


@pytest.mark.parametrize("codes", [np.array([256]), np.array([-1]), np.array([1.5]), np.array([[1]])])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        equations.selected(codes)


def test_levels_follow_the_code_on_both_sides():
    codes = np.arange(256)
    positive, negative = equations.levels(codes, ideal())
    assert positive == pytest.approx(RESISTANCE * (BLEED + UNIT * codes), rel=1e-12)
    assert negative == pytest.approx(RESISTANCE * (BLEED + UNIT * (255 - codes)), rel=1e-12)


def test_sine_codes():
    codes = equations.sine_codes()
    assert codes.shape == (4096,)
    assert codes.min() == 0 and codes.max() == 255
    assert int(np.argmax(np.abs(np.fft.rfft(codes - codes.mean()))[1:])) + 1 == 1601
    with pytest.raises(ValueError):
        equations.sine_codes(4096, 1600)


# ERROR AREAS

def test_error_area_of_a_constant_resistance_is_tau_v():
    level = np.array([0.1, 0.4])
    area = equations.track_error(level, side(), 0.5e-12)
    assert area == pytest.approx((RESISTANCE + 25.0) * 0.5e-12 * level, rel=1e-9)


def test_error_area_of_a_sloped_resistance():
    # Ron = 20 + 30 v, so F(v) = (R + 20) v + 15 v^2
    sloped = Curve([0.0, 1.0], [20.0, 50.0])
    area = equations.track_error(np.array([0.4]), side(ron_track=sloped), 1e-12)
    assert area[0] == pytest.approx(1e-12 * (120.0 * 0.4 + 15.0 * 0.16), rel=1e-6)


def test_reset_ron_is_read_at_the_source_below_out():
    sloped = Curve([0.0, 1.0], [20.0, 120.0])
    ron = equations.reset_ron(side(ron_reset=sloped))
    # y = out R / (R + Ron(0)) = 0.5 * 100 / 120
    assert ron(0.5) == pytest.approx(20.0 + 100.0 * 0.5 * 100.0 / 120.0)


def test_residual_area_of_a_single_step():
    level = np.array([0.0, 0.0, 0.3, 0.3, 0.3])
    stepped = side(start=2e-10, end=-1e-10)
    area = equations.residual_area(level, stepped)
    # the step in gives 2e-10 s/V times the fall, the step out -1e-10 s/V times the rise, and
    # the record wraps from its last sample to its first
    assert area == pytest.approx([6e-11, -3e-11, -6e-11, 0.0, 3e-11])


def test_matched_track_and_reset_cancel():
    codes = equations.sine_codes()
    blocks = ideal()
    areas = equations.areas(codes, blocks)
    positive, negative = equations.levels(codes, blocks)
    assert areas == pytest.approx((positive - negative) * TRACK, rel=1e-9)


def test_reset_left_out_keeps_the_track_error():
    codes = np.array([0, 128, 255])
    blocks = ideal()
    positive, negative = equations.levels(codes, blocks)
    expected = (positive - negative) * TRACK - (RESISTANCE + 25.0) * 0.6e-12 * (positive - negative)
    assert equations.areas(codes, blocks, reset=False) == pytest.approx(expected, rel=1e-9)


# SFDR

def test_ideal_weights_give_the_code_sfdr():
    codes = equations.sine_codes()
    assert equations.sfdr(codes, ideal()) == pytest.approx(spectrum.sfdr(codes, 1601), abs=1e-6)


def test_one_weight_error_of_known_size():
    codes = equations.sine_codes()
    bit = (codes >> 3) & 1
    expected = spectrum.sfdr(codes - bit, 1601)  # the 8-unit cell built as 7
    figure = equations.sfdr(codes, ideal(with_weight("b3", 7)))
    assert figure == pytest.approx(expected, abs=1e-6)
    assert figure < spectrum.sfdr(codes, 1601) - 10


@pytest.mark.parametrize("small, large", [("b1", "b2"), ("b2", "b1")])
def test_the_larger_weight_error_sets_the_spur(small, large):
    codes = equations.sine_codes()
    currents = UNIT * equations.CELL_UNITS.astype(float)
    currents[equations.CELLS.index(small)] += 0.05 * UNIT
    currents[equations.CELLS.index(large)] += 0.8 * UNIT
    record = codes + 0.05 * ((codes >> int(small[1])) & 1) + 0.8 * ((codes >> int(large[1])) & 1)
    assert equations.sfdr(codes, ideal(currents)) == pytest.approx(spectrum.sfdr(record, 1601), abs=1e-6)


def test_noise_draw_is_seeded():
    blocks = ideal()
    blocks.noise = 1e-3
    codes = equations.sine_codes()
    first = equations.sfdr(codes, blocks, generator=np.random.default_rng(1))
    again = equations.sfdr(codes, blocks, generator=np.random.default_rng(1))
    other = equations.sfdr(codes, blocks, generator=np.random.default_rng(2))
    assert first == again != other


# NOISE

def test_white_noise_averaged_over_the_track():
    # a one-sided density d averaged over T gives d^2 / (2 T) in power
    frequency = np.linspace(1e3, 2e12, 2_000_001)
    density = np.full_like(frequency, 2e-9)
    noise = equations.sampled_noise(frequency, density, 2e-9, 1e3)
    assert noise == pytest.approx(2e-9 / np.sqrt(2 * 2e-9), rel=0.01)


def test_noise_below_the_band_is_left_out():
    frequency = np.linspace(1e3, 2e9, 200_001)
    density = np.where(frequency < 1e6, 1e-6, 0.0)
    assert equations.sampled_noise(frequency, density, 2e-9, 2e6) == 0.0
    assert equations.sampled_noise(frequency, density, 2e-9, 1e3) == pytest.approx(1e-6 * np.sqrt(1e6 - 1e3), rel=0.01)


@pytest.mark.parametrize("frequency, density, lowest", [
    ([1.0, 2.0, 3.0], [1e-9, -1e-9, 1e-9], 1.0),
    ([1.0, 2.0, 3.0], [1e-9, np.nan, 1e-9], 1.0),
    ([1.0, 3.0, 2.0], [1e-9, 1e-9, 1e-9], 1.0),
    ([1.0, 2.0, 3.0], [1e-9, 1e-9], 1.0),
    ([1.0, 2.0, 3.0], [1e-9, 1e-9, 1e-9], 5.0),
])
def test_bad_noise_fails(frequency, density, lowest):
    with pytest.raises(ValueError):
        equations.sampled_noise(frequency, density, 2e-9, lowest)


# BAD PARAMETERS

@pytest.mark.parametrize("level, value", [
    ([0.0], [1.0]),
    ([0.0, 0.0], [1.0, 2.0]),
    ([0.1, 0.0], [1.0, 2.0]),
    ([0.0, 1.0], [1.0, np.inf]),
    ([0.0, 1.0], [1.0]),
])
def test_bad_curves_fail(level, value):
    with pytest.raises(ValueError):
        Curve(level, value)


@pytest.mark.parametrize("currents, track, capacitance", [
    (np.full(18, UNIT), TRACK, 1e-12),
    (np.where(np.arange(19) == 4, -UNIT, UNIT), TRACK, 1e-12),
    (np.full(19, UNIT), 0.0, 1e-12),
    (np.full(19, UNIT), TRACK, float("nan")),
])
def test_bad_blocks_fail(currents, track, capacitance):
    with pytest.raises(ValueError):
        Blocks(currents, side(), side(), track, capacitance)
