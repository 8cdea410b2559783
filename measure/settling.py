import numpy as np

SETTLED_COUNT = 20
SETTLED_FLATNESS = 0.1  # LSB, max minus min of the settled samples
WAKE_BOUND = 0.5  # LSB
WAKE_WINDOW = 1e-6  # s, the wake row's limit; the settled level is read after it
LEVEL_COUNT = 5  # last samples of a reference hold that give its level
HOLD_FLATNESS = 0.03  # LSB, max minus min of those samples; the samples jitter by about 0.01 LSB at reltol 1e-3
HOLD_DRIFT = 0.01  # LSB, their mean against the mean of the samples before them
TAIL = slice(1, 4)  # second to fourth sample after a step


def error_lsb(sample, settled, lsb):
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb:.4g} V is not positive")
    return abs(sample - settled) / lsb


def late_samples(times, samples, release, window=WAKE_WINDOW):
    """Samples later than release plus window, which give the settled level of a wake-up run."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    late = samples[times > release + window]
    if len(late) < SETTLED_COUNT:
        raise ValueError(f"{len(late)} samples later than {window * 1e6:.4g} us after release, at least {SETTLED_COUNT} needed")
    return late


def wake_time(times, samples, release, lsb, window=WAKE_WINDOW):
    """Time from release to the first sample from which every sample stays within 0.5 LSB of settled.

    The settled level is the mean of the samples later than release plus window, so it comes
    from outside the interval that the figure is judged in.
    """
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb:.4g} V is not positive")
    late = late_samples(times, samples, release, window)
    if np.ptp(late) / lsb > SETTLED_FLATNESS:
        raise ValueError(f"the {len(late)} samples after the window spread over {np.ptp(late) / lsb:.3g} LSB, so the output has not settled")
    settled = late.mean()

    after = times > release
    times, samples = times[after], samples[after]
    outside = np.nonzero(np.abs(samples - settled) / lsb > WAKE_BOUND)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return float(times[first] - release)


def hold_level(values):
    """Level of a code hold, the mean of its last LEVEL_COUNT samples."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 * LEVEL_COUNT:
        raise ValueError(f"hold of {len(values)} samples, at least {2 * LEVEL_COUNT} needed")
    return float(values[-LEVEL_COUNT:].mean())


def hold_drift(values, lsb):
    """Change in LSB of a hold's level over its last LEVEL_COUNT samples; fails when the hold has not flattened.

    The level must agree with the mean of the LEVEL_COUNT samples before it within HOLD_DRIFT,
    and its own samples within HOLD_FLATNESS, so that a hold too short for the output to settle
    fails instead of giving a moving level.
    """
    values = np.asarray(values, dtype=float)
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb:.4g} V is not positive")
    level = hold_level(values)
    last = values[-LEVEL_COUNT:]
    spread = np.ptp(last) / lsb
    if spread > HOLD_FLATNESS:
        raise ValueError(f"last {LEVEL_COUNT} samples of a hold spread over {spread:.3g} LSB, so the output has not settled")
    drift = (level - values[-2 * LEVEL_COUNT:-LEVEL_COUNT].mean()) / lsb
    if abs(drift) > HOLD_DRIFT:
        raise ValueError(f"a hold's level moved by {drift:.3g} LSB over its last {LEVEL_COUNT} samples, so the output has not settled")
    return float(drift)


def hold_errors(values, level, lsb):
    """Errors in LSB of a hold's samples against a level."""
    values = np.asarray(values, dtype=float)
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb:.4g} V is not positive")
    if len(values) < TAIL.stop:
        raise ValueError(f"hold of {len(values)} samples, at least {TAIL.stop} needed")
    return (values - level) / lsb


def tail_lsb(errors):
    """Largest error, either sign, from the second to the fourth sample of a hold."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < TAIL.stop:
        raise ValueError(f"{len(errors)} errors, at least {TAIL.stop} needed")
    return float(np.max(np.abs(errors[TAIL])))
