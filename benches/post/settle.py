import argparse
import sys
from pathlib import Path

import numpy as np

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import bench, settling  # noqa: E402

FULL_SCALE = 255
SETTLED_TRACKS = 3


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    codes = bench.read_codes(arguments.codes)
    samples = bench.coded_samples(waves, arguments.rz, codes)

    full = np.nonzero(samples.code == FULL_SCALE)[0]
    if len(full) == 0 or full[0] == 0 or samples.code[full[0] - 1] != 0:
        raise ValueError("no tracked zero-scale code right before the first full-scale code")
    first = full[0]
    tail = samples.code[first:]
    if np.any(tail != FULL_SCALE) or len(tail) < SETTLED_TRACKS + 1:
        raise ValueError(f"full scale must be held to the end for at least {SETTLED_TRACKS + 1} tracks")

    zero_scale = samples.value[first - 1]
    full_scale = samples.value[-SETTLED_TRACKS:].mean()
    lsb = (full_scale - zero_scale) / FULL_SCALE
    if not lsb > 0:
        raise ValueError("the settled full-scale output is not above zero scale")
    bench.report({"error_lsb": settling.error_lsb(samples.value[first], full_scale, lsb)})


def main():
    parser = argparse.ArgumentParser(description="Full-scale step after zero scale: first mid-track sample against the settled value.")
    parser.add_argument("--codes", required=True, help="code file, zeros and then full scale")
    parser.add_argument("--rz", required=True, help="hierarchical prefix of the rz_core instance, such as xdut.xrz")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
