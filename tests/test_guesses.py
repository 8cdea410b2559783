import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import guesses  # noqa: E402


def evaluate(expression, vdd):
    """Python value of a nested ngspice ternary over vdd."""
    python = re.sub(r"\(vdd>([\d.]+) \? ([-\d.]+) : ", r"(\2 if vdd > \1 else ", expression)
    return eval(python, {"vdd": vdd})


def test_pick_agrees_with_the_ternary():
    expression = guesses.choice([2.97, 3.3, 3.63], [-0.5, 1.53, 1.99])
    for vdd in (2.97, 3.3, 3.63):
        assert guesses.pick(expression, vdd) == evaluate(expression, vdd)


def test_pick_refuses_garbled_expression():
    with pytest.raises(ValueError):
        guesses.pick("(vdd>3.1 ? 1.2 : oops)", 2.97)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_choice_picks_each_corner(order):
    levels, values = [2.97, 3.3, 3.63], [1.14, 1.53, 1.99]
    expression = guesses.choice([levels[i] for i in order], [values[i] for i in order])
    for level, value in zip(levels, values):
        assert evaluate(expression, level) == pytest.approx(value)


def test_start_drops_cells_whose_input_differs():
    values = {"xdut.xt0.q": 1.2, "xdut.xt1.q": 0.0, "xdut.xb1.q": 1.2, "xdut.vlow": 1.5, "xdut.x_p": 0.1}
    kept = guesses.start(values, 19, 0)
    assert kept == {"xdut.xt1.q": 0.0, "xdut.vlow": 1.5}


def test_bits_of_a_segmented_code():
    assert guesses.bits(19) == [1] + [0] * 14 + [1, 1, 0, 0]
    assert guesses.bits(255) == [1] * 19


def test_drawn_names_flatten_and_return():
    drawn = {"xrz"}
    assert guesses.extracted_name("xdut.xrz.xdrive_tp.late_b", drawn) == "xdut.xrz.xdrive_tp_late_b"
    assert guesses.extracted_name("xdut.xbias.na", drawn) == "xdut.xbias.na"
    assert guesses.extracted_name("xdut.xrz.gtp", drawn) == "xdut.xrz.gtp"
    assert guesses.schematic_name("xdut.xrz.xdrive_tp_late_b", drawn) == "xdut.xrz.xdrive_tp.late_b"
    assert guesses.schematic_name("xdut.xrz.gtp", drawn) == "xdut.xrz.gtp"
