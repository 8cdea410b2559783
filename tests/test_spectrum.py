import numpy as np
import pytest

from measure.spectrum import analog_error, best_sine_codes, error_harmonic, error_sfdr, harmonic_bin, sfdr

N = np.arange(64)


def test_known_spur():
    record = 100 * np.sin(2 * np.pi * 25 * N / 64) + 1.0 * np.cos(2 * np.pi * 7 * N / 64) + 40
    assert sfdr(record) == pytest.approx(40.0)
    assert sfdr(record, 25) == pytest.approx(40.0)


def test_nyquist_bin_counts_and_dc_does_not():
    record = 100 * np.sin(2 * np.pi * 25 * N / 64) + 0.1 * (-1.0) ** N + 1000
    assert sfdr(record) == pytest.approx(20 * np.log10(100 / 0.2))


def test_given_fundamental():
    record = 100 * np.sin(2 * np.pi * 25 * N / 64) + 10 * np.sin(2 * np.pi * 3 * N / 64)
    assert sfdr(record, 3) == pytest.approx(-20.0)


@pytest.mark.parametrize("record, fundamental", [
    (np.zeros(64), None),
    (np.sin(2 * np.pi * 25 * N / 64), 40),
    ([1.0, 2.0], None),
    (np.where(N == 3, np.nan, 1.0), None),
])
def test_bad_records_fail(record, fundamental):
    with pytest.raises(ValueError):
        sfdr(record, fundamental)


def test_search_result():
    codes, figure = best_sine_codes()
    assert codes.shape == (64,)
    assert codes.dtype.kind == "i"
    assert 0 <= codes.min() and codes.max() <= 255
    assert codes.max() - codes.min() >= 240
    assert figure == pytest.approx(sfdr(codes))
    assert np.argmax(np.abs(np.fft.rfft(codes))[1:]) + 1 == 25
    # the 51.6 to 59.4 dBc range over amplitude and phase, topped by a finer amplitude grid
    assert 59.4 <= figure < 62


def test_search_beats_full_scale_phase_zero():
    plain = np.floor(127.5 + 127.5 * np.sin(2 * np.pi * 25 * N / 64) + 0.5)
    assert best_sine_codes()[1] > sfdr(plain)


# ANALOG ERROR

SINE = 127.5 + 120 * np.sin(2 * np.pi * 25 * N / 64)


def test_error_spur_against_fundamental():
    # 3 mV a code, 10 mV offset and a 0.6 LSB tone at bin 11 that the straight line cannot take
    record = 0.01 + 3e-3 * (SINE + 0.6 * np.cos(2 * np.pi * 11 * N / 64))
    assert error_sfdr(SINE, record) == pytest.approx(20 * np.log10(120 / 0.6))
    assert error_sfdr(SINE, record, 25) == pytest.approx(20 * np.log10(120 / 0.6))


def test_error_leaves_out_gain_and_quantisation():
    codes = np.floor(SINE + 0.5)
    record = -2e-3 * codes + 0.2e-3 * 0.01 * np.sin(2 * np.pi * 7 * N / 64)
    # sfdr of the record sees the quantisation; the analog error sees only the small tone
    assert sfdr(record) < 60
    assert error_sfdr(codes, record) > 75
    assert error_sfdr(codes, 1.1 * record) == pytest.approx(error_sfdr(codes, record))


@pytest.mark.parametrize("codes, record, fundamental", [
    (SINE, SINE[:60], None),
    (SINE, 1e-3 * SINE, 40),
    (SINE, np.where(N == 3, np.nan, SINE), None),
    (np.full(64, 7.0), SINE, None),
])
def test_error_bad_inputs_fail(codes, record, fundamental):
    with pytest.raises(ValueError):
        error_sfdr(codes, record, fundamental)


# HARMONICS OF THE ANALOG ERROR

@pytest.mark.parametrize("order, fundamental, size, expected", [
    (2, 25, 64, 14), (3, 25, 64, 11), (4, 25, 64, 28), (5, 25, 64, 3), (2, 1601, 4096, 894), (3, 5, 64, 15),
])
def test_harmonic_bins_fold(order, fundamental, size, expected):
    assert harmonic_bin(order, fundamental, size) == expected


