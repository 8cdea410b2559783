import argparse
import sys
from pathlib import Path

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import bench, timing  # noqa: E402


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    # ngspice gives a source's current into its + terminal, so a supply
    # delivers the negative of it.
    delivered = -bench.current(waves, "vavdd") - bench.current(waves, "vdvdd")
    mean = timing.average(waves["time"], delivered, arguments.start, arguments.stop)
    stress = bench.device_stress(waves)
    bench.report({"current_ua": mean * 1e6, "max_terminal_v": stress.volts}, [bench.stress_words(stress)])


def main():
    parser = argparse.ArgumentParser(description="Power-down current from avdd and dvdd, and device voltage.")
    parser.add_argument("--from", dest="start", type=bench.number, required=True, help="window start, such as 300n")
    parser.add_argument("--to", dest="stop", type=bench.number, required=True, help="window end")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
