import numpy as np
import pytest

from measure.linearity import inl_dnl

CODES = np.arange(256)


@pytest.mark.parametrize("shift", [0.3, -0.45])
def test_one_shifted_code(shift):
    levels = 0.05 + 3e-3 * CODES
    levels[100] += shift * 3e-3
    inl, dnl = inl_dnl(levels)
    assert inl == pytest.approx(abs(shift))
    assert dnl == pytest.approx(abs(shift))


def test_bow_against_endpoint_line():
    bow = 0.6 * np.sin(np.pi * CODES / 255)
    inl, dnl = inl_dnl(2e-3 * (CODES + bow))
    assert inl == pytest.approx(0.6, abs=1e-4)
    assert dnl == pytest.approx(0.6 * np.pi / 255, rel=1e-3)


def test_major_carry_step():
    # 0.6 LSB too much at 127 to 128, so the endpoint LSB grows by 0.6/255
    levels = CODES + 0.6 * (CODES >= 128)
    lsb = 255.6 / 255
    inl, dnl = inl_dnl(levels)
    assert dnl == pytest.approx(1.6 / lsb - 1)
    assert inl == pytest.approx(abs(127 / lsb - 127), rel=1e-6)


@pytest.mark.parametrize("levels", [np.arange(255.0), np.full(256, 0.2), np.where(CODES == 9, np.nan, CODES)])
def test_bad_sweeps_fail(levels):
    with pytest.raises(ValueError):
        inl_dnl(levels)
