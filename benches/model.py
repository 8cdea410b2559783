import argparse
import os
import sys
from pathlib import Path

import numpy as np

# The packages sit at the project root, which is not on the path of a script.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import bench  # noqa: E402
from model import blocks, equations  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise ValueError(f"{name} is not set")
    return value


def measure(arguments):
    folder = bench.run_folder()
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise ValueError(f"{path} is missing")
    setting = blocks.Setting(folder / "blocks", header.read_text(), netlist, float(environment("SIGNOFF_TEMP")))

    seed = blocks.mismatch_seed()
    codes = equations.sine_codes(arguments.record, arguments.cycles)
    model, details = blocks.measure(setting, 1 / (blocks.PERIOD * arguments.record))
    full_scale = float(np.ptp(equations.levels(np.array([0, 255]), model)[0]))
    middle = len(blocks.STAGE_LEVELS) // 2

    # every figure sees the same noise draw
    def draw():
        return np.random.default_rng(seed)

    blocks.write_record(folder / "record.csv", codes, equations.areas(codes, model, generator=draw()))
    bench.report({
        "sfdr_dbc": equations.sfdr(codes, model, generator=draw()),
        "sfdr_no_reset_dbc": equations.sfdr(codes, model, reset=False, generator=draw()),
        "error_sfdr_dbc": equations.error_sfdr(codes, model, generator=draw()),
        "error_sfdr_no_reset_dbc": equations.error_sfdr(codes, model, reset=False, generator=draw()),
        "noise_estimate_uv": model.noise * 1e6,
        "noise_estimate_snr_db": 20 * np.log10(full_scale / np.sqrt(2) / model.noise),
        "full_scale_ma": float(model.cell_currents.sum() * 1e3),
        "track_ns": model.track_time * 1e9,
        "ron_track_ohm": float(details.stage.ron_track["p"][middle]),
        "ron_reset_ohm": float(details.stage.ron_reset["p"][middle]),
        "rppd_noise_ratio": details.switches.resistor_noise_ratio,
        "switch_noise_ratio": details.switches.switch_noise_ratio,
    }, [
        f"model: {arguments.record}-sample coherent record, {arguments.cycles} cycles, from block runs at "
        f"{environment('SIGNOFF_CORNER')} seed {seed}",
        f"ron_track_ohm and ron_reset_ohm: 1/sum(gds) of rz_core's own switch devices over the middle of "
        f"each phase at code {blocks.STAGE_LEVELS[middle]}",
        *blocks.table_words(details),
        *blocks.residual_words(model, details),
        "noise_estimate_uv and noise_estimate_snr_db are estimates from .noise of dac_core at code 0 "
        "(differential x, averaged over the track), not a periodic noise analysis",
    ])


def main():
    parser = argparse.ArgumentParser(description="Behavioural model from block runs: SFDR and analog-error SFDR with and without reset.")
    parser.add_argument("--record", type=int, default=equations.RECORD, help="samples in the coherent record")
    parser.add_argument("--cycles", type=int, default=equations.CYCLES, help="sine cycles in the record")
    arguments = parser.parse_args()
    bench.run(lambda: measure(arguments))


if __name__ == "__main__":
    main()