@pytest.mark.parametrize("order, fundamental, size", [(1, 25, 64), (2, 0, 64), (2, 33, 64), (2, 32, 64), (3, 16, 64)])
def test_harmonic_bins_that_are_no_spur_fail(order, fundamental, size):
    with pytest.raises(ValueError):
        harmonic_bin(order, fundamental, size)


def second_harmonic(size):
    return size * np.cos(2 * np.pi * 14 * N / 64 + 0.3)


def test_error_harmonic_known_answer():
    record = 0.01 + 3e-3 * (SINE + second_harmonic(0.6) + 0.2 * np.cos(2 * np.pi * 11 * N / 64))
    assert error_harmonic(SINE, record, 2) == pytest.approx(20 * np.log10(0.6 / 120), abs=1e-6)
    assert error_harmonic(SINE, record, 3, 25) == pytest.approx(20 * np.log10(0.2 / 120), abs=1e-6)
    assert error_harmonic(SINE, record, 4) < -250


def test_error_harmonic_of_one_output_against_the_difference():
    # the tone sits on outp alone, and each output carries half the differential signal
    positive = 0.2 + 1.5e-3 * SINE + 3e-3 * second_harmonic(0.6)
    negative = 0.2 - 1.5e-3 * SINE
    difference = positive - negative
    assert error_harmonic(SINE, positive, 2, 25, difference) == pytest.approx(20 * np.log10(0.6 / 120), abs=1e-6)
    assert error_harmonic(SINE, negative, 2, 25, difference) < -250
    assert error_harmonic(SINE, difference, 2) == pytest.approx(20 * np.log10(0.6 / 120), abs=1e-6)
    # against its own half-size fundamental, one output reads 6 dB higher
    assert error_harmonic(SINE, positive, 2) == pytest.approx(20 * np.log10(0.6 / 60), abs=0.01)


@pytest.mark.parametrize("codes, record, order, reference", [
    (SINE, SINE[:60], 2, None),
    (SINE, SINE, 2, SINE[:60]),
    (SINE, SINE, 2, np.where(N == 3, np.nan, SINE)),
    (SINE, np.where(N == 3, np.nan, SINE), 2, None),
    (SINE, SINE + second_harmonic(1.0), 1, None),
    (np.full(64, 7.0), SINE, 2, None),
    (SINE, np.zeros(64), 2, SINE),
])
def test_error_harmonic_bad_inputs_fail(codes, record, order, reference):
    with pytest.raises(ValueError):
        error_harmonic(codes, record, order, None, reference)


def test_analog_error_is_the_record_less_its_line():
    # an error with no mean and no slope of its own, so the fitted line is the straight part exactly
    codes = np.array([0, 10, 20, 30, 40])
    error = np.array([1e-3, -1e-3, -1e-3, 1e-3, 0.0])
    assert analog_error(codes, 0.5 + 2e-3 * codes + error) == pytest.approx(error, abs=1e-12)
    assert analog_error(codes, 0.5 - 2e-3 * codes + error[::-1]) == pytest.approx(error[::-1], abs=1e-12)


# CONTINUOUS OUTPUT

from measure.spectrum import continuous_figures, pulse_residual  # noqa: E402

POINTS = 20
CODES = best_sine_codes()[0].astype(float)


def pulse_train(codes, pulse):
    """Each code times a pulse that starts a period before its own row, summed, one row a period."""
    taps = pulse.reshape(-1, POINTS)
    return sum(np.outer(np.roll(codes, lag - 1), taps[lag]) for lag in range(len(taps)))


# a precursor late in the period before (the code's steering seen through the reset), then half a
# period of track with a settling edge and a small reset tail
PHASE = np.arange(POINTS) / POINTS
PULSE = np.concatenate([np.where(PHASE > 0.7, 0.04 * np.sin(np.pi * (PHASE - 0.7) / 0.3), 0.0),
                        np.where(PHASE < 0.5, 1 - np.exp(-PHASE / 0.05), -0.02)])
OWN = PULSE[POINTS:]


def tone(bin_, level, shape=None):
    """A tone at BIN in the sample sequence, held in each period with SHAPE, LEVEL codes in size."""
    shape = OWN if shape is None else shape
    return np.outer(level * np.cos(2 * np.pi * bin_ * N / 64 + 0.4), shape)


