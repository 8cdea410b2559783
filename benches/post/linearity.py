import argparse
import sys
from pathlib import Path

import numpy as np

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from hairzdac import bench, linearity  # noqa: E402


def measure(arguments):
    waves = bench.load("linearity.raw")
    scale = next(iter(waves.values()))
    if len(scale) != linearity.LEVELS or not np.allclose(scale, np.arange(linearity.LEVELS), atol=1e-3):
        raise ValueError(f"sweep of {len(scale)} points is not the codes 0 to {linearity.LEVELS - 1} in order")
    levels = bench.voltage(waves, f"{arguments.prefix}.x_p") - bench.voltage(waves, f"{arguments.prefix}.x_n")
    inl, dnl = linearity.inl_dnl(levels)
    bench.report({"inl_lsb": inl, "dnl_lsb": dnl})


def main():
    parser = argparse.ArgumentParser(description="Static INL and DNL from a DC sweep of all 256 codes.")
    parser.add_argument("--prefix", required=True, help="hierarchical prefix of the DAC core, such as xdut")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
