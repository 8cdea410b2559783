import numpy as np
import pytest

from measure import switches

PS = 1e-12
TIME = np.arange(0, 6001) * PS  # 6 ns on a 1 ps grid


def ramp(points, levels):
    return np.interp(TIME, np.array(points) * PS, levels)


# WINDOWS

def test_window_opens_at_conduction_not_at_mid_swing():
    # gate 0 to 2.4 V in 400 ps from 1000 ps, source at 0.2 V: Vgs reaches 0.6 V a third of the way up
    gate = ramp([0, 1000, 1400, 4000, 4100, 6000], [0, 0, 2.4, 2.4, 0, 0])
    source = np.full_like(TIME, 0.2)
    intervals = np.array([[1200 * PS, 4050 * PS]])
    found = switches.windows(TIME, gate, source, 0.6, intervals)
    assert found.conduction == pytest.approx([(1000 + 400 / 3) * PS])
    # 2% of the 2.4 V swing below the plateau is passed 2 ps after the fall starts
    assert found.turn_off == pytest.approx([4002 * PS])


def test_window_without_a_threshold_crossing_fails():
    gate = ramp([0, 1000, 1400, 4000, 4100, 6000], [0, 0, 2.4, 2.4, 0, 0])
    source = np.full_like(TIME, 2.0)  # Vgs never above 0.4 V
    with pytest.raises(ValueError, match="never rose"):
        switches.windows(TIME, gate, source, 0.6, np.array([[1200 * PS, 4050 * PS]]))


def test_no_interval_fails():
    with pytest.raises(ValueError, match="no on-interval"):
        switches.windows(TIME, TIME * 0, TIME * 0, 0.6, np.zeros((0, 2)))


# ALIGNED SPREAD

