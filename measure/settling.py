import numpy as np

SETTLED_COUNT = 20
SETTLED_FLATNESS = 0.1  # LSB, max minus min of the settled samples
WAKE_BOUND = 0.5  # LSB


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
