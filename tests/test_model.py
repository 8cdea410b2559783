import numpy as np
import pytest

from measure import spectrum
from model import equations
from model.equations import Blocks, Curve, Residual, Side

UNIT = 4e-3 / 255
RESISTANCE = 100.0
BLEED = 0.5e-3
TRACK = 2.35e-9
TAU = 125.0 * 0.6e-12
NOTHING = Residual([], [], [])


def straight(slope):
    return Curve([0.0, 1.0], [0.0, slope])


def side(track_error=None, reset_error=None, residual=None):
    return Side(RESISTANCE, BLEED, track_error or straight(TAU), reset_error or straight(TAU), residual or NOTHING)


def ideal(currents=None, **sides):
    currents = UNIT * equations.CELL_UNITS if currents is None else currents
    return Blocks(currents, side(**sides), side(**sides), TRACK)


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
    expected = (positive - negative) * (TRACK - TAU)
    assert equations.areas(codes, blocks, reset=False) == pytest.approx(expected, rel=1e-9)


def test_reset_error_adds_and_track_error_subtracts():
    codes = np.array([0, 64, 255])
    blocks = ideal(track_error=straight(2 * TAU), reset_error=straight(0.5 * TAU))
    positive, negative = equations.levels(codes, blocks)
    assert equations.areas(codes, blocks) == pytest.approx((positive - negative) * (TRACK - 1.5 * TAU), rel=1e-9)


def test_each_output_keeps_its_own_errors():
    # a track error on outn alone shows on outn and not on outp
    codes = np.array([0, 64, 255])
    blocks = Blocks(UNIT * equations.CELL_UNITS, side(), side(track_error=straight(3 * TAU)), TRACK)
    positive, negative = equations.output_areas(codes, blocks)
    level_p, level_n = equations.levels(codes, blocks)
    assert positive == pytest.approx(level_p * TRACK, rel=1e-9)
    assert negative == pytest.approx(level_n * (TRACK - 2 * TAU), rel=1e-9)
    assert equations.areas(codes, blocks) == pytest.approx(positive - negative, rel=1e-12)


def cubic(scale):
    level = np.linspace(0.0, 0.5, 501)
    return Curve(level, scale * level ** 3)


def test_cubic_track_error_gives_its_own_spur():
    # both sides share p + n, so a cubic error leaves (p - n)(S^2 - p n) and the model's analog
    # error is that term less its straight line through the codes
    codes = equations.sine_codes()
    blocks = ideal(track_error=cubic(4e-11), reset_error=straight(0.0))
    positive, negative = equations.levels(codes, blocks)
    record = (positive - negative) * TRACK - 4e-11 * (positive ** 3 - negative ** 3)
    expected = spectrum.error_sfdr(codes, record, 1601)
    assert equations.error_sfdr(codes, blocks, reset=False) == pytest.approx(expected, abs=0.05)
    assert equations.error_sfdr(codes, blocks) == pytest.approx(expected, abs=0.05)
    doubled = ideal(track_error=cubic(8e-11), reset_error=straight(0.0))
    assert equations.error_sfdr(codes, doubled) == pytest.approx(expected - 20 * np.log10(2), abs=0.1)


def test_matched_cubic_errors_cancel_with_reset_only():
    codes = equations.sine_codes()
    blocks = ideal(track_error=cubic(4e-11), reset_error=cubic(4e-11))
    alone = equations.error_sfdr(codes, ideal(track_error=cubic(4e-11), reset_error=straight(0.0)))
    assert equations.error_sfdr(codes, blocks) > alone + 150
    assert equations.error_sfdr(codes, blocks, reset=False) == pytest.approx(alone, abs=1e-9)


# RESIDUAL TERMS

def test_toggled_cells_count_both_directions():
    codes = np.array([0, 16, 15, 15])
    toggles = equations.toggled(codes, UNIT * equations.CELL_UNITS, RESISTANCE)
    # 0 to 16 turns t0 on; 16 to 15 turns t0 off and b0 to b3 on; the record wraps from 15 to 0
    assert toggles == pytest.approx(RESISTANCE * UNIT * np.array([15, 16, 31, 0]), rel=1e-12)


