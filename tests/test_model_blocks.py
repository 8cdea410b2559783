import numpy as np
import pytest

from model import blocks, equations
from model.blocks import BlockRunError

STEP = 5e-12
TAU = 75e-12  # out through R + Ron, in both phases
PEDESTAL = -0.1
HOLD = 0.15e-9  # from track end to reset start
VGS_TRACK, VGS_RESET = 2.0, 1.9
R_SHARE = 0.8  # y over out in reset
UNIT = 15e-6
FINGERS = 8
RESET_RON = 24.0
STEP_AREA = 2e-11  # s, residual area per volt of step in
TOGGLE_AREA = -4e-11  # s/V, per volt of toggled current times the level
DEVICES = {(phase, side): [(f"x{phase[0]}{side}{finger}", "sg13_hv_nmos") for finger in range(FINGERS)]
           for phase in ("track", "reset") for side in ("p", "n")}


# SYNTHETIC STAGE RUNS

def cells():
    return blocks.Cells(UNIT * equations.CELL_UNITS, (5e-4, 5e-4), (100.0, 100.0),
                        np.array([1e3, 1e9]), np.array([1e-9, 1e-9]))


def levels(codes):
    positive, negative = equations.static_levels(np.array(codes), UNIT * equations.CELL_UNITS, (100.0, 100.0),
                                                 (5e-4, 5e-4))
    return {"p": positive, "n": negative}


def track_ron(level, slope):
    return 25.0 + slope * level


def ramp(time, start, stop, edge=10e-12):
    return np.clip((time - start + edge / 2) / edge, 0, 1) - np.clip((time - stop + edge / 2) / edge, 0, 1)


def pulse(time, start, width):
    """Unit area, zero at both ends."""
    return np.clip(1 - np.abs(2 * (time - start) / width - 1), 0, None) * 2 / width


def run(codes, ron_slope=20.0, residual=True, spread=0.0, swap_gates=False):
    """dac_core as a first-order stage: out rises to the level in track, holds, and falls to a
    pedestal in reset; a residual of known terms is added inside the track."""
    edges = blocks.FIRST_EDGE + blocks.PERIOD * np.arange(len(codes))
    time = np.arange(0, blocks.stage_stop(codes), STEP)
    clock = 1.2 * (time < 0.85e-9) + sum(1.2 * ramp(time, edge, edge + 2.5e-9) for edge in edges)
    waves = {"time": time, "v(clk)": clock}
    level = levels(codes)
    noise = np.random.default_rng(11).normal(0.0, spread, len(codes))
    for number, side in enumerate(("p", "n")):
        toggles = equations.toggled(np.array(codes), UNIT * equations.CELL_UNITS, 100.0)
        table = equations.terms(level[side], toggles)
        extra = (STAGE_TERMS @ table.T) if residual else np.zeros(len(codes))
        extra = extra + noise * (1 if side == "p" else -1)
        out = np.full_like(time, PEDESTAL)
        track_gate, reset_gate = np.zeros_like(time), np.zeros_like(time)
        track_conductance, reset_conductance = np.full_like(time, 1e-12), np.full_like(time, 1e-12)
        for k, edge in enumerate(edges):
            now = level[side][k]
            start, stop = edge + 2.85e-9, edge + blocks.PERIOD + 0.2e-9
            reset, reset_end = stop + HOLD, stop + 2.5e-9
            inside = (time >= start) & (time < stop)
            out[inside] = now + (PEDESTAL - now) * np.exp(-(time[inside] - start) / TAU)
            out[inside] += extra[k] * pulse(time[inside], start + 0.5e-9, 0.4e-9)
            out[(time >= stop) & (time < reset)] = out[inside][-1]
            falling = (time >= reset) & (time < reset_end)
            out[falling] = PEDESTAL + (out[inside][-1] - PEDESTAL) * np.exp(-(time[falling] - reset) / TAU)
            out[time >= reset_end] = PEDESTAL
            track_gate += ramp(time, start, stop)
            reset_gate += ramp(time, reset, reset_end)
            track_conductance[inside] = 1 / track_ron(now, ron_slope)
            reset_conductance[(time >= reset) & (time < reset_end)] = 1 / RESET_RON
        source = R_SHARE * out
        waves[f"v(out{side})"] = out
        waves[f"v(xdut.y_{side})"] = source
        tracking, resetting = track_gate * (out + VGS_TRACK), reset_gate * (source + VGS_RESET)
        if swap_gates:
            tracking, resetting = resetting, tracking
        waves[f"v(xdut.xrz.gt{side})"] = tracking
        waves[f"v(xdut.xrz.gr{side})"] = resetting
        for phase, conductance in (("track", track_conductance), ("reset", reset_conductance)):
            for device in DEVICES[phase, side]:
                waves[blocks.conductance_name(device)] = conductance / FINGERS
    return waves


