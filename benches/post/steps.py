import argparse
import sys
from pathlib import Path

import numpy as np

# The package sits at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import bench, fitting, switches, timing  # noqa: E402

FULL_SCALE = 255


def vlow_kick(waves, node, codes, samples):
    """Largest move of the node either way from its level at the clk edge of the first 0 to 255 step, up to mid-track."""
    steps = [k for k in range(1, len(codes)) if codes[k] == FULL_SCALE and codes[k - 1] == 0]
    if not steps:
        raise ValueError("the code file has no full-scale step from 0 to 255")
    edge = steps[0]
    if edge not in samples.edge:
        raise ValueError(f"the full-scale step at clock edge {edge} has no track")
    start = bench.clock_edges(waves)[edge]
    stop = samples.middle[list(samples.edge).index(edge)]
    return timing.excursion(waves["time"], bench.voltage(waves, node), start, stop)


def measure(arguments):
    waves = bench.load("bench.raw", "time")
    codes = bench.read_codes(arguments.codes)
    samples = bench.coded_samples(waves, arguments.rz, codes, arguments.skip)

    slope, _ = fitting.line(samples.code, samples.value)
    track_error = fitting.worst_line_error(samples.code, samples.value)
    residue = bench.residues(waves, arguments.rz, samples)
    residue_error = np.max(np.abs(residue - residue.mean())) / abs(slope)

    all_samples = bench.coded_samples(waves, arguments.rz, codes)
    kick = vlow_kick(waves, arguments.vlow, codes, all_samples)
    full_scale = bench.full_scale_current(waves, samples, arguments.probes, FULL_SCALE)
    stresses = bench.device_stress(waves)
    switching, switch_words = switches.measure(waves, arguments.rz, samples, arguments.vth)

    bench.report({
        "function_error_lsb": max(track_error, residue_error),
        "track_error_lsb": track_error,
        "residue_lsb": residue_error,
        "max_terminal_v": stresses[0].volts,
        "vlow_kick_mv": kick * 1e3,
        "full_scale_ma": full_scale * 1e3,
        **switching,
    }, [bench.stress_words(stresses), *switch_words])


def main():
    parser = argparse.ArgumentParser(description="Code steps: mid-track line error, end-of-reset residue, device voltage, vlow kick, full-scale current, RZ switch timing and Vgs.")
    parser.add_argument("--codes", required=True, help="code file, one code per clk rising edge")
    parser.add_argument("--rz", required=True, help="hierarchical prefix of the rz_core instance, such as xdut.xrz")
    parser.add_argument("--skip", type=int, default=0, help="start-up tracks left out of the errors")
    parser.add_argument("--vlow", default="xdut.vlow", help="node of the vlow rail")
    parser.add_argument("--vth", default="@n.xvth.nsg13_hv_nmos[vth]", help="vector of the switch replica's threshold")
    parser.add_argument("--probes", nargs=2, default=["vload_p", "vload_n"],
                        help="sources whose currents are the p and n load currents")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
