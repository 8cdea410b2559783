import numpy as np
import pytest

from measure.settling import error_lsb, hold_drift, hold_errors, hold_level, tail_lsb, wake_time

LSB = 3e-3
TIMES = 100e-9 + 5e-9 * np.arange(30)


def test_error_in_lsb():
    assert error_lsb(0.4 + 0.6 * LSB, 0.4, LSB) == pytest.approx(0.6)
    assert error_lsb(0.4 - 0.6 * LSB, 0.4, LSB) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        error_lsb(0.4, 0.4, -LSB)


def samples(deviations, count=30):
    deviations = list(deviations) + [0.03, -0.03] * count
    return 0.4 + LSB * np.array(deviations[:count])


# 30 samples from 100 ns; those later than 20 ns plus 127 ns are the last 20
WINDOW = 127e-9


def test_wake_time_after_last_excursion():
    # 0.6 LSB at the sixth sample, after a sample inside the bound
    values = samples([4, 2, 1, 0.45, -0.3, -0.6, 0.2, -0.1])
    assert wake_time(TIMES, values, 20e-9, LSB, WINDOW) == pytest.approx(TIMES[6] - 20e-9)


def test_wake_time_ignores_samples_before_release():
    values = samples([9, 9, 0, 0, 0])
    late = TIMES[1] + 1e-9
    assert wake_time(TIMES, values, late, LSB, WINDOW + 20e-9 - late) == pytest.approx(TIMES[2] - late)
    assert wake_time(TIMES, values, 20e-9, LSB, WINDOW) == pytest.approx(TIMES[2] - 20e-9)


def test_settled_level_after_the_window():
    # the window's own last samples sit 0.4 LSB over the later level, and 0.7 LSB under it
    # before them, so the figure ends at the first of the 0.4 LSB samples
    values = samples([3, -0.7, -0.7, -0.7, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4])
    assert wake_time(TIMES, values, 20e-9, LSB, WINDOW) == pytest.approx(TIMES[4] - 20e-9)
    values = samples([3, -0.7, -0.7, -0.7, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6])
    assert wake_time(TIMES, values, 20e-9, LSB, WINDOW) == pytest.approx(TIMES[10] - 20e-9)


def test_unsettled_tail_fails():
    values = samples([1, 0])
    values[-5] += 0.2 * LSB
    with pytest.raises(ValueError, match="not settled"):
        wake_time(TIMES, values, 20e-9, LSB, WINDOW)


def test_too_few_samples_after_the_window_fail():
    with pytest.raises(ValueError, match="at least 20"):
        wake_time(TIMES, samples([0]), 20e-9, LSB, WINDOW + 5e-9)
    with pytest.raises(ValueError, match="at least 20"):
        wake_time(TIMES, samples([0]), 20e-9, LSB)
    with pytest.raises(ValueError, match="at least 20"):
        wake_time(TIMES, samples([0]), TIMES[11], LSB, 0.0)


def test_wake_rejects_a_bad_lsb():
    with pytest.raises(ValueError, match="not positive"):
        wake_time(TIMES, samples([0]), 20e-9, 0.0, WINDOW)


def test_hold_level_is_the_mean_of_its_last_five():
    values = 0.4 + LSB * np.array([0.7, -0.06, 0.03, 0.01, 0.0, 0.01, 0.02, 0.004, 0.0, 0.006, 0.01, -0.01, 0.004])
    assert hold_level(values) == pytest.approx(0.4 + LSB * 0.002)
    assert hold_drift(values, LSB) == pytest.approx(0.002 - 0.0088, abs=1e-9)


def test_hold_errors_against_a_level():
    values = 0.4 + LSB * np.array([0.7, -0.06, 0.03, 0.01, 0.0])
    errors = hold_errors(values, 0.4 + 0.01 * LSB, LSB)
    assert errors[:3] == pytest.approx([0.69, -0.07, 0.02], abs=1e-9)
    assert tail_lsb(errors) == pytest.approx(0.07)
    assert tail_lsb(-errors) == pytest.approx(0.07)
    assert tail_lsb([0.7, 0.01, -0.02, 0.045, 0.5]) == pytest.approx(0.045)
    assert tail_lsb([0.7, -0.045, 0.02, 0.01, 0.5]) == pytest.approx(0.045)


@pytest.mark.parametrize("sign", [1, -1])
def test_creeping_hold_fails(sign):
    # every sample inside the spread gate, but the last five sit 0.012 LSB past the five before
    creep = 0.4 + sign * LSB * np.array([0.7, 0.0, 0.0, 0.0, 0.0, 0.0, 0.012, 0.012, 0.012, 0.012, 0.012])
    with pytest.raises(ValueError, match="moved by"):
        hold_drift(creep, LSB)
    step = 0.4 + sign * LSB * np.array([0.7, 0.0, 0.0, 0.0, 0.0, 0.0, 0.008, 0.008, 0.008, 0.008, 0.008])
    assert hold_drift(step, LSB) == pytest.approx(sign * 0.008)


def test_scattered_hold_fails():
    values = 0.4 + LSB * np.array([0.0] * 5 + [0.016, -0.016, 0.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="spread over 0.032"):
        hold_drift(values, LSB)


def test_short_hold_or_bad_lsb_fails():
    values = np.full(9, 0.4)
    with pytest.raises(ValueError, match="at least 10"):
        hold_level(values)
    with pytest.raises(ValueError, match="at least 10"):
        hold_drift(values, LSB)
    with pytest.raises(ValueError, match="not positive"):
        hold_drift(np.full(12, 0.4), 0.0)
    with pytest.raises(ValueError, match="not positive"):
        hold_errors(np.full(8, 0.4), 0.4, -LSB)
    with pytest.raises(ValueError, match="at least 4"):
        hold_errors(np.full(3, 0.4), 0.4, LSB)
    with pytest.raises(ValueError, match="at least 4"):
        tail_lsb([0.1, 0.2, 0.3])
