import numpy as np
import pytest

from model import blocks, equations
from model.blocks import BlockRunError

STEP = 5e-12
TAU = 75e-12  # out through R + Ron
SETTLE = 0.4e-9  # the residual's decay in track
RESIDUAL = 0.05  # share of each code step left at track start
LEAK = 0.3  # share of the next step that reaches out before track ends
LEAK_TIME = 0.1e-9
PEDESTAL = -0.1
VGS_TRACK, VGS_RESET = 2.0, 1.9
R_SHARE = 0.8  # y over out in reset


# SYNTHETIC STAGE RUN

def level(code, side):
    return 0.05 + 1.5e-3 * (code if side == "p" else 255 - code)


def ramp(time, start, stop, edge=10e-12):
    return np.clip((time - start + edge / 2) / edge, 0, 1) - np.clip((time - stop + edge / 2) / edge, 0, 1)


def stage_run(codes, swap_gates=False):
    edges = blocks.FIRST_EDGE + blocks.PERIOD * np.arange(len(codes))
    time = np.arange(0, blocks.stage_stop(codes), STEP)
    clock = 1.2 * (time < 0.85e-9) + sum(1.2 * ramp(time, edge, edge + 2.5e-9) for edge in edges)
    waves = {"time": time, "v(clk)": clock}
    for side in ("p", "n"):
        out = np.full_like(time, PEDESTAL)
        x = np.full_like(time, level(codes[0], side))
        track_gate, reset_gate = np.zeros_like(time), np.zeros_like(time)
        for k, edge in enumerate(edges):
            now = level(codes[k], side)
            before = level(codes[max(k - 1, 0)], side)
            after = level(codes[min(k + 1, len(codes) - 1)], side)
            switch = edge + 0.5e-9
            later = time >= switch
            x[later] = now + (before - now) * np.exp(-(time[later] - switch) / 0.1e-9)

            start, stop = edge + 2.85e-9, edge + blocks.PERIOD + 0.2e-9
            reset, reset_end = stop + 0.15e-9, stop + 2.5e-9
            inside = (time >= start) & (time < stop)
            since = time[inside] - start
            # every piece starts where the last ended, so that no sample of the grid carries a jump
            out[inside] = (now + (PEDESTAL - now) * np.exp(-since / TAU)
                           + RESIDUAL * (before - now) * np.exp(-since / SETTLE) * (1 - np.exp(-since / TAU)))
            out[inside] += LEAK * (after - now) * ramp(time[inside], stop - LEAK_TIME - 20e-12, stop - 20e-12)
            out[(time >= stop) & (time < reset)] = now
            falling = (time >= reset) & (time < reset_end)
            out[falling] = PEDESTAL + (now - PEDESTAL) * np.exp(-(time[falling] - reset) / TAU)
            out[time >= reset_end] = PEDESTAL
            track_gate += ramp(time, start, stop)
            reset_gate += ramp(time, reset, reset_end)
        source = R_SHARE * out
        waves[f"v(out{side})"] = out
        waves[f"v(xdut.x_{side})"] = x
        waves[f"v(xdut.y_{side})"] = source
        tracking, resetting = track_gate * (out + VGS_TRACK), reset_gate * (source + VGS_RESET)
        if swap_gates:
            tracking, resetting = resetting, tracking
        waves[f"v(xdut.xrz.gt{side})"] = tracking
        waves[f"v(xdut.xrz.gr{side})"] = resetting
    return waves


@pytest.fixture(scope="module")
def stage():
    codes = blocks.stage_codes()
    return blocks.read_stage(stage_run(codes), codes)


def test_stage_timing_and_gate_drive(stage):
    assert stage.track_time == pytest.approx(2.35e-9, rel=0.01)
    assert stage.vgs_track == pytest.approx(VGS_TRACK, rel=1e-3)
    assert stage.vgs_reset == pytest.approx(VGS_RESET, rel=1e-3)


@pytest.mark.parametrize("side", ["p", "n"])
def test_stage_levels_and_step_areas(stage, side):
    measured = stage.sides[side]
    assert measured.level == pytest.approx([level(code, side) for code in blocks.STAGE_LEVELS], abs=1e-6)
    # the residual rises with out's own time constant and decays with the summing node's
    assert measured.step_start == pytest.approx(np.full(4, RESIDUAL * SETTLE ** 2 / (SETTLE + TAU)), rel=0.01)
    assert measured.step_end == pytest.approx(np.full(4, LEAK * LEAK_TIME), rel=0.01)


def test_reset_areas_give_c_out(stage):
    # each reset area is (v - pedestal) tau plus the pedestal over the rest of the window
    flat = equations.Curve([0.0, 1.0], [25.0, 25.0])
    sides = {name: equations.Side(100.0, 0.5e-3, flat, flat, 0.0, 0.0) for name in ("p", "n")}
    assert blocks.fit_capacitance(stage, sides) == pytest.approx(TAU / 125.0, rel=0.01)


