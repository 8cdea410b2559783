import numpy as np

TURN_OFF_FRACTION = 0.02


def crossings(time, values, level, direction):
    """Linearly interpolated times at which values cross level in one direction."""
    before, after = values[:-1], values[1:]
    if direction == "rising":
        index = np.nonzero((before < level) & (after >= level))[0]
    elif direction == "falling":
        index = np.nonzero((before > level) & (after <= level))[0]
    else:
        raise ValueError(f"direction {direction!r} is neither rising nor falling")
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def swing(values, minimum=0.0):
    low, high = float(np.min(values)), float(np.max(values))
    if not high - low > minimum:
        raise ValueError(f"waveform swings {high - low:.3g} V, not more than {minimum:.3g} V")
    return low, high


def on_intervals(time, values, minimum_swing=0.0):
    """(start, stop) pairs between rising and falling 50% crossings of the swing."""
    low, high = swing(values, minimum_swing)
    level = 0.5 * (low + high)
    rises = crossings(time, values, level, "rising")
    falls = crossings(time, values, level, "falling")

    intervals = []
    for number, rise in enumerate(rises):
        later = falls[falls > rise]
        if len(later) == 0:
            break
        if number + 1 < len(rises) and later[0] > rises[number + 1]:
            raise ValueError(f"crossings do not alternate after {rise:.4g} s")
        intervals.append((rise, later[0]))
    return np.array(intervals).reshape(-1, 2)


def middles(intervals):
    return intervals.mean(axis=1)


def turn_off_starts(time, values, intervals):
    """Last time in each on-interval at which the gate is within 2% of the swing of its plateau maximum."""
    low, high = swing(values)
    starts = []
    for start, stop in intervals:
        inside = np.nonzero((time >= start) & (time <= stop))[0]
        if len(inside) == 0:
            raise ValueError(f"no sample in the on-interval at {start:.4g} s")
        threshold = values[inside].max() - TURN_OFF_FRACTION * (high - low)
        last = inside[values[inside] >= threshold][-1]
        fraction = (values[last] - threshold) / (values[last] - values[last + 1])
        starts.append(time[last] + fraction * (time[last + 1] - time[last]))
    return np.array(starts)


def sample(time, values, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError(f"sample times outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(at, time, values)


def average(time, values, start, stop):
    """Time average over [start, stop], trapezoidal between samples."""
    # A window that ends at the stop time may pass the last point by rounding.
    slack = 1e-9 * (stop - start)
    if not (start < stop and time[0] - slack <= start and stop <= time[-1] + slack):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate((sample(time, values, [start]), values[inside], sample(time, values, [stop])))
    return float(np.trapezoid(levels, points) / (stop - start))


def averages(time, values, bounds):
    """Time average between each pair of neighbouring bounds, exact for the piecewise-linear waveform."""
    bounds = np.asarray(bounds, dtype=float)
    slack = 1e-9 * (bounds[-1] - bounds[0]) if bounds.size else 0.0
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0):
        raise ValueError("bounds must rise, at least two of them")
    if bounds[0] < time[0] - slack or bounds[-1] > time[-1] + slack:
        raise ValueError(f"bounds {bounds[0]:.4g} to {bounds[-1]:.4g} s are not inside the run")
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform values that are not finite")
    bounds = np.clip(bounds, time[0], time[-1])
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))

    # integral up to each bound: whole steps, then the part of the step that holds it
    step = np.clip(np.searchsorted(time, bounds, side="right") - 1, 0, len(time) - 2)
    width = time[step + 1] - time[step]
    into = bounds - time[step]
    slope = (values[step + 1] - values[step]) / width
    total = integral[step] + values[step] * into + 0.5 * slope * into ** 2
    return np.diff(total) / np.diff(bounds)


def excursion(time, values, start, stop):
    """Largest departure, either way, from the level at start over [start, stop]."""
    if not (start < stop and time[0] <= start and stop <= time[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    window = np.concatenate((sample(time, values, [start, stop]), values[inside]))
    return float(np.max(np.abs(window - window[0])))
