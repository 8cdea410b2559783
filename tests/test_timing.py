import numpy as np
import pytest

from measure import timing


def trapezoids(time, pulses, low=0.0, high=2.0, edge=0.1):
    """Pulses of (rise start, fall start) with linear edges."""
    points, levels = [time[0]], [low]
    for rise, fall in pulses:
        points += [rise, rise + edge, fall, fall + edge]
        levels += [low, high, high, low]
    points.append(time[-1])
    levels.append(low)
    return np.interp(time, points, levels)


TIME = np.linspace(0, 20, 2001)


def test_crossings_by_direction():
    wave = trapezoids(TIME, [(2, 6), (10, 14)])
    assert timing.crossings(TIME, wave, 1.0, "rising") == pytest.approx([2.05, 10.05])
    assert timing.crossings(TIME, wave, 1.0, "falling") == pytest.approx([6.05, 14.05])
    assert timing.crossings(TIME, wave, 1.5, "rising") == pytest.approx([2.075, 10.075])
    with pytest.raises(ValueError):
        timing.crossings(TIME, wave, 1.0, "up")


def test_crossing_interpolated_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    assert timing.crossings(time, np.array([0.0, 4.0, 0.0]), 1.0, "rising") == pytest.approx([0.25])
    assert timing.crossings(time, np.array([0.0, 4.0, 0.0]), 1.0, "falling") == pytest.approx([1.75])


def test_on_intervals_drop_partial_pulses():
    wave = trapezoids(TIME, [(-1, 1), (4, 8), (12, 15), (19, 25)])
    intervals = timing.on_intervals(TIME, wave)
    assert intervals == pytest.approx(np.array([[4.05, 8.05], [12.05, 15.05]]))
    assert timing.middles(intervals) == pytest.approx([6.05, 13.55])


def test_on_intervals_on_offset_swing():
    wave = trapezoids(TIME, [(4, 8)], low=-1.0, high=3.0)
    assert timing.on_intervals(TIME, wave) == pytest.approx(np.array([[4.05, 8.05]]))


def test_flat_gate_fails():
    with pytest.raises(ValueError, match="swings"):
        timing.on_intervals(TIME, np.full_like(TIME, 0.3) + 1e-3 * np.sin(TIME), minimum_swing=0.5)


def test_turn_off_start():
    points = [0, 2, 2.1, 6, 6.5, 20]
    levels = [0, 0, 2.0, 2.0, 0, 0]
    wave = np.interp(TIME, points, levels)
    # 2% of the 2 V swing below the plateau is passed 0.01 after 6
    interval = timing.on_intervals(TIME, wave)
    assert timing.turn_off_starts(TIME, wave, interval) == pytest.approx([6.01])


def test_turn_off_start_uses_plateau_maximum():
    points = [0, 2, 2.1, 5, 6, 6.5, 20]
    levels = [0, 0, 1.8, 2.0, 1.9, 0, 0]
    wave = np.interp(TIME, points, levels)
    interval = timing.on_intervals(TIME, wave)
    # threshold 2.0 - 0.04 = 1.96, passed on the sag from 2.0 at 5 to 1.9 at 6
    assert timing.turn_off_starts(TIME, wave, interval) == pytest.approx([5.4])


def test_sample_and_range():
    wave = np.interp(TIME, [0, 20], [0, 10])
    assert timing.sample(TIME, wave, [1.5, 3.25]) == pytest.approx([0.75, 1.625])
    with pytest.raises(ValueError):
        timing.sample(TIME, wave, [21])


def test_average_weights_time():
    time = np.concatenate((np.linspace(0, 1, 1001), [1.001, 10.0]))
    values = np.where(time <= 1.0, 10.0, 1.0)
    # 10 for 1 s, 1 for 9 s, one ramp of 1 ms between
    assert timing.average(time, values, 0.0, 10.0) == pytest.approx(1.9, abs=1e-3)
    assert timing.average(time, values, 5.0, 10.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        timing.average(time, values, 5.0, 11.0)


def test_excursion_either_way():
    base = np.full_like(TIME, 1.0)
    rise = base + 0.08 * np.clip(1 - np.abs(TIME - 3) / 0.5, 0, None)
    drop = rise - 0.03 * np.clip(1 - np.abs(TIME - 5) / 0.5, 0, None)
    assert timing.excursion(TIME, drop, 2.0, 8.0) == pytest.approx(0.08)
    assert timing.excursion(TIME, 2.0 - drop, 2.0, 8.0) == pytest.approx(0.08)
    assert timing.excursion(TIME, 1.0 - 3 * (drop - 1.0), 2.0, 4.0) == pytest.approx(0.24)
    assert timing.excursion(TIME, drop, 4.0, 8.0) == pytest.approx(0.03)
    with pytest.raises(ValueError):
        timing.excursion(TIME, drop, 8.0, 4.0)
    with pytest.raises(ValueError):
        timing.excursion(TIME, drop, 2.0, 30.0)


def test_averages_exact_between_unequal_steps():
    # a ramp of 2 per s from 0 to 3 s, then flat, on uneven time steps
    time = np.array([0.0, 0.4, 1.5, 3.0, 3.1, 6.0])
    values = np.array([0.0, 0.8, 3.0, 6.0, 6.0, 6.0])
    averages = timing.averages(time, values, [0.2, 1.0, 2.5, 5.0])
    # 0.2 to 1: 0.4 to 2.0, mean 1.2; 1 to 2.5: 2 to 5, mean 3.5; 2.5 to 5: half a second of ramp then flat at 6
    assert averages == pytest.approx([1.2, 3.5, 5.9])


def test_averages_match_the_trapezoid_average():
    wave = np.interp(TIME, [0, 3, 7, 20], [0, 2, -1, 1])
    bounds = np.linspace(0.5, 19.5, 8)
    expected = [timing.average(TIME, wave, start, stop) for start, stop in zip(bounds[:-1], bounds[1:])]
    assert timing.averages(TIME, wave, bounds) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("bounds", [[1.0], [2.0, 1.0], [1.0, 1.0, 2.0], [-1.0, 2.0], [1.0, 21.0]])
def test_averages_bad_bounds_fail(bounds):
    wave = np.interp(TIME, [0, 20], [0, 10])
    with pytest.raises(ValueError):
        timing.averages(TIME, wave, bounds)


def test_averages_of_a_garbled_wave_fail():
    wave = np.where(TIME > 5, np.nan, 1.0)
    with pytest.raises(ValueError):
        timing.averages(TIME, wave, [1.0, 2.0])