def test_swapped_gates_fail():
    codes = blocks.stage_codes()
    with pytest.raises(ValueError):
        blocks.read_stage(stage_run(codes, swap_gates=True), codes)


def test_short_stage_run_fails():
    codes = blocks.stage_codes()
    waves = stage_run(codes)
    cut = waves["time"] < blocks.stage_stop(codes) - 2 * blocks.PERIOD
    with pytest.raises(ValueError):
        blocks.read_stage({name: values[cut] for name, values in waves.items()}, codes)


def test_missing_node_fails():
    codes = blocks.stage_codes()
    waves = stage_run(codes)
    del waves["v(xdut.y_n)"]
    with pytest.raises(KeyError):
        blocks.read_stage(waves, codes)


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


# SWITCHES AND THE NOISE CHECK

def thermal(resistance, temperature=27.0):
    return np.sqrt(4 * blocks.BOLTZMANN * (temperature + 273.15) * resistance)


def switch_run(resistor_scale=1.0, switch_scale=1.0, reset_sign=1.0):
    level = np.arange(0, 0.61, 0.01)
    waves = {"v(level)": level,
             "v(track_drain)": level + 100e-6 * (25 + 20 * level),
             "v(reset_drain)": level + reset_sign * 100e-6 * (24 + 10 * level)}
    text = (f"v(resistor) = 1.0010000000e-01\nv(track_drain) = {100e-6 * 25:.10e}\n"
            f"onoise_spectrum = {resistor_scale * thermal(100.1):.10e}\n"
            f"onoise_spectrum = {switch_scale * thermal(25.0):.10e}\n")
    return waves, text


def test_switch_resistance_and_noise_check():
    waves, text = switch_run()
    switches = blocks.read_switches(waves, text, 27.0)
    assert switches.ron_track == pytest.approx(25 + 20 * waves["v(level)"], rel=1e-6)
    assert switches.ron_reset == pytest.approx(24 + 10 * waves["v(level)"], rel=1e-6)
    assert switches.resistor_noise_ratio == pytest.approx(1.0, rel=1e-6)
    assert switches.switch_noise_ratio == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("resistor, switch", [(0.5, 1.0), (1.0, 0.5), (1.0, 1.6), (1.0, float("nan"))])
def test_noise_off_4ktr_fails(resistor, switch):
    waves, text = switch_run(resistor, switch)
    with pytest.raises(BlockRunError):
        blocks.read_switches(waves, text, 27.0)


def test_noise_check_follows_temperature():
    waves, text = switch_run()
    with pytest.raises(BlockRunError):
        blocks.read_switches(waves, text, 400.0)


def test_bad_switch_runs_fail():
    waves, text = switch_run(reset_sign=-1.0)
    with pytest.raises(BlockRunError):
        blocks.read_switches(waves, text, 27.0)
    waves, text = switch_run()
    with pytest.raises(BlockRunError):
        blocks.read_switches(waves, text.split("onoise")[0], 27.0)
    del waves["v(reset_drain)"]
    with pytest.raises(BlockRunError):
        blocks.read_switches(waves, switch_run()[1], 27.0)


def test_step_slope_weights_the_larger_steps():
    slopes, steps = np.array([10e-12, 20e-12]), np.array([0.1, 0.3])
    assert blocks.step_slope(slopes, steps) == pytest.approx((10e-12 * 0.1 ** 2 + 20e-12 * 0.3 ** 2) / (0.1 ** 2 + 0.3 ** 2))
    assert blocks.step_slope(slopes[::-1], steps[::-1]) == pytest.approx(blocks.step_slope(slopes, steps))


def test_stage_slopes_reach_the_model(stage):
    cells = blocks.Cells(15.7e-6 * equations.CELL_UNITS, (5e-4, 5e-4), (100.0, 100.0),
                         np.array([1e3, 1e9]), np.array([1e-9, 1e-9]))
    switches = blocks.Switches(np.array([0.0, 0.6]), np.array([25.0, 25.0]), np.array([25.0, 25.0]), 1.0, 1.0)
    model = blocks.build(cells, stage, switches, 5e4)
    assert model.positive.step_start == pytest.approx(RESIDUAL * SETTLE ** 2 / (SETTLE + TAU), rel=0.01)
    assert model.negative.step_end == pytest.approx(LEAK * LEAK_TIME, rel=0.01)
    assert model.out_capacitance == pytest.approx(TAU / 125.0, rel=0.01)
    assert model.track_time == pytest.approx(2.35e-9, rel=0.01)


def test_node_voltages_keep_nodes_and_drop_branches():
    waves = {"v(xdut.vlow)": np.array([1.25]), "v(xdut.x_p)": np.array([0.05]),
             "i(vavdd)": np.array([-7e-3]), "v(xdut.xsrc.n#dbody)": np.array([9.0])}
    assert blocks.node_voltages(waves) == {"xdut.vlow": 1.25, "xdut.x_p": 0.05}


def test_node_voltages_of_no_node_fail():
    with pytest.raises(blocks.BlockRunError):
        blocks.node_voltages({"i(vavdd)": np.array([-7e-3])})