STAGE_TERMS = np.zeros(len(equations.TERMS))
STAGE_TERMS[equations.TERMS.index("step_in")] = STEP_AREA
STAGE_TERMS[equations.TERMS.index("toggled_in_level")] = TOGGLE_AREA


def track_window_error(level):
    """v T - area of out over the track window, for the synthetic stage."""
    return (level - PEDESTAL) * TAU


def rest_area(level, track_time):
    rest = blocks.PERIOD - track_time
    return level * HOLD + (level - PEDESTAL) * TAU + PEDESTAL * (rest - HOLD)


@pytest.fixture(scope="module")
def stage():
    return blocks.read_stage(run(blocks.stage_codes()), blocks.stage_codes(), DEVICES)


@pytest.fixture(scope="module")
def windows():
    return blocks.read_windows(run(blocks.random_codes(), spread=1e-14), blocks.random_codes())


def test_stage_timing_and_gate_drive(stage):
    assert stage.windows.track_time == pytest.approx(2.35e-9, rel=0.01)
    assert stage.vgs_track == pytest.approx(VGS_TRACK, rel=1e-3)
    assert stage.vgs_reset == pytest.approx(VGS_RESET, rel=1e-3)


@pytest.mark.parametrize("side", ["p", "n"])
def test_stage_error_areas(stage, side):
    level = levels(blocks.STAGE_LEVELS)[side]
    track = level * stage.windows.track_time - stage.windows.track[side]
    # the gate crosses mid-swing about 1 ps after out starts to rise
    assert track == pytest.approx(track_window_error(level), rel=0.03)
    assert stage.windows.rest[side] == pytest.approx(rest_area(level, stage.windows.track_time), rel=0.03)


@pytest.mark.parametrize("side", ["p", "n"])
def test_stage_on_resistance_of_every_finger(stage, side):
    level = levels(blocks.STAGE_LEVELS)[side]
    assert stage.ron_track[side] == pytest.approx(track_ron(level, 20.0), rel=1e-3)
    assert stage.ron_reset[side] == pytest.approx(np.full(level.size, RESET_RON), rel=1e-3)


def test_missing_finger_fails():
    codes = blocks.stage_codes()
    waves = run(codes)
    del waves[blocks.conductance_name(DEVICES["reset", "n"][5])]
    with pytest.raises(BlockRunError):
        blocks.read_stage(waves, codes, DEVICES)


def test_dead_switch_fails():
    codes = blocks.stage_codes()
    waves = run(codes)
    for device in DEVICES["track", "p"]:
        waves[blocks.conductance_name(device)] = np.zeros_like(waves["time"])
    with pytest.raises(BlockRunError):
        blocks.read_stage(waves, codes, DEVICES)


