import numpy as np
import pytest

from measure.netlist import Device
from measure.terminals import near_worst, worst_stress

TIME = np.linspace(0, 10e-9, 11)


def waves(**nodes):
    result = {"time": TIME}
    result.update({f"v({name})": np.asarray(trace, dtype=float) for name, trace in nodes.items()})
    return result


def mos(name, d, g, s, b):
    return Device(name, "sg13_hv_nmos", {"d": d, "g": g, "s": s, "b": b}, {})


def test_known_worst_pair_and_time():
    gate = np.zeros(11)
    gate[7] = 3.4
    drain = np.full(11, 1.0)
    bulk = np.full(11, -0.1)
    stress = worst_stress([mos("xm1", "d", "g", "0", "b")], waves(d=drain, g=gate, b=bulk))
    assert stress.volts == pytest.approx(3.5)
    assert (stress.high, stress.low) == ("g", "b")
    assert stress.time == pytest.approx(7e-9)


def test_sign_of_pair():
    source = np.zeros(11)
    source[3] = 2.0
    stress = worst_stress([mos("xm1", "0", "0", "s", "0")], waves(s=source))
    assert (stress.high, stress.low, stress.volts) == ("s", "d", 2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    small = mos("xsmall", "a", "0", "0", "0")
    large = mos("xlarge", "0", "0", "0", "b")
    found = waves(a=np.full(11, 2.0), b=np.full(11, -2.5))
    assert worst_stress([small, large][::order], found).device.name == "xlarge"


def test_missing_node_fails():
    with pytest.raises(KeyError, match="xdut.n9"):
        worst_stress([mos("xm1", "a", "xdut.n9", "0", "0")], waves(a=np.ones(11)))


def test_bare_node_names_accepted():
    found = {"time": TIME, "a": np.full(11, 1.5)}
    assert worst_stress([mos("xm1", "a", "0", "0", "0")], found).volts == 1.5


def test_no_devices_fails():
    with pytest.raises(ValueError):
        worst_stress([], waves())


@pytest.mark.parametrize("order", [1, -1])
def test_near_worst_names_each_close_device(order):
    devices = [mos("xworst", "a", "0", "0", "0"), mos("xclose", "b", "0", "0", "0"),
               mos("xfar", "c", "0", "0", "0"), mos("xedge", "0", "e", "0", "0")]
    found = waves(a=np.full(11, 3.634), b=np.full(11, 3.631), c=np.full(11, 3.628), e=np.full(11, 3.6295))
    stresses = near_worst(devices[::order], found)
    assert [stress.device.name for stress in stresses] == ["xworst", "xclose", "xedge"]
    assert [stress.volts for stress in stresses] == pytest.approx([3.634, 3.631, 3.6295])
    assert (stresses[2].high, stresses[2].low) == ("g", "d")


def test_near_worst_alone():
    devices = [mos("xworst", "a", "0", "0", "0"), mos("xfar", "b", "0", "0", "0")]
    stresses = near_worst(devices, waves(a=np.full(11, 3.6), b=np.full(11, 3.5)))
    assert [stress.device.name for stress in stresses] == ["xworst"]


def test_near_worst_margin_is_a_voltage():
    with pytest.raises(ValueError):
        near_worst([mos("xm1", "a", "0", "0", "0")], waves(a=np.ones(11)), within=float("nan"))
    with pytest.raises(ValueError):
        near_worst([], waves())
