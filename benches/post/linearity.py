import argparse
import sys
from pathlib import Path

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import bench, linearity  # noqa: E402


def measure(arguments):
    codes = bench.read_codes(arguments.codes)
    waves = bench.load("linearity.raw")
    difference = bench.voltage(waves, f"{arguments.prefix}.x_p") - bench.voltage(waves, f"{arguments.prefix}.x_n")
    # each code is read at the end of its hold, just before the next code is launched
    levels = linearity.sweep_levels(waves["time"], difference, codes, arguments.start, arguments.period,
                                    arguments.before)
    inl, dnl = linearity.inl_dnl(levels)
    bench.report({"inl_lsb": inl, "dnl_lsb": dnl})


def main():
    parser = argparse.ArgumentParser(description="Static INL and DNL from a slow sweep of all 256 codes with the clock stopped.")
    parser.add_argument("--prefix", required=True, help="hierarchical prefix of the DAC core, such as xdut")
    parser.add_argument("--codes", required=True, help="code file of the sweep, relative to the project root")
    parser.add_argument("--start", type=bench.number, required=True, help="launch time of the first code, such as 1.3n")
    parser.add_argument("--period", type=bench.number, required=True, help="hold time of each code, such as 3n")
    parser.add_argument("--before", type=bench.number, default=50e-12, help="read time ahead of the next launch")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