def plateau(start, level, early=None):
    """Vgs rising from 0.6 V at start to level in 50 ps, with an optional (offset, depth) dip after start."""
    points = [0, start, start + 50, 6000]
    levels = [0.0, 0.6, level, level]
    wave = ramp(points, levels)
    if early:
        offset, depth = early
        wave -= depth * np.exp(-(((TIME / PS) - start - offset) / 20.0) ** 2)
    return wave


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_aligns_each_sample_at_its_own_start(order):
    # plateaus of 2.00 and 2.03 V, reached 50 ps after conduction starts at 1000 and 3100 ps
    vgs = ramp([0, 1000, 1050, 2600, 2650, 3100, 3150, 4700, 4750, 6000],
               [0, 0.6, 2.00, 2.00, 0, 0.6, 2.03, 2.03, 0, 0])
    starts = np.array([1000 * PS, 3100 * PS])[list(order)]
    spread, offset = switches.aligned_spread(TIME, vgs, starts, starts + 1500 * PS)
    assert spread == pytest.approx(0.030, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_finds_early_dip(order):
    # the second sample dips 0.25 V at 100 ps, inside the output transient, and 0.05 V later
    first = plateau(1000, 2.00)
    second = plateau(3000, 2.00, early=(100, 0.25))
    vgs = np.where(TIME < 2900 * PS, first, second)
    starts = np.array([1000 * PS, 3000 * PS])[list(order)]
    spread, offset = switches.aligned_spread(TIME, vgs, starts, starts + 1500 * PS)
    assert spread == pytest.approx(0.25, abs=2e-3)
    assert offset == pytest.approx(100 * PS)


def test_spread_of_one_sample_fails():
    with pytest.raises(ValueError, match="no spread"):
        switches.aligned_spread(TIME, TIME * 0, np.array([1e-9]), np.array([2e-9]))


def test_spread_of_empty_window_fails():
    with pytest.raises(ValueError, match="shorter"):
        switches.aligned_spread(TIME, TIME * 0, np.array([1e-9, 2e-9]), np.array([1e-9, 2e-9]))


# ERROR AREAS

def test_areas_of_first_order_transients():
    tau, level = 70 * PS, 0.4
    t = TIME / PS
    rising = np.where(t < 1000, 0.0, level * (1 - np.exp(-(TIME - 1000 * PS) / tau)))
    falling = np.where(t < 1000, level, level * np.exp(-(TIME - 1000 * PS) / tau))
    window = switches.Windows(np.array([1000 * PS]), np.array([3000 * PS]), np.zeros((1, 2)))
    # the track area is the settled value less the output, the reset area the output itself: 28 mV ns each
    assert switches.track_areas(TIME, rising, window) == pytest.approx([level * tau], rel=1e-3)
    assert switches.reset_areas(TIME, falling, window) == pytest.approx([level * tau], rel=1e-3)
    # a settled output makes no track area, and a reset held at 0.1 V makes 0.1 V over 2 ns
    assert switches.track_areas(TIME, np.full_like(TIME, 0.3), window) == pytest.approx([0.0], abs=1e-18)
    assert switches.reset_areas(TIME, np.full_like(TIME, 0.1), window) == pytest.approx([0.2e-9])


def test_following_reset_pairs_and_gaps():
    track = switches.Windows(np.array([1e-9, 6e-9]), np.array([3e-9, 8e-9]), np.zeros((2, 2)))
    reset = switches.Windows(np.array([0.5e-9, 3.5e-9, 8.5e-9]), np.array([0.8e-9, 5.5e-9, 10.5e-9]), np.zeros((3, 2)))
    assert list(switches.following(track, reset)) == [1, 2]
    missing = switches.Windows(np.array([3.5e-9]), np.array([5.5e-9]), np.zeros((1, 2)))
    with pytest.raises(ValueError, match="no reset after"):
        switches.following(track, missing)
    late = switches.Windows(np.array([6.5e-9, 8.5e-9]), np.array([7e-9, 9e-9]), np.zeros((2, 2)))
    with pytest.raises(ValueError, match="no reset between"):
        switches.following(track, late)


# NONOVERLAP AND LATCH

@pytest.mark.parametrize("gaps", [(80, 120), (120, 80)])
def test_nonoverlap_is_the_shortest_gap(gaps):
    # the other switch falls through 0.6 V at 1000 and 3000 ps, this one rises through it a gap later
    other = ramp([0, 500, 990, 1010, 2000, 2500, 2990, 3010, 6000], [2, 2, 0.8, 0.4, 0, 2, 0.8, 0.4, 0])
    this = ramp([0, 990 + gaps[0], 1010 + gaps[0], 1900, 1950, 2990 + gaps[1], 3010 + gaps[1], 6000],
                [0, 0.4, 0.8, 0.8, 0, 0.4, 0.8, 0.8])
    assert switches.nonoverlap(TIME, this, other, 0.6, 0.0) == pytest.approx(80 * PS)


def test_overlap_is_negative():
    # the other switch is on from 200 ps and falls through 0.6 V at 1000 ps; this one rises at 950 ps
    other = ramp([0, 190, 210, 990, 1010, 6000], [0.4, 0.4, 0.8, 0.8, 0.4, 0.4])
    this = ramp([0, 940, 960, 6000], [0.4, 0.4, 0.8, 0.8])
    assert switches.nonoverlap(TIME, this, other, 0.6, 0.0) == pytest.approx(-50 * PS)


def test_nonoverlap_without_any_turn_on_fails():
    with pytest.raises(ValueError, match="no switch"):
        switches.nonoverlap(TIME, np.zeros_like(TIME), np.zeros_like(TIME), 0.6, 0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_latch_margins(order):
    # latch low from 500 to 2600 ps and from 3500 to 5600 ps; tracks 700 to 2400 and 3600 to 5300 ps
    latch = ramp([0, 490, 510, 2590, 2610, 3490, 3510, 5590, 5610, 6000], [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    starts = np.array([700, 3600]) * PS
    stops = np.array([2400, 5300]) * PS
    pick = list(order)
    closed, opened = switches.latch_margins(TIME, latch, starts[pick], stops[pick])
    assert closed == pytest.approx((np.array([200, 100]) * PS)[pick])
    assert opened == pytest.approx((np.array([200, 300]) * PS)[pick])


def test_latch_open_through_track_fails():
    latch = ramp([0, 490, 510, 1190, 1210, 6000], [1.2, 1.2, 0, 0, 1.2, 1.2])
    with pytest.raises(ValueError):
        switches.latch_margins(TIME, latch, np.array([1500 * PS]), np.array([2000 * PS]))


# THRESHOLD

def test_threshold_read_and_checked():
    waves = {"time": TIME, "vth": np.full_like(TIME, 0.637)}
    assert switches.threshold(waves, "vth") == pytest.approx(0.637)
    written = {"time": TIME, "v(@n.xvth.nsg13_hv_nmos[vth])": np.full_like(TIME, 0.712)}
    assert switches.threshold(written, "@n.xvth.nsg13_hv_nmos[vth]") == pytest.approx(0.712)
    with pytest.raises(KeyError):
        switches.threshold(waves, "@n.xvth.nsg13_hv_nmos[vth]")
    with pytest.raises(ValueError, match="outside"):
        switches.threshold({"time": TIME, "vth": np.zeros_like(TIME)}, "vth")


# STEERING

def steering_gate(moves):
    """A gate between 1.0 and 2.0 V that swaps level at each time in MOVES (ps), 50 ps edges."""
    points, levels, level = [0], [1.0], 1.0
    for move in moves:
        points += [move, move + 50]
        levels += [level, 3.0 - level]
        level = 3.0 - level
    points.append(6000)
    levels.append(level)
    return ramp(points, levels)


TRACKS = (np.array([700, 3600]) * PS, np.array([2400, 5300]) * PS, np.array([3600, 6000]) * PS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_steering_margins_unequal_in_both_orders(order):
    # one gate moves 150 ps after the first track ends and 400 ps after the second; the other later
    first = steering_gate([2550, 5700])
    second = steering_gate([2900, 5800])
    gates = [first, second] if order == (0, 1) else [second, first]
    margins = switches.steering_margins(TIME, gates, *TRACKS)
    # a 50 ps edge from 1.0 to 2.0 V passes 30% of the swing 15 ps after it starts
    assert margins == pytest.approx(np.array([165, 415]) * PS, abs=6 * PS)


def test_steering_move_inside_a_track_is_negative():
    gates = [steering_gate([2550, 5700]), steering_gate([2300, 5800])]
    margins = switches.steering_margins(TIME, gates, *TRACKS)
    assert margins[0] == pytest.approx(-85 * PS, abs=6 * PS)


def test_steering_ripple_under_the_fraction_is_no_move():
    ripple = steering_gate([2550, 5700]) + 0.2 * np.clip(1 - np.abs(TIME - 1500 * PS) / (100 * PS), 0, None)
    assert switches.steering_margins(TIME, [ripple], *TRACKS)[0] == pytest.approx(165 * PS, abs=6 * PS)


def test_steering_without_moves_fails():
    with pytest.raises(ValueError, match="no steering gate moved"):
        # the gate's only move comes before the first track
        switches.steering_margins(TIME, [steering_gate([300])], *TRACKS)
    with pytest.raises(ValueError, match="no steering gate"):
        switches.steering_margins(TIME, [], *TRACKS)
