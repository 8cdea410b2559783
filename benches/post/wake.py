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

    # A pd pulse during wake-up restarts the count, so the last fall is the release.
    release = releases[-1]

    # The held code is full scale, so the settled output, read after the row's window, is half
    # the differential span of 255 LSB.
    lsb = 2 * abs(np.mean(settling.late_samples(middle, value, release, arguments.window))) / FULL_SCALE
    wake = settling.wake_time(middle, value, release, lsb, arguments.window)
    stresses = bench.device_stress(waves)
    bench.report({"time_us": wake * 1e6, "max_terminal_v": stresses[0].volts}, [bench.stress_words(stresses)])


def main():
    parser = argparse.ArgumentParser(description="Wake-up from the fall of pd to the output within 0.5 LSB, and device voltage.")
    parser.add_argument("--rz", required=True, help="hierarchical prefix of the rz_core instance, such as xdut.xcore.xrz")
    parser.add_argument("--window", type=bench.number, default=settling.WAKE_WINDOW,
                        help="time after release past which the output gives its settled level, such as 1u")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
