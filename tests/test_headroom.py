import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import headroom  # noqa: E402

# PSP gives a PMOS's vds and vdss as positive numbers (ctype -1); the cascode rows use the
# other sign, so that an abs in the wrong place shows.
DEVICE_POINTS = {
    "source": (0.447693, 0.356999),
    "source cascode": (0.256, 0.176),
    "switch": (-0.644, -0.224),
    "first cascode": (-0.61, -0.37),
    "second cascode": (0.52, 0.155),
}
MARGINS = {"source": 0.090694, "source cascode": 0.08, "switch": 0.42, "first cascode": 0.24, "second cascode": 0.365}


def values(**changes):
    point = {"v(xdut.sum_p)": 1.645, "i(vload_p)": 4.506e-3, "i(vload_n)": 0.4998e-3,
             headroom.parameter("current_cell", headroom.OFF_SWITCH, "ids"): 3e-12}
    for label, cell, instance in headroom.DEVICES:
        vds, vdss = DEVICE_POINTS[label]
        point[headroom.parameter(cell, instance, "vds")] = vds
        point[headroom.parameter(cell, instance, "vdss")] = vdss
        point[headroom.parameter(cell, instance, "ids")] = 2.5e-4
    point.update(changes)
    return point


def printout(point):
    return "\n".join(f"{name} = {value:e}" for name, value in point.items()) + "\n"


# KNOWN ANSWERS

def test_margins_from_printed_operating_point():
    result = headroom.figures(headroom.printed(printout(values()), headroom.probes()))
    for label, expected in MARGINS.items():
        assert result["margins"][label] == pytest.approx(expected, abs=1e-9), label
    assert result["sum_p"] == pytest.approx(1.645)
    assert result["full_scale"] == pytest.approx(4.0062e-3, rel=1e-9)


def test_margin_is_not_a_sum_or_a_swap():
    assert headroom.margin(0.6, 0.25) == pytest.approx(0.35)
    assert headroom.margin(-0.6, -0.25) == pytest.approx(0.35)


def test_change_from_higher_to_lower_supply():
    assert headroom.change(4.0e-3, 3.96e-3) == pytest.approx(-1.0)
    assert headroom.change(4.0e-3, 4.02e-3) == pytest.approx(0.5)


def test_kit_device_from_cell_text():
    text = ("* SOURCE\n"
            "xcs com vcs ncs ncs sg13_hv_pmos w={wcs} l=0.4u ng={units}\n"
            "xsrc ncs vbp avdd avdd sg13_hv_pmos w=5.28u l=1.4u ; unit source\n"
            "xsrc_n a b gnd gnd sg13_hv_nmos w=1u l=1u\n")
    assert headroom.kit_device(text, "xsrc") == "sg13_hv_pmos"
    assert headroom.kit_device(text, "xsrc_n") == "sg13_hv_nmos"


def test_cells_name_kit_devices():
    assert headroom.parameter("current_cell", "xcs", "vds") == "@n.xdut.xt0.xcs.nsg13_hv_pmos[vds]"
    assert headroom.parameter("cascode", "xc2_p", "vdss") == "@n.xdut.xcas.xc2_p.nsg13_hv_pmos[vdss]"


# MISSING AND GARBLED INPUT

def test_missing_instance_raises():
    with pytest.raises(headroom.HeadroomError):
        headroom.kit_device("xsrc ncs vbp avdd avdd sg13_hv_pmos w=1u\n", "xcs")


@pytest.mark.parametrize("parameter", ["vds", "vdss"])
def test_missing_parameter_raises(parameter):
    point = values()
    del point[headroom.parameter("current_cell", "xcs", parameter)]
    with pytest.raises(headroom.HeadroomError, match=parameter):
        headroom.printed(printout(point), headroom.probes())


def test_missing_device_raises():
    point = {name: value for name, value in values().items() if ".xcas.xc1_p." not in name}
    with pytest.raises(headroom.HeadroomError, match="xc1_p"):
        headroom.printed(printout(point), headroom.probes())


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "0.4x", ""])
def test_garbled_value_raises(value):
    name = headroom.parameter("current_cell", "xsrc", "vds")
    text = printout(values()).replace(f"{name} = {0.447693:e}", f"{name} = {value}")
    with pytest.raises(headroom.HeadroomError):
        headroom.printed(text, headroom.probes())


def test_repeated_value_raises():
    text = printout(values()) + "v(xdut.sum_p) = 1.700000e+00\n"
    with pytest.raises(headroom.HeadroomError, match="sum_p"):
        headroom.printed(text, headroom.probes())


def test_backward_device_raises():
    point = values(**{headroom.parameter("cascode", "xc2_p", "vds"): -0.52})
    with pytest.raises(headroom.HeadroomError, match="sign"):
        headroom.figures(point)


def test_current_on_the_wrong_side_raises():
    point = values(**{headroom.parameter("current_cell", headroom.OFF_SWITCH, "ids"): 2.4e-4})
    with pytest.raises(headroom.HeadroomError, match="sum_p"):
        headroom.figures(point)


def test_no_full_scale_raises():
    with pytest.raises(headroom.HeadroomError, match="full scale"):
        headroom.figures(values(**{"i(vload_p)": 0.4998e-3}))


# FAILED RUNS

def fake_ngspice(returncode, output):
    def run(folder, name):
        (folder / f"{name}.log").write_text(output)
        return subprocess.CompletedProcess(["ngspice"], returncode, output, "")
    return run


def corner():
    return headroom.guesses.corners()["tt"]


def test_ngspice_exit_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom.guesses, "ngspice", fake_ngspice(1, "ngspice: cannot open op1.sp\n"))
    with pytest.raises(headroom.HeadroomError, match="exited 1"):
        headroom.point(corner(), tmp_path, [None])


def test_ngspice_error_line_raises(tmp_path, monkeypatch):
    output = printout(values()) + "Error: no such parameter vdss.\n"
    monkeypatch.setattr(headroom.guesses, "ngspice", fake_ngspice(0, output))
    with pytest.raises(headroom.HeadroomError, match="no such parameter"):
        headroom.point(corner(), tmp_path, [None])


def test_no_operating_point_raises_after_every_start(tmp_path, monkeypatch):
    # stale device values still print after a failed op, so they must not be read
    output = printout(values()) + "Error: The operating point could not be simulated successfully.\n"
    calls = []
    def run(folder, name):
        calls.append(name)
        return fake_ngspice(1, output)(folder, name)
    monkeypatch.setattr(headroom.guesses, "ngspice", run)
    with pytest.raises(headroom.HeadroomError, match="no operating point"):
        headroom.point(corner(), tmp_path, [{"xdut.vlow": 1.0}, None])
    assert calls == ["op1", "op2"]


def test_corner_without_second_supply_raises(tmp_path):
    table = dict(headroom.guesses.corners(), hot=dict(corner(), name="hot"))
    with pytest.raises(headroom.HeadroomError, match="hot"):
        headroom.run(table, tmp_path)