def test_error_curves_rise_on_both_sides(stage):
    model_levels = levels(blocks.STAGE_LEVELS)
    curves = blocks.error_curves(stage, model_levels)
    for side in ("p", "n"):
        track_error, reset_error = curves[side]
        assert np.all(np.diff(track_error.level) > 0)
        assert track_error(0.3) == pytest.approx(track_window_error(0.3), rel=0.01)
        assert reset_error(0.3) == pytest.approx(rest_area(0.3, stage.windows.track_time), rel=0.01)


def test_residual_fit_finds_the_planted_terms(stage, windows):
    model, details = blocks.build(cells(), stage, windows, blocks.Switches(1.0, 1.0), 5e4)
    for residual in (model.positive.residual, model.negative.residual):
        assert residual.names == ("step_in", "toggled_in_level")
        assert residual.coefficients == pytest.approx([STEP_AREA, TOGGLE_AREA], rel=0.03)
    before, after = details.residual_spread
    assert after < 0.05 * before
    assert model.track_time == pytest.approx(2.35e-9, rel=0.01)
    words = blocks.residual_words(model, details)
    assert "kept step_in 1.99" in words[0] and "toggled_in_level -4" in words[0] and "left out step_out," in words[0] and "94 rows" in words[1]


def test_stage_areas_reach_the_model(stage, windows):
    model, _ = blocks.build(cells(), stage, windows, blocks.Switches(1.0, 1.0), 5e4)
    codes = np.array(blocks.random_codes())
    waves = run(codes, spread=1e-14)
    measured = blocks.read_windows(waves, codes)
    areas = (measured.track["p"] + measured.rest["p"]) - (measured.track["n"] + measured.rest["n"])
    # the model's record is periodic, so its first samples differ from the run's
    predicted = equations.areas(codes, model)[:len(areas)]
    lsb = 100.0 * UNIT * 2 * stage.windows.track_time
    assert np.max(np.abs(predicted - areas)[blocks.STARTUP:]) < 0.01 * lsb


def test_swapped_gates_fail():
    codes = blocks.stage_codes()
    with pytest.raises(ValueError):
        blocks.read_stage(run(codes, swap_gates=True), codes, DEVICES)


def test_short_stage_run_fails():
    codes = blocks.stage_codes()
    waves = run(codes)
    cut = waves["time"] < blocks.stage_stop(codes) - 2 * blocks.PERIOD
    with pytest.raises(ValueError):
        blocks.read_windows({name: values[cut] for name, values in waves.items()}, codes)


def test_missing_node_fails():
    codes = blocks.stage_codes()
    waves = run(codes)
    del waves["v(xdut.y_n)"]
    with pytest.raises(KeyError):
        blocks.read_stage(waves, codes, DEVICES)


def test_codes_are_fixed_and_fill_the_fit():
    codes = blocks.random_codes()
    assert codes == blocks.random_codes()
    assert codes[:blocks.STARTUP] == [0] * blocks.STARTUP and len(codes) == blocks.CODES_COUNT + blocks.STARTUP
    assert 2 * (len(codes) - 1 - blocks.STARTUP) >= len(equations.TERMS) + 5
    assert min(codes) >= 0 and max(codes) <= 255 and len(set(codes)) > 30


# SWITCH DEVICES

RZ_CORE = """* cells
.subckt rz_core dvdd gnd vdrv vboot phi_t phi_r x_p x_n y_p y_n outp outn
X12 outp gtp x_p gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X13 x_p gtp outp gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X14 x_n gtn outn gnd sg13_hv_nmos w=10u l=0.45u
X30 y_n grn outn gnd sg13_hv_nmos w=10u l=0.45u
X38 outp grp y_p gnd sg13_hv_nmos w=10u l=0.45u
X15 xdrive_tp_bottom xdrive_tp_on outp gnd sg13_hv_nmos w=8u l=0.45u
X117 xdrive_tp_top gtp vboot xdrive_tp_top sg13_hv_pmos w=10u l=0.4u
X16 gnd gnd gnd gnd sg13_hv_nmos w=10u l=0.45u
X7 xdrive_tp_top xdrive_tp_bottom cap_cmim l=36.5u w=73u
.ends
.subckt rz_load dvdd gnd vdrv hold x_p x_n y_p y_n outp outn
X1 outp gtp x_p gnd sg13_hv_nmos w=10u l=0.45u
.ends
"""


