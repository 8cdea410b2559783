import argparse
import sys
from pathlib import Path

import numpy as np

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import bench, settling  # noqa: E402

FULL_SCALE = 255


def holds(codes):
    """Index of the full-scale step up and of the step back down to zero scale."""
    up = next((k for k in range(1, len(codes)) if codes[k] == FULL_SCALE and codes[k - 1] == 0), None)
    if up is None:
        raise ValueError("no tracked zero-scale code right before a full-scale code")
    down = next((k for k in range(up, len(codes)) if codes[k] != FULL_SCALE), None)
    if down is None or codes[down] != 0:
        raise ValueError("the full-scale hold must end in a step to zero scale")
    if np.any(codes[down:] != 0):
        raise ValueError("zero scale must be held to the end after the step down")
    return up, down


def references(later, full_hold, zero_hold):
    """The zero-scale hold with its continuation past the code file, and the full-scale hold after it."""
    if not np.mean(full_hold) > np.mean(zero_hold):
        raise ValueError("the full-scale output is not above zero scale")
    middle = 0.5 * (np.mean(full_hold) + np.mean(zero_hold))
    high = later > middle
    if len(later) == 0 or not high[-1] or np.any(np.diff(high.astype(int)) < 0):
        raise ValueError("the tracks after the code file must hold zero scale and then full scale to the end")
    first = int(np.argmax(high))

    # The next code reaches the pins 0.4 ns before mid-track and moves that sample by about
    # 0.01 LSB at slow, so the zero-scale hold's last sample, ahead of the step up, is left out.
    return np.concatenate((zero_hold, later[:first]))[:-1], later[first:]


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    codes = bench.read_codes(arguments.codes)
    samples = bench.coded_samples(waves, arguments.rz, codes, trailing=True)
    coded = samples.code >= 0
    up, down = holds(samples.code[coded])
    values = samples.value[coded]
    full_hold, zero_hold = values[up:down], values[down:]

    # Both levels come from the long holds after the code file, whose flatness hold_drift gates.
    zero_reference, full_reference = references(samples.value[~coded], full_hold, zero_hold)
    full_level, zero_level = settling.hold_level(full_reference), settling.hold_level(zero_reference)
    lsb = (full_level - zero_level) / FULL_SCALE
    if not lsb > 0:
        raise ValueError("the settled full-scale output is not above zero scale")
    drifts = [settling.hold_drift(full_reference, lsb), settling.hold_drift(zero_reference, lsb)]
    rise = settling.hold_errors(full_hold, full_level, lsb)
    fall = settling.hold_errors(zero_hold, zero_level, lsb)

    bench.report({
        "error_lsb": abs(rise[0]),
        "tail_lsb": max(settling.tail_lsb(rise), settling.tail_lsb(fall)),
        "first_up_lsb": rise[0],
        "first_down_lsb": fall[0],
        "reference_drift_lsb": max(drifts, key=abs),
    })


def main():
    parser = argparse.ArgumentParser(description="Full-scale step up and back down: first sample and tail against the levels of long holds after the code file.")
    parser.add_argument("--codes", required=True, help="code file: zeros, a full-scale hold, then zeros to the end")
    parser.add_argument("--rz", required=True, help="hierarchical prefix of the rz_core instance, such as xdut.xrz")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
