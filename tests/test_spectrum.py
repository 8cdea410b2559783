import numpy as np
import pytest

from measure.spectrum import best_sine_codes, error_sfdr, sfdr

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
