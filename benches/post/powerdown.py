import argparse
import sys
from pathlib import Path

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import numpy as np  # noqa: E402

from measure import bench, timing  # noqa: E402

# level before power-down entry and in power-down, as a share of dvdd
CONTROLS = {"hold": (0, 1), "clk_en": (1, 0), "bias_en": (1, 0)}
SETTLED = 1e-9  # s, before entry


def check_controls(waves, entry, start, stop):
    """The sequencer must run before entry and hold every control at its power-down level in the window."""
    time = waves["time"]
    if not time[0] <= entry - SETTLED:
        raise ValueError(f"power-down entry at {entry:g} s leaves no running time before it")
    window = (time >= start) & (time <= stop)
    supply = bench.voltage(waves, "dvdd")
    for node, (running, down) in CONTROLS.items():
        share = bench.voltage(waves, node) / supply
        before = np.interp(entry - SETTLED, time, share)
        if (before > 0.5) != bool(running):
            raise ValueError(f"{node} is at {before:.2f} dvdd before power-down entry, so the sequencer was not running")
        if np.any((share[window] > 0.5) != bool(down)):
            raise ValueError(f"{node} leaves its power-down level inside the window")


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    if arguments.entry is not None:
        check_controls(waves, arguments.entry, arguments.start, arguments.stop)
    # ngspice gives a source's current into its + terminal, so a supply
    # delivers the negative of it.
    delivered = -bench.current(waves, "vavdd") - bench.current(waves, "vdvdd")
    mean = timing.average(waves["time"], delivered, arguments.start, arguments.stop)
    stresses = bench.device_stress(waves)
    bench.report({"current_ua": mean * 1e6, "max_terminal_v": stresses[0].volts}, [bench.stress_words(stresses)])


def main():
    parser = argparse.ArgumentParser(description="Power-down current from avdd and dvdd, and device voltage.")
    parser.add_argument("--from", dest="start", type=bench.number, required=True, help="window start, such as 300n")
    parser.add_argument("--to", dest="stop", type=bench.number, required=True, help="window end")
    parser.add_argument("--entry", type=bench.number, help="time at which pd rises, to check the sequencer's outputs")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
