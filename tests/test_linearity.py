import numpy as np
import pytest

from measure.linearity import code_errors, inl_dnl, sweep_levels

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


def test_code_errors_place_the_shift():
    levels = 0.05 + 3e-3 * CODES
    levels[100] += 0.3 * 3e-3
    inl, dnl = code_errors(levels)
    assert inl[100] == pytest.approx(0.3)
    assert np.max(np.abs(np.delete(inl, 100))) < 1e-9
    assert dnl[99] == pytest.approx(0.3) and dnl[100] == pytest.approx(-0.3)


def staircase(order, start=1e-9, period=3e-9):
    """Each code of ORDER held for one period, its output 2 mV a code."""
    time = np.linspace(0, start + period * CODES.size, 40001)
    index = np.clip(((time - start) // period).astype(int), 0, CODES.size - 1)
    return time, 2e-3 * np.asarray(order)[index]


@pytest.mark.parametrize("order", [CODES, CODES[::-1]])
def test_sweep_levels_follow_the_code_order(order):
    time, output = staircase(order)
    levels = sweep_levels(time, output, order, 1e-9, 3e-9, 50e-12)
    assert levels == pytest.approx(2e-3 * CODES)


def test_sweep_levels_refuse_short_runs_and_missing_codes():
    time, output = staircase(CODES)
    with pytest.raises(ValueError, match="before the last code"):
        sweep_levels(time[: time.size // 2], output[: time.size // 2], CODES, 1e-9, 3e-9, 50e-12)
    with pytest.raises(ValueError, match="each of the codes"):
        sweep_levels(time, output, np.where(CODES == 7, 8, CODES), 1e-9, 3e-9, 50e-12)