def gain(shape, bin_):
    """Magnitude of the transform of a pulse SHAPE (one or more periods) at BIN of the 64-period record."""
    return abs(np.sum(shape * np.exp(-2j * np.pi * bin_ * np.arange(shape.size) / (64 * POINTS))))


def relative(level, bin_):
    """A tone of LEVEL codes at BIN in the pulse's own period, against the codes' fundamental through the pulse."""
    return 20 * np.log10(level * 32 * gain(OWN, bin_) / (abs(np.fft.rfft(CODES)[25]) * gain(PULSE, 25)))


def test_linear_pulse_train_has_no_spur():
    record = 0.01 + 2e-3 * pulse_train(CODES, PULSE)
    figures = continuous_figures(CODES, record)
    # the codes' quantisation is in the output and nowhere in its residual
    assert 55 < figures["output_sfdr_dbc"] < 62
    assert figures["output_error_sfdr_dbc"] > 200
    assert figures["output_error_h3_dbc"] < -200


def test_third_harmonic_reads_back_at_its_level_and_bin():
    # 0.2 LSB against a fundamental of about 127 LSB, about -56 dBc
    record = 2e-3 * (pulse_train(CODES, PULSE) + tone(11, 0.2))
    figures = continuous_figures(CODES, record, 25)
    expected = relative(0.2, 11)
    assert -57 < expected < -55
    assert figures["output_error_h3_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["output_error_sfdr_dbc"] == pytest.approx(-expected, abs=0.05)
    assert figures["output_error_spur_bin"] == 11


@pytest.mark.parametrize("levels", [(0.2, 0.05), (0.05, 0.2)])
def test_largest_residual_spur_wins_in_either_order(levels):
    record = 2e-3 * (pulse_train(CODES, PULSE) + tone(11, levels[0]) + tone(17, levels[1]))
    figures = continuous_figures(CODES, record, 25)
    worst = max(relative(levels[0], 11), relative(levels[1], 17))
    assert figures["output_error_sfdr_dbc"] == pytest.approx(-worst, abs=0.05)
    assert figures["output_error_spur_bin"] == (11 if levels[0] > levels[1] else 17)
    assert figures["output_error_h3_dbc"] == pytest.approx(relative(levels[0], 11), abs=0.1)


def test_charge_moved_within_the_period_is_a_spur():
    # the same charge in every period, arriving later for larger codes: period areas see nothing
    late = np.outer(((CODES - 127.5) / 127.5) ** 2, np.sin(2 * np.pi * PHASE))
    record = 2e-3 * (pulse_train(CODES, PULSE) + 2.0 * late)
    assert np.allclose(late.sum(axis=1), 0)
    assert continuous_figures(CODES, record, 25)["output_error_sfdr_dbc"] < 70


def test_residual_removes_the_linear_response_only():
    record = pulse_train(CODES, PULSE) + tone(11, 0.3)
    residual = pulse_residual(CODES, record)
    assert np.abs(residual).max() == pytest.approx(0.3 * np.abs(OWN).max(), rel=0.02)
    assert np.abs(pulse_residual(CODES, pulse_train(CODES, PULSE))).max() < 1e-9


@pytest.mark.parametrize("codes, record, fundamental", [
    (CODES, pulse_train(CODES, PULSE)[:60], None),
    (CODES, pulse_train(CODES, PULSE).ravel(), None),
    (CODES, np.where(np.arange(64)[:, None] == 3, np.nan, pulse_train(CODES, PULSE)), None),
    (CODES, pulse_train(CODES, PULSE), 40),
    (CODES, pulse_train(CODES, PULSE)[:, :1], None),
    (CODES[:4], pulse_train(CODES, PULSE)[:4], None),
])
def test_garbled_continuous_records_fail(codes, record, fundamental):
    with pytest.raises(ValueError):
        continuous_figures(codes, record, fundamental)


def test_too_many_taps_fail():
    with pytest.raises(ValueError):
        pulse_residual(CODES, pulse_train(CODES, PULSE), taps=40)
    with pytest.raises(ValueError):
        pulse_residual(CODES, pulse_train(CODES, PULSE), taps=1)
