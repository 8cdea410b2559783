import numpy as np

from measure import fitting

RECORD = 64
CYCLES = 25
MIDSCALE = 127.5
FULL_SCALE_AMPLITUDE = 127.5  # LSB
LOWEST_AMPLITUDE = 120.0
AMPLITUDE_STEP = 0.01
PHASE_STEPS = 64


def sfdr(record, fundamental=None):
    """SFDR in dBc of a coherent record, rectangular window, bins 1 to Nyquist."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 4 or not np.all(np.isfinite(record)):
        raise ValueError("record must be at least 4 finite samples")
    magnitude = np.abs(np.fft.rfft(record))[1:]
    if fundamental is None:
        fundamental = int(np.argmax(magnitude)) + 1
    if not 1 <= fundamental <= len(magnitude):
        raise ValueError(f"fundamental bin {fundamental} is outside 1 to {len(magnitude)}")
    signal = magnitude[fundamental - 1]
    spur = np.max(np.delete(magnitude, fundamental - 1))
    if signal == 0 or spur == 0:
        raise ValueError("record has no signal or no spur to compare")
    return float(20 * np.log10(signal / spur))


def analog_error(codes, record):
    """The record less its least-squares straight line through the codes, which holds no quantisation."""
    codes = np.asarray(codes, dtype=float)
    record = np.asarray(record, dtype=float)
    slope, intercept = fitting.line(codes, record)
    return record - (slope * codes + intercept)


def error_sfdr(codes, record, fundamental=None):
    """Fundamental of the record against the largest spur of its analog error.

    The analog error is the record less its least-squares straight line through the codes, so it
    holds no quantisation. Its own fundamental bin is a gain error and is left out with DC.
    """
    codes = np.asarray(codes, dtype=float)
    record = np.asarray(record, dtype=float)
    if codes.shape != record.shape:
        raise ValueError(f"{codes.size} codes against {record.size} record samples")
    error = analog_error(codes, record)

    magnitude = np.abs(np.fft.rfft(record))[1:]
    if fundamental is None:
        fundamental = int(np.argmax(magnitude)) + 1
    if not 1 <= fundamental <= len(magnitude):
        raise ValueError(f"fundamental bin {fundamental} is outside 1 to {len(magnitude)}")
    spur = np.max(np.delete(np.abs(np.fft.rfft(error))[1:], fundamental - 1))
    if spur == 0:
        raise ValueError("the analog error has no spur to compare")
    return float(20 * np.log10(magnitude[fundamental - 1] / spur))


def harmonic_bin(order, fundamental, size):
    """Bin of a harmonic of a coherent record of SIZE samples, folded into bins 0 to SIZE/2."""
    if order < 2 or not 1 <= fundamental <= size // 2:
        raise ValueError(f"harmonic {order} of bin {fundamental} in {size} samples is not a harmonic spur")
    folded = order * fundamental % size
    folded = min(folded, size - folded)
    if folded in (0, fundamental):
        raise ValueError(f"harmonic {order} of bin {fundamental} folds onto DC or the fundamental")
    return folded


def error_harmonic(codes, record, order, fundamental=None, reference=None):
    """One harmonic of a record's analog error in dBc, against the fundamental of reference.

    The analog error is taken as in error_sfdr. Reference is the record itself unless given, so
    the error of one output can be read against the differential fundamental.
    """
    codes = np.asarray(codes, dtype=float)
    record = np.asarray(record, dtype=float)
    reference = record if reference is None else np.asarray(reference, dtype=float)
    if codes.shape != record.shape or reference.shape != record.shape:
        raise ValueError(f"{codes.size} codes against {record.size} record and {reference.size} reference samples")
    if not np.all(np.isfinite(reference)):
        raise ValueError("reference samples that are not finite")
    magnitude = np.abs(np.fft.rfft(reference))[1:]
    if fundamental is None:
        fundamental = int(np.argmax(magnitude)) + 1
    harmonic = harmonic_bin(order, fundamental, record.size)
    error = np.abs(np.fft.rfft(analog_error(codes, record)))[harmonic]
    if magnitude[fundamental - 1] == 0 or error == 0:
        raise ValueError("the reference has no fundamental or the error no harmonic to compare")
    return float(20 * np.log10(error / magnitude[fundamental - 1]))


def best_sine_codes(record=RECORD, cycles=CYCLES):
    """Codes of the quantised sine with the highest ideal SFDR over amplitude and phase."""
    if np.gcd(record, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {record} samples do not visit every phase")
    amplitudes = np.arange(FULL_SCALE_AMPLITUDE, LOWEST_AMPLITUDE - AMPLITUDE_STEP / 2, -AMPLITUDE_STEP)
    # With the cycle count and record length coprime, a phase step of
    # 2 pi / record only rotates the record, so one such step is searched.
    phases = 2 * np.pi / record * np.arange(PHASE_STEPS) / PHASE_STEPS
    angle = 2 * np.pi * cycles * np.arange(record) / record
    codes = np.floor(MIDSCALE + amplitudes[:, None, None] * np.sin(angle + phases[:, None]) + 0.5)
    codes = np.clip(codes, 0, 255)

    magnitude = np.abs(np.fft.rfft(codes, axis=-1))[..., 1:]
    signal = magnitude[..., cycles - 1].copy()
    magnitude[..., cycles - 1] = 0
    figure = 20 * np.log10(signal / magnitude.max(axis=-1))
    best = np.unravel_index(np.argmax(figure), figure.shape)
    return codes[best].astype(int), float(figure[best])


# CONTINUOUS OUTPUT

PULSE_TAPS = 2  # periods of the fitted linear pulse response, from the period before its own


def _continuous(codes, record):
    codes = np.asarray(codes, dtype=float)
    record = np.asarray(record, dtype=float)
    if record.ndim != 2 or record.shape[0] != codes.size or record.shape[1] < 2:
        raise ValueError(f"record of shape {record.shape} is not one row of at least 2 points for each of {codes.size} codes")
    if codes.size < 8 or not np.all(np.isfinite(record)):
        raise ValueError("record must hold at least 8 periods of finite values")
    return codes, record


def continuous_magnitude(record):
    """Magnitudes of the periodic record, one row a period, at bins 0 to half the period count."""
    flat = np.asarray(record, dtype=float).ravel()
    return np.abs(np.fft.rfft(flat))[:record.shape[0] // 2 + 1]


def pulse_residual(codes, record, taps=PULSE_TAPS):
    """The record less its least-squares linear response to the codes.

    A code is launched in the period before its own row, so each point of the period is fitted
    on its own as an offset plus the next code, the current one and TAPS - 2 earlier ones, taken
    cyclically: the record must be one period of a steady periodic run. The fitted response holds
    the codes' quantisation, so the residual holds none. Two taps take the fundamental whatever
    its phase at each point. Three or more can also null it, and then take the part of a spur that
    the codes' quantisation shares at its bin (0.5 dB of a tone at -30 dBc on the 64-sample record).
    """
    codes, record = _continuous(codes, record)
    if not 2 <= taps < codes.size // 2:
        raise ValueError(f"{taps} taps for {codes.size} periods")
    design = np.column_stack([np.ones(codes.size)] + [np.roll(codes, lag) for lag in range(-1, taps - 1)])
    weights, *_ = np.linalg.lstsq(design, record, rcond=None)
    return record - design @ weights


def continuous_figures(codes, record, fundamental=None, taps=PULSE_TAPS):
    """SFDR of the continuous output, and of its pulse residual, with the residual's third harmonic.

    Record holds one row for each code, the output averaged over equal parts of its period, over
    a whole number of periods of a coherent record. Bins run from 1 to half the period count
    (Nyquist of the sample rate); the residual's own fundamental bin is a gain error and is left
    out with DC.
    """
    codes, record = _continuous(codes, record)
    magnitude = continuous_magnitude(record)[1:]
    if fundamental is None:
        fundamental = int(np.argmax(magnitude)) + 1
    if not 1 <= fundamental <= len(magnitude):
        raise ValueError(f"fundamental bin {fundamental} is outside 1 to {len(magnitude)}")
    signal = magnitude[fundamental - 1]
    spurs = np.delete(magnitude, fundamental - 1)
    error = continuous_magnitude(pulse_residual(codes, record, taps))[1:]
    error_spurs = np.delete(error, fundamental - 1)
    third = error[harmonic_bin(3, fundamental, codes.size) - 1]
    if signal == 0 or spurs.max() == 0 or error_spurs.max() == 0 or third == 0:
        raise ValueError("the output has no fundamental, or it or its residual has no spur to compare")
    others = np.arange(1, len(magnitude) + 1) != fundamental
    return {"output_sfdr_dbc": float(20 * np.log10(signal / spurs.max())),
            "output_error_sfdr_dbc": float(20 * np.log10(signal / error_spurs.max())),
            "output_error_spur_bin": float(np.arange(1, len(magnitude) + 1)[others][np.argmax(error_spurs)]),
            "output_error_h3_dbc": float(20 * np.log10(third / signal))}
