import argparse
import sys
from pathlib import Path

import numpy as np

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import bench, settling, timing  # noqa: E402

FULL_SCALE = 255


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    time = waves["time"]
    pd = bench.voltage(waves, "pd")
    low, high = timing.swing(pd, bench.GATE_SWING)
    releases = timing.crossings(time, pd, 0.5 * (low + high), "falling")
    if len(releases) == 0:
        raise ValueError("pd never falls")

    _, intervals = bench.tracks(waves, arguments.rz)
    middle = timing.middles(intervals)
    value = timing.sample(time, bench.differential(waves), middle)

    # The held code is full scale, so the settled output is half the
    # differential span of 255 LSB.
    lsb = 2 * abs(np.mean(value[-settling.SETTLED_COUNT:])) / FULL_SCALE
    # A pd pulse during wake-up restarts the count, so the last fall is the release.
    wake = settling.wake_time(middle, value, releases[-1], lsb)
    stresses = bench.device_stress(waves)
    bench.report({"time_us": wake * 1e6, "max_terminal_v": stresses[0].volts}, [bench.stress_words(stresses)])


def main():
    parser = argparse.ArgumentParser(description="Wake-up from the fall of pd to the output within 0.5 LSB, and device voltage.")
    parser.add_argument("--rz", required=True, help="hierarchical prefix of the rz_core instance, such as xdut.xcore.xrz")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
