import numpy as np

SETTLED_COUNT = 20
SETTLED_FLATNESS = 0.1  # LSB, max minus min of the settled samples
WAKE_BOUND = 0.5  # LSB
HOLD_SETTLED = 3  # last samples of a hold that give its level
HOLD_FLATNESS = 0.03  # LSB, max minus min of those samples; the samples jitter by about 0.01 LSB at reltol 1e-3
TAIL = slice(1, 4)  # second to fourth sample after a step


def error_lsb(sample, settled, lsb):
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb:.4g} V is not positive")
    return abs(sample - settled) / lsb


def wake_time(times, samples, release, lsb):
    """Time from release to the first sample from which every sample stays within 0.5 LSB of settled."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb:.4g} V is not positive")
    after = times > release
    times, samples = times[after], samples[after]
    if len(samples) < SETTLED_COUNT:
        raise ValueError(f"{len(samples)} samples after release, at least {SETTLED_COUNT} needed")

    tail = samples[-SETTLED_COUNT:]
    if np.ptp(tail) / lsb > SETTLED_FLATNESS:
        raise ValueError(f"last {SETTLED_COUNT} samples spread over {np.ptp(tail) / lsb:.3g} LSB, so the output has not settled")
    settled = tail.mean()

    outside = np.nonzero(np.abs(samples - settled) / lsb > WAKE_BOUND)[0]
    first = outside[-1] + 1 if len(outside) else 0
    return float(times[first] - release)


def hold_errors(values, lsb):
    """Errors in LSB of a code hold's samples against its level, the mean of its last samples.

    The last samples must agree within HOLD_FLATNESS, so that a hold too short for the output
    to settle fails instead of taking a moving level.
    """
    values = np.asarray(values, dtype=float)
    if not lsb > 0:
        raise ValueError(f"LSB of {lsb:.4g} V is not positive")
    if len(values) < TAIL.stop + HOLD_SETTLED:
        raise ValueError(f"hold of {len(values)} samples, at least {TAIL.stop + HOLD_SETTLED} needed")
    last = values[-HOLD_SETTLED:]
    spread = np.ptp(last) / lsb
    if spread > HOLD_FLATNESS:
        raise ValueError(f"last {HOLD_SETTLED} samples of a hold spread over {spread:.3g} LSB, so the output has not settled")
    return (values - last.mean()) / lsb


def tail_lsb(errors):
    """Largest error, either sign, from the second to the fourth sample of a hold."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < TAIL.stop:
        raise ValueError(f"{len(errors)} errors, at least {TAIL.stop} needed")
    return float(np.max(np.abs(errors[TAIL])))