def netlist_file(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_switch_fingers_in_either_order(tmp_path):
    found = blocks.switch_devices(netlist_file(tmp_path, RZ_CORE))
    assert found == {("track", "p"): [("x12", "sg13_hv_nmos"), ("x13", "sg13_hv_nmos")],
                     ("track", "n"): [("x14", "sg13_hv_nmos")],
                     ("reset", "p"): [("x38", "sg13_hv_nmos")],
                     ("reset", "n"): [("x30", "sg13_hv_nmos")]}
    assert blocks.conductance_name(found["track", "p"][1]) == "@n.xdut.xrz.x13.nsg13_hv_nmos[gds]"


def test_schematic_switches(tmp_path):
    text = "* cells\n" + (blocks.ROOT / "cells" / "rz_core.spice").read_text()
    found = blocks.switch_devices(netlist_file(tmp_path, text))
    assert found["reset", "n"] == [("xreset_n", "sg13_hv_nmos")]
    assert found["track", "p"] == [("xtrack_p", "sg13_hv_nmos")]


@pytest.mark.parametrize("old, new", [
    ("X14 x_n gtn outn", "X14 x_n gtn outm"),  # no track device on n
    ("X38 outp grp y_p", "X38 outp grp x_p"),  # a reset gate on the track resistor
    (".subckt rz_core", ".subckt rz_kern"),
    (".ends\n.subckt rz_load", ".subckt rz_load"),
])
def test_bad_switch_netlists_fail(tmp_path, old, new):
    assert old in RZ_CORE
    with pytest.raises(BlockRunError):
        blocks.switch_devices(netlist_file(tmp_path, RZ_CORE.replace(old, new, 1)))


def test_switches_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(BlockRunError):
        blocks.switch_devices(tmp_path / "none.spice")
    with pytest.raises(BlockRunError):
        blocks.switch_devices(netlist_file(tmp_path, RZ_CORE + RZ_CORE.replace("* cells\n", "")))


# PRINTED VALUES AND HEADERS

def test_printed_values():
    text = "v(a) = 1.5e-03\n@n.x1.m[ids] = 2.0e-05\n"
    assert blocks.printed(text, ["v(a)", "@n.x1.m[ids]"]) == {"v(a)": 1.5e-3, "@n.x1.m[ids]": 2e-5}


@pytest.mark.parametrize("text", ["", "v(a) = 1\nv(a) = 2\n", "v(a) = nan\n", "v(a) = abc\n", "v(ab) = 1\n"])
def test_bad_printed_values_fail(text):
    with pytest.raises(BlockRunError):
        blocks.printed(text, ["v(a)"])


def test_header_from_run(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* run at tt\n.lib models.lib mos_tt_mismatch\n.option seed=2\n.temp 27\n"
                   ".include cells.spice\nxdut a b dac_core\n")
    assert blocks.header_from_run(run) == ".lib models.lib mos_tt_mismatch\n.option seed=2\n.temp 27\n"


@pytest.mark.parametrize("text", [
    "* run\n.lib models.lib mos_tt\n.temp 27\nxdut a b dac_core\n",
    "* run\n.temp 27\n.include cells.spice\n",
    "* run\n.lib models.lib mos_tt\n.include cells.spice\n",
])
def test_bad_run_headers_fail(tmp_path, text):
    run = tmp_path / "run.sp"
    run.write_text(text)
    with pytest.raises(BlockRunError):
        blocks.header_from_run(run)
    with pytest.raises(BlockRunError):
        blocks.header_from_run(tmp_path / "missing.sp")


# CELL CURRENTS

def cells_text(currents, bleed=(5e-4, 5.1e-4), x=(0.05, 0.48)):
    lines = [f"{blocks.source_current(cell)} = {current:.10e}" for cell, current in zip(equations.CELLS, currents)]
    lines += [f"{blocks.bleed_current(side)} = {value:.10e}" for side, value in zip(("p", "n"), bleed)]
    lines += [f"v(xdut.x_p) = {x[0]:.10e}", f"v(xdut.x_n) = {x[1]:.10e}"]
    return "\n".join(lines) + "\n"


NOISE = {"frequency": np.array([1e3, 1e6, 1e9]), "onoise_spectrum": np.array([1e-7, 3e-9, 2e-9])}


def test_cell_currents_and_resistances():
    currents = 15.7e-6 * equations.CELL_UNITS * (1 + 0.01 * np.arange(19) / 19)
    cells = blocks.read_cells(cells_text(currents), NOISE)
    assert cells.currents == pytest.approx(currents, rel=1e-9)
    assert cells.resistance[0] == pytest.approx(0.05 / 5e-4)
    assert cells.resistance[1] == pytest.approx(0.48 / (5.1e-4 + currents.sum()))


@pytest.mark.parametrize("case", ["negative", "missing", "no noise"])
def test_bad_cell_runs_fail(case):
    currents = 15.7e-6 * equations.CELL_UNITS
    text, noise = cells_text(currents), NOISE
    if case == "negative":
        text = cells_text(np.where(np.arange(19) == 3, -1.0, 1.0) * currents)
    elif case == "missing":
        text = text.replace(blocks.source_current("b2"), "@n.gone")
    else:
        noise = {"frequency": NOISE["frequency"]}
    with pytest.raises(BlockRunError):
        blocks.read_cells(text, noise)


# THE NOISE CHECK

def thermal(resistance, temperature=27.0):
    return np.sqrt(4 * blocks.BOLTZMANN * (temperature + 273.15) * resistance)


def switch_run(resistor_scale=1.0, switch_scale=1.0):
    return (f"v(resistor) = 1.0010000000e-01\nv(track_drain) = {100e-6 * 25:.10e}\n"
            f"onoise_spectrum = {resistor_scale * thermal(100.1):.10e}\n"
            f"onoise_spectrum = {switch_scale * thermal(25.0):.10e}\n")


def test_noise_check():
    switches = blocks.read_switches(switch_run(), 27.0)
    assert switches.resistor_noise_ratio == pytest.approx(1.0, rel=1e-6)
    assert switches.switch_noise_ratio == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("resistor, switch", [(0.5, 1.0), (1.0, 0.5), (1.0, 1.6), (1.0, float("nan"))])
def test_noise_off_4ktr_fails(resistor, switch):
    with pytest.raises(BlockRunError):
        blocks.read_switches(switch_run(resistor, switch), 27.0)


def test_noise_check_follows_temperature():
    with pytest.raises(BlockRunError):
        blocks.read_switches(switch_run(), 400.0)


def test_bad_switch_runs_fail():
    with pytest.raises(BlockRunError):
        blocks.read_switches(switch_run().split("onoise")[0], 27.0)
    with pytest.raises(BlockRunError):
        blocks.read_switches(switch_run().replace("v(track_drain) = 2.5", "v(track_drain) = -2.5"), 27.0)


def test_node_voltages_keep_nodes_and_drop_branches():
    waves = {"v(xdut.vlow)": np.array([1.25]), "v(xdut.x_p)": np.array([0.05]),
             "i(vavdd)": np.array([-7e-3]), "v(xdut.xsrc.n#dbody)": np.array([9.0])}
    assert blocks.node_voltages(waves) == {"xdut.vlow": 1.25, "xdut.x_p": 0.05}


def test_node_voltages_of_no_node_fail():
    with pytest.raises(blocks.BlockRunError):
        blocks.node_voltages({"i(vavdd)": np.array([-7e-3])})
