import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import sequencer_guesses  # noqa: E402

TIME = np.linspace(0, 10e-9, 101)
RUNNING = {"bias_en": 1.2, "ref_en": 1.2, "clk_en": 1.2, "hold": 0.0, "ready": 1.2}


def waves(outputs=RUNNING):
    table = {"time": TIME, "v(xseq.net1)": 1.2 * TIME / TIME[-1], "v(xseq.x_1_.clkneg)": np.full_like(TIME, 0.3),
             "v(xseq.x_1_.xn0.di)": np.full_like(TIME, 0.7), "v(clk)": np.full_like(TIME, 1.2)}
    table |= {f"v({port})": np.full_like(TIME, level) for port, level in outputs.items()}
    return table


def test_cell_nets_at_the_sample_time():
    values = sequencer_guesses.levels(waves(), 1.2, time=2.5e-9)
    assert values == {"xseq.net1": pytest.approx(0.3), "xseq.x_1_.clkneg": pytest.approx(0.3)}


@pytest.mark.parametrize("port, level", [("hold", 1.2), ("clk_en", 0.0), ("ready", 0.0)])
def test_not_in_run_fails(port, level):
    with pytest.raises(ValueError, match=f"{port} is"):
        sequencer_guesses.levels(waves(RUNNING | {port: level}), 1.2, time=2.5e-9)


def test_missing_instance_fails():
    table = {name: wave for name, wave in waves().items() if "xseq" not in name}
    with pytest.raises(ValueError, match="no net"):
        sequencer_guesses.levels(table, 1.2, time=2.5e-9)
