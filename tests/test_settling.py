import numpy as np
import pytest

from measure.settling import error_lsb, hold_errors, tail_lsb, wake_time

LSB = 3e-3
TIMES = 100e-9 + 5e-9 * np.arange(30)


def test_error_in_lsb():
    assert error_lsb(0.4 + 0.6 * LSB, 0.4, LSB) == pytest.approx(0.6)
    assert error_lsb(0.4 - 0.6 * LSB, 0.4, LSB) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        error_lsb(0.4, 0.4, -LSB)


def samples(deviations):
    deviations = list(deviations) + [0.03, -0.03] * 20
    return 0.4 + LSB * np.array(deviations[:30])


def test_wake_time_after_last_excursion():
    # 0.6 LSB at the sixth sample, after a sample inside the bound
    values = samples([4, 2, 1, 0.45, -0.3, -0.6, 0.2, -0.1])
    assert wake_time(TIMES, values, 20e-9, LSB) == pytest.approx(TIMES[6] - 20e-9)


def test_wake_time_ignores_samples_before_release():
    values = samples([9, 9, 0, 0, 0])
    assert wake_time(TIMES, values, TIMES[1] + 1e-9, LSB) == pytest.approx(TIMES[2] - TIMES[1] - 1e-9)
    assert wake_time(TIMES, values, 20e-9, LSB) == pytest.approx(TIMES[2] - 20e-9)


def test_unsettled_tail_fails():
    values = samples([1, 0])
    values[-5] += 0.2 * LSB
    with pytest.raises(ValueError, match="not settled"):
        wake_time(TIMES, values, 20e-9, LSB)


def test_too_few_samples_fail():
    with pytest.raises(ValueError, match="at least 20"):
        wake_time(TIMES, samples([0]), TIMES[11], LSB)


def test_hold_errors_against_its_last_samples():
    values = 0.4 + LSB * np.array([0.7, -0.06, 0.03, 0.01, 0.0, 0.014, -0.014, 0.0])
    errors = hold_errors(values, LSB)
    assert errors[:3] == pytest.approx([0.7, -0.06, 0.03], abs=1e-9)
    assert tail_lsb(errors) == pytest.approx(0.06)
    assert tail_lsb(-errors) == pytest.approx(0.06)
    assert tail_lsb([0.7, 0.01, -0.02, 0.045, 0.5]) == pytest.approx(0.045)


def test_moving_or_short_hold_fails():
    values = 0.4 + LSB * np.array([0.7, 0.3, 0.2, 0.1, 0.08, 0.05, 0.015])
    with pytest.raises(ValueError, match="not settled"):
        hold_errors(values, LSB)
    with pytest.raises(ValueError, match="at least 7"):
        hold_errors(values[:6], LSB)
    with pytest.raises(ValueError, match="not positive"):
        hold_errors(np.full(8, 0.4), 0.0)
    with pytest.raises(ValueError, match="at least 4"):
        tail_lsb([0.1, 0.2, 0.3])
