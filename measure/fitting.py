import numpy as np


def line(codes, outputs):
    """Least-squares slope per code and intercept through (code, output)."""
    codes = np.asarray(codes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if codes.shape != outputs.shape or codes.size < 3:
        raise ValueError(f"{codes.size} codes and {outputs.size} outputs, at least 3 of each needed")
    if not np.all(np.isfinite(outputs)):
        raise ValueError("outputs that are not finite")
    if np.ptp(codes) == 0:
        raise ValueError("every sample has the same code, so no line can be fitted")
    slope, intercept = np.polyfit(codes, outputs, 1)
    if abs(slope) * np.ptp(codes) <= 1e-9 * np.max(np.abs(outputs)):
        raise ValueError("outputs do not change with the code")
    return float(slope), float(intercept)


def worst_line_error(codes, outputs):
    """Worst deviation from the fitted line, in LSB of the fitted slope."""
    slope, intercept = line(codes, outputs)
    deviation = np.asarray(outputs, dtype=float) - (slope * np.asarray(codes, dtype=float) + intercept)
    return float(np.max(np.abs(deviation)) / abs(slope))
