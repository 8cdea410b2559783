import numpy as np

LEVELS = 256


def sweep_levels(time, difference, codes, start, period, before):
    """Output of each code, read just before the next code of the sweep is launched."""
    codes = np.asarray(codes)
    if sorted(codes) != list(range(LEVELS)):
        raise ValueError(f"the sweep does not hold each of the codes 0 to {LEVELS - 1} once")
    ends = start + period * np.arange(1, LEVELS + 1) - before
    if ends[-1] > time[-1] * (1 + 1e-9):
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the last code is read at {ends[-1]:.4g} s")
    levels = np.empty(LEVELS)
    levels[codes] = np.interp(ends, time, difference)
    return levels


def code_errors(levels):
    """INL of every code and DNL of every step in LSB, against the endpoint line."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LEVELS,):
        raise ValueError(f"{levels.size} levels, not {LEVELS}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels that are not finite")
    lsb = (levels[-1] - levels[0]) / (LEVELS - 1)
    if lsb == 0:
        raise ValueError("zero and full scale give the same output")

    inl = (levels - levels[0]) / lsb - np.arange(LEVELS)
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def inl_dnl(levels):
    """Worst absolute INL and DNL in LSB against the endpoint line."""
    inl, dnl = code_errors(levels)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))
