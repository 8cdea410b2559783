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
