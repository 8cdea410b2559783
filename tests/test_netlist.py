from pathlib import Path

import pytest

from measure import netlist

CASES = Path(__file__).parent / "cases" / "meas"


def by_name(devices):
    return {device.name: device for device in devices}


def test_flattened_names_and_terminals():
    devices = netlist.flatten([CASES / "flat_deck.sp"])
    assert [device.name for device in devices] == [
        "xdut.xsw", "xdut.xres", "xdut.xunit.xcap", "xdut.xunit.xnn", "xdut.xunit.d1", "q1", "rload"]
    found = by_name(devices)
    assert found["xdut.xsw"].model == "sg13_hv_pmos"
    assert found["xdut.xsw"].terminals == {"d": "avdd", "g": "bias", "s": "xdut.tail", "b": "0"}
    assert found["xdut.xsw"].params == {"w": "{2*unit}", "l": "0.45u"}
    assert found["xdut.xres"].terminals == {"1": "out", "2": "0", "bn": "vsub"}
    assert found["xdut.xunit.xcap"].terminals == {"plus": "avdd", "minus": "out"}
    assert found["xdut.xunit.xnn"].terminals == {"1": "xdut.tail", "2": "avdd", "3": "out"}
    assert found["xdut.xunit.d1"].terminals == {"a": "xdut.tail", "k": "0"}
    assert found["q1"].terminals == {"c": "avdd", "b": "bias", "e": "out", "s": "vsub"}
    assert found["q1"].model == "npn"
    assert found["rload"].terminals == {"1": "out", "2": "0"}
    assert found["rload"].params == {"tc1": "0"}


def test_included_file_read_once(tmp_path):
    once = netlist.flatten([CASES / "flat_deck.sp"])
    twice = netlist.flatten([CASES / "flat_deck.sp", CASES / "flat_cells.spice"])
    assert [device.name for device in twice] == [device.name for device in once]


def test_comments_and_case(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE r1 a b 1k\n* r2 a b 1k\nR3 A B 1k $ r4 a b\nr5 a$b c 1k ; r6\nc7 a 0 1p // r8\n")
    assert [(device.name, device.terminals) for device in netlist.flatten([deck])] == [
        ("r3", {"1": "a", "2": "b"}), ("r5", {"1": "a$b", "2": "c"}), ("c7", {"1": "a", "2": "0"})]


def test_ideal_switches_are_not_devices(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("TITLE\nvs src 0 3.3\nr1 src pin 0.1\ns1 src pin ctl 0 short\nw1 src pin vs short\nc1 pin 0 1p\n")
    assert [device.name for device in netlist.flatten([deck])] == ["r1", "c1"]


@pytest.mark.parametrize("name, message", [
    ("bad_ports.sp", "ports"),
    ("bad_element.sp", "not read"),
    ("bad_kit.sp", "3 nodes, not 4"),
    ("bad_ends.sp", "no .ends"),
    ("bad_include.sp", "cannot read"),
    ("no_such_deck.sp", "cannot read"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.flatten([CASES / name])


def test_continuation_without_line_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n+ r1 a b 1k\n")
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.flatten([deck])


def test_recursive_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt loop a\nx1 a loop\n.ends\nx0 n loop\n")
    with pytest.raises(netlist.NetlistError, match="itself"):
        netlist.flatten([deck])


def test_include_keeps_case_and_skips_kit_paths(tmp_path):
    (tmp_path / "Cells.spice").write_text(".subckt pair a b\nr1 a b 1k\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include Cells.spice\n.include $PDK_ROOT/models.lib\n.inc '/opt/kit/cells.spice'\nx1 n1 n2 pair\n")
    assert [device.name for device in netlist.flatten([deck])] == ["x1.r1"]
