import numpy as np
import pytest

from measure.fitting import line, worst_line_error


def test_symmetric_errors_on_one_code():
    codes = np.array([0, 0, 255, 0, 127, 128, 127, 143, 127, 255])
    outputs = 0.01 + 3e-3 * codes
    outputs[4] += 0.4 * 3e-3
    outputs[8] -= 0.4 * 3e-3
    assert line(codes, outputs) == pytest.approx((3e-3, 0.01))
    assert worst_line_error(codes, outputs) == pytest.approx(0.4)


def test_falling_transfer_uses_slope_size():
    codes = np.array([0, 64, 128, 192, 255])
    outputs = -2e-3 * codes
    outputs[2] += 2e-3 * 0.2
    outputs[0] -= 2e-3 * 0.2
    # expected value from numpy's own line fit through the two errors
    slope, intercept = np.polyfit(codes, outputs, 1)
    expected = np.max(np.abs(outputs - slope * codes - intercept)) / abs(slope)
    assert worst_line_error(codes, outputs) == pytest.approx(expected)
    assert 0.1 < expected < 0.3


@pytest.mark.parametrize("errors", [(0.5, -0.2, -0.3), (-0.5, 0.2, 0.3), (0.2, 0.3, -0.5), (-0.2, -0.3, 0.5)])
def test_unequal_errors_in_both_orders(errors):
    # the errors sum to zero on one code, so the fitted line keeps its slope and intercept
    codes = np.array([0, 0, 255, 0, 127, 128, 127, 143, 127, 255])
    outputs = 0.01 + 3e-3 * codes
    outputs[[4, 6, 8]] += 3e-3 * np.array(errors)
    assert line(codes, outputs) == pytest.approx((3e-3, 0.01))
    assert worst_line_error(codes, outputs) == pytest.approx(0.5)


@pytest.mark.parametrize("codes, outputs", [
    ([1, 2], [0.1, 0.2]),
    ([5, 5, 5], [0.1, 0.2, 0.3]),
    ([1, 2, 3], [0.1, 0.1, 0.1]),
    ([1, 2, 3], [0.1, np.nan, 0.3]),
])
def test_bad_samples_fail(codes, outputs):
    with pytest.raises(ValueError):
        worst_line_error(codes, outputs)
