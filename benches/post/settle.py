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


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    codes = bench.read_codes(arguments.codes)
    samples = bench.coded_samples(waves, arguments.rz, codes)
    up, down = holds(samples.code)
    full_hold, zero_hold = samples.value[up:down], samples.value[down:]

    # The LSB comes from the raw hold ends, and hold_errors then gates their flatness.
    settled = settling.HOLD_SETTLED
    lsb = (full_hold[-settled:].mean() - zero_hold[-settled:].mean()) / FULL_SCALE
    if not lsb > 0:
        raise ValueError("the settled full-scale output is not above zero scale")
    rise = settling.hold_errors(full_hold, lsb)
    fall = settling.hold_errors(zero_hold, lsb)

    bench.report({
        "error_lsb": abs(rise[0]),
        "tail_lsb": max(settling.tail_lsb(rise), settling.tail_lsb(fall)),
        "first_up_lsb": rise[0],
        "first_down_lsb": fall[0],
    })


def main():
    parser = argparse.ArgumentParser(description="Full-scale step up and back down: first sample and tail against the settled levels.")
    parser.add_argument("--codes", required=True, help="code file: zeros, a full-scale hold, then zeros to the end")
    parser.add_argument("--rz", required=True, help="hierarchical prefix of the rz_core instance, such as xdut.xrz")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
