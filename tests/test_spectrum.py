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