def test_terms_of_a_single_step():
    level = np.array([0.0, 0.0, 0.3, 0.3, 0.1])
    toggles = np.array([0.1, 0.0, 0.3, 0.0, 0.2])
    table = equations.terms(level, toggles)
    column = {name: table[:, index] for index, name in enumerate(equations.TERMS)}
    assert column["step_in"] == pytest.approx([-0.1, 0.0, 0.3, 0.0, -0.2])
    assert column["step_out"] == pytest.approx([0.0, 0.3, 0.0, -0.2, -0.1])
    assert column["step_size"] == pytest.approx([0.1, 0.0, 0.3, 0.0, 0.2])
    assert column["step_level"] == pytest.approx([0.0, 0.0, 0.09, 0.0, -0.02])
    assert column["step_back"] == pytest.approx([-0.2, -0.1, 0.0, 0.3, 0.0])
    assert column["toggled_in"] == pytest.approx(toggles)
    assert column["toggled_out"] == pytest.approx([0.0, 0.3, 0.0, 0.2, 0.1])
    assert column["toggled_in_level"] == pytest.approx([0.0, 0.0, 0.09, 0.0, 0.02])
    assert column["toggled_out_level"] == pytest.approx([0.0, 0.0, 0.0, 0.06, 0.01])
    assert column["toggled_back"] == pytest.approx([0.2, 0.1, 0.0, 0.3, 0.0])


def test_residual_area_of_kept_terms():
    level = np.array([0.0, 0.0, 0.3, 0.3, 0.3])
    residual = Residual(["step_in", "step_out"], [2e-10, -1e-10], [1e-12, 1e-12])
    area = equations.residual_area(level, np.zeros(5), residual)
    # the record wraps from its last sample to its first
    assert area == pytest.approx([-6e-11, -3e-11, 6e-11, 0.0, 3e-11])


def test_residual_reaches_each_side_with_its_own_sign():
    codes = np.array([0, 0, 255, 255])
    stepped = Residual(["step_in"], [1e-10], [1e-12])
    blocks = ideal(residual=stepped)
    positive, negative = equations.levels(codes, blocks)
    swing = positive[2] - positive[1]
    extra = equations.areas(codes, blocks) - (positive - negative) * TRACK
    # p rises and n falls by the same swing into sample 2, and both return into sample 0
    assert extra == pytest.approx([-2e-10 * swing, 0.0, 2e-10 * swing, 0.0], abs=1e-20)


def candidates(rows, seed=5):
    generator = np.random.default_rng(seed)
    level = generator.uniform(0.05, 0.45, rows)
    toggles = 100.0 * UNIT * generator.integers(0, 256, rows)
    return equations.terms(level, toggles)


def test_fit_keeps_the_resolved_terms():
    table = candidates(60)
    names = list(equations.TERMS)
    truth = 2e-11 * table[:, names.index("step_in")] - 5e-11 * table[:, names.index("toggled_in_level")]
    spread = np.random.default_rng(9).normal(0.0, 2e-14, 60)
    fit = equations.fit_residual(table, truth + spread)
    assert fit.names == ("step_in", "toggled_in_level")
    assert fit.coefficients == pytest.approx([2e-11, -5e-11], rel=0.02)
    assert np.all(fit.errors < 0.01 * np.abs(fit.coefficients))


@pytest.mark.parametrize("strong, weak", [("step_out", "step_back"), ("step_back", "step_out")])
def test_fit_drops_a_term_below_its_spread(strong, weak):
    table = candidates(60)
    names = list(equations.TERMS)
    spread = np.random.default_rng(3).normal(0.0, 1e-13, 60)
    residual = 1e-11 * table[:, names.index(strong)] + 1e-15 * table[:, names.index(weak)] + spread
    fit = equations.fit_residual(table, residual)
    assert fit.names == (strong,)
    assert fit.coefficients[0] == pytest.approx(1e-11, rel=0.05)


def test_fit_of_no_residual_keeps_nothing():
    fit = equations.fit_residual(candidates(40), np.zeros(40))
    assert fit.names == () and fit.coefficients.size == 0


@pytest.mark.parametrize("case", ["few", "nan", "columns", "rows"])
def test_bad_fits_fail(case):
    table, residual = candidates(40), np.zeros(40)
    if case == "few":
        table, residual = table[:12], residual[:12]
    elif case == "nan":
        residual[3] = np.nan
    elif case == "columns":
        table = table[:, :-1]
    else:
        residual = residual[:-1]
    with pytest.raises(ValueError):
        equations.fit_residual(table, residual)


@pytest.mark.parametrize("names, coefficients, errors", [
    (["step_up"], [1.0], [0.1]),
    (["step_in", "step_in"], [1.0, 2.0], [0.1, 0.1]),
    (["step_in"], [1.0, 2.0], [0.1]),
    (["step_in"], [np.nan], [0.1]),
    (["step_in"], [1.0], [-0.1]),
])
def test_bad_residuals_fail(names, coefficients, errors):
    with pytest.raises(ValueError):
        Residual(names, coefficients, errors)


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


@pytest.mark.parametrize("currents, track", [
    (np.full(18, UNIT), TRACK),
    (np.where(np.arange(19) == 4, -UNIT, UNIT), TRACK),
    (np.full(19, UNIT), 0.0),
    (np.full(19, UNIT), float("nan")),
])
def test_bad_blocks_fail(currents, track):
    with pytest.raises(ValueError):
        Blocks(currents, side(), side(), track)
