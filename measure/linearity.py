import numpy as np

LEVELS = 256


def inl_dnl(levels):
    """Worst absolute INL and DNL in LSB against the endpoint line."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LEVELS,):
        raise ValueError(f"{levels.size} levels, not {LEVELS}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels that are not finite")
    lsb = (levels[-1] - levels[0]) / (LEVELS - 1)
    if lsb == 0:
        raise ValueError("zero and full scale give the same output")

    codes = np.arange(LEVELS)
    inl = (levels - levels[0]) / lsb - codes
    dnl = np.diff(levels) / lsb - 1
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))
