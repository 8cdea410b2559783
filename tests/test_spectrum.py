import numpy as np
import pytest

from measure.spectrum import best_sine_codes, sfdr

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
