import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import bench, netlist, rawfile, timing
from model import equations

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
DAC_CORE = ROOT / "cells" / "dac_core.spice"
GUESSES = ROOT / "benches" / "guesses" / "code0.spice"

BOLTZMANN = 1.380649e-23
PERIOD = 5e-9
FIRST_EDGE = 1e-9
LAUNCH = 0.3e-9  # code change after each rising clk edge, as in the benches
CODE_EDGE = 100e-12
# The transients' step, which ngspice also takes as its largest. The track gate's fall kicks the
# floating output at the end of each track by an amount that curves with the output level, and a
# coarser step leaves most of that curvature out of the error areas (design notes, Model block runs
# at the sine bench's step).
STEP = "10p"
CHECK_FREQUENCY = 100e6  # Hz, above the flicker corner of either device
NOISE_RATIO = (0.5, 2.0)  # accepted .noise density against 4kTR, in power
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e3, 1e10, 10  # Hz, Hz, points a decade

# Level run: start-up codes, then every level three times, so that its first sample carries
# the step in, its last the step out, and the middle one neither. The levels rise by one
# thermometer cell, so the history that reaches each middle sample is a small step. The area
# of each sample after the operating point still halves its distance to the settled one from
# sample to sample (11, 5 and 2 V ps at tt), so five start-up samples come first in both runs.
STARTUP = 5
STAGE_WARMUP = (0,) * STARTUP
STAGE_LEVELS = tuple(range(0, 256, 16)) + (255,)
STAGE_REPEAT = 3
STAGE_LAST = 128

# Code run: pseudo-random codes for the residual fit, after the start-up at code 0, which the
# guesses solve. The last code only ends the one before it.
CODES_SEED = 2024
CODES_COUNT = 48
RESIDUAL_LIMIT = 3.0  # standard errors a kept term must stand above

SIDES = ("p", "n")
SWITCHES = {"gtp": ("track", "p"), "gtn": ("track", "n"), "grp": ("reset", "p"), "grn": ("reset", "n")}
SWITCH_MODELS = ("sg13_hv_nmos", "sg13_lv_nmos")
DUT = "xdut.xrz"  # rz_core inside the block decks


class BlockRunError(ValueError):
    pass


@dataclass
class Setting:
    folder: Path  # where the block decks run
    header: str  # corner, seed and models, as signoff writes them
    netlist: Path  # the leaf cells
    temperature: float  # C


@dataclass
class Cells:
    currents: np.ndarray  # A, t0 to t14 and b0 to b3
    bleed: tuple  # A, p and n
    resistance: tuple  # ohm, p and n
    noise_frequency: np.ndarray
    noise_density: np.ndarray  # V/sqrt(Hz), differential at x


@dataclass
class Windows:
    """Areas of out over each code's period, split where its track ends."""
    start: np.ndarray  # s, each window's start, one for each code but the last
    track_time: float  # s, median track, the length of every track window
    track: dict  # "p", "n": V s over the track window
    rest: dict  # "p", "n": V s over the rest of the period


@dataclass
class Stage:
    windows: Windows  # of the middle sample of each level
    vgs_track: float
    vgs_reset: float
    ron_track: dict  # "p", "n": ohm at each level, mid-track
    ron_reset: dict  # ohm at each level, mid-reset


@dataclass
class Switches:
    resistor_noise_ratio: float  # density squared over 4kTR
    switch_noise_ratio: float


@dataclass
class Details:
    """What the model bench prints beside the model."""
    stage: Stage
    switches: Switches
    levels: dict  # "p", "n": V, model level of each stage level
    residual_spread: tuple  # V s, rms of the residual areas before and after the fit


# RUN SETTINGS AND RECORDS

def mismatch_seed():
    """The run's mismatch sample, which also seeds the noise draw; a run without mismatch gives 0."""
    text = os.environ.get("SIGNOFF_SEED")
    if text is None:
        raise ValueError("SIGNOFF_SEED is not set")
    if not text:
        return 0
    if not text.isdigit():
        raise ValueError(f"SIGNOFF_SEED {text!r} is not a number")
    return int(text)


def write_record(path, codes, areas):
    np.savetxt(path, np.column_stack([codes, areas]), delimiter=",", fmt=["%d", "%.9e"], header="code,area_vs",
               comments="")


def read_record(path):
    """Codes and areas of a record written by write_record."""
    table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise ValueError(f"{path} does not hold code and area columns")
    return table[:, 0].astype(int), table[:, 1]


# DECKS

def header_from_run(path):
    """The corner, seed and model lines that signoff put ahead of a deck's own lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}") from None
    try:
        end = next(number for number, line in enumerate(lines) if line.strip().lower() == ".include cells.spice")
    except StopIteration:
        raise BlockRunError(f"{path} has no '.include cells.spice' line after its header") from None
    header = lines[1:end]
    if not any(line.lower().startswith(".lib ") for line in header) or not any(
            line.lower().startswith(".temp ") for line in header):
        raise BlockRunError(f"{path} has no .lib and .temp lines ahead of its cells")
    return "\n".join(header) + "\n"


def write_deck(setting, name, title, *parts):
    text = "\n".join([f"hairzdac model block run: {title}", setting.header.rstrip("\n"),
                      f".include {setting.netlist}", *[part.rstrip("\n") for part in parts], ".end", ""])
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(setting, name, title, *parts):
    setting.folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(setting, name, title, *parts)
    log = setting.folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BlockRunError("ngspice is not on the path") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockRunError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        raise BlockRunError(f"{deck}: {errors[0].strip()}; see {log}")
    return log.read_text()


def printed(text, names):
    """Values of ngspice print lines 'name = value', each name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise BlockRunError(f"expected one printed value of {name}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockRunError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BlockRunError(f"{name} is not finite")
        values[name] = value
    return values


def load(setting, name):
    path = setting.folder / name
    if not path.is_file():
        raise BlockRunError(f"{path} is missing")
    return rawfile.read(path)


# CELL CURRENTS AND NOISE

def source_current(cell):
    return f"@n.xdut.x{cell}.xsrc.nsg13_hv_pmos[ids]"


def bleed_current(side):
    return f"@n.xdut.xcas.xbl_{side}.nsg13_hv_pmos[ids]"


def op_lines():
    currents = [source_current(cell) for cell in equations.CELLS] + [bleed_current(side) for side in SIDES]
    return ["op", *[f"print {name}" for name in currents], "print v(xdut.x_p) v(xdut.x_n)"]


def noise_lines():
    return [f"noise v(xdut.x_p,xdut.x_n) vnoise_input dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
            "setplot noise1", "write noise.raw onoise_spectrum"]


def cells_control():
    return "\n".join([".control", *op_lines(), "write cells_op.raw", ".endc"])


def cells_parts():
    return [f".include {DAC_CORE}", f".include {GUESSES}", (DECKS / "cells.sp").read_text(),
            (DECKS / "dut.sp").read_text(), cells_control()]


def sparse_control():
    return "\n".join([".control", *op_lines(), *noise_lines(), ".endc"])


def noise_parts(solution):
    # KLU breaks .noise, so this deck goes back to Sparse. Sparse alone found no operating point
    # at slow for mismatch sample 1, so it starts from the solution of the KLU run.
    nodesets = [f".nodeset v({node})={value:.9g}" for node, value in solution.items()]
    control = "\n".join([".control", *noise_lines(), ".endc"])
    return [".option sparse", f".include {DAC_CORE}", *nodesets, (DECKS / "cells.sp").read_text(),
            (DECKS / "dut.sp").read_text(), control]


def node_voltages(waves):
    """Node voltages of an operating point, by node name; branch currents are left out."""
    voltages = {}
    for name, value in waves.items():
        match = re.fullmatch(r"v\(([^)#]+)\)", name)
        if match:
            voltages[match[1]] = float(value[0])
    if not voltages:
        raise BlockRunError("the operating point holds no node voltage")
    return voltages


def read_cells(text, noise):
    names = [source_current(cell) for cell in equations.CELLS] + [bleed_current(side) for side in SIDES]
    values = printed(text, names + ["v(xdut.x_p)", "v(xdut.x_n)"])
    currents = np.array([values[source_current(cell)] for cell in equations.CELLS])
    bleed = tuple(values[bleed_current(side)] for side in SIDES)
    if np.any(currents <= 0) or min(bleed) <= 0:
        raise BlockRunError("a cell or bleeder current is not positive")

    # At code 0 x_p carries the bleed alone and x_n the bleed and every cell.
    positive = values["v(xdut.x_p)"] / bleed[0]
    negative = values["v(xdut.x_n)"] / (bleed[1] + currents.sum())
    frequency = noise.get("frequency")
    density = noise.get("onoise_spectrum")
    if frequency is None or density is None:
        raise BlockRunError("noise.raw holds no frequency and onoise_spectrum")
    return Cells(currents, bleed, (positive, negative), np.abs(frequency), density)


def run_cells(setting):
    # KLU found the operating point where Sparse did not (slow, sample 1), and Sparse where KLU
    # did not (slow, sample 3), so the Sparse deck is tried when the KLU one fails.
    try:
        text = simulate(setting, "cells", "cell currents by .op at code 0", *cells_parts())
        solution = node_voltages(load(setting, "cells_op.raw"))
        simulate(setting, "noise", "output noise by .noise at code 0", *noise_parts(solution))
    except BlockRunError:
        text = simulate(setting, "cells_sparse", "cell currents by .op, output noise by .noise, at code 0",
                        ".option sparse", *cells_parts()[:-1], sparse_control())
    return read_cells(text, load(setting, "noise.raw"))


# SWITCH INSTANCES

def switch_devices(netlist_path):
    """Every device of rz_core's track and reset switches in the netlist, by phase and side.

    An extracted core holds each finger as its own device, with drain and source in either
    order, so a device belongs to a switch by its gate and by the nodes that its channel joins.
    """
    try:
        lines = list(netlist.logical_lines(netlist_path, False, set()))
    except netlist.NetlistError as error:
        raise BlockRunError(str(error)) from None
    starts = [index for index, tokens in enumerate(lines) if tokens[:2] == [".subckt", "rz_core"]]
    if len(starts) != 1:
        raise BlockRunError(f"{netlist_path} defines rz_core {len(starts)} times")
    body = []
    for tokens in lines[starts[0] + 1:]:
        if tokens[0] == ".ends":
            break
        if tokens[0] == ".subckt":
            raise BlockRunError(f"rz_core in {netlist_path} ends in .subckt {tokens[1]}, not .ends")
        body.append(tokens)
    else:
        raise BlockRunError(f"rz_core in {netlist_path} has no .ends")

    found = {(phase, side): [] for phase, side in SWITCHES.values()}
    for tokens in body:
        positional = [token for token in tokens[1:] if "=" not in token]
        if not tokens[0].startswith("x") or len(positional) != 5 or positional[-1] not in SWITCH_MODELS:
            continue
        drain, gate, source, _, model = positional
        if gate not in SWITCHES:
            continue
        phase, side = SWITCHES[gate]
        channel = {drain, source}
        if not channel & {"outp", "outn"} or not channel & {"x_p", "x_n", "y_p", "y_n"}:
            continue
        expected = {f"out{side}", f"{'x' if phase == 'track' else 'y'}_{side}"}
        if channel != expected:
            raise BlockRunError(f"rz_core device {tokens[0]} on gate {gate} joins {sorted(channel)}, "
                                f"not {sorted(expected)}")
        found[phase, side].append((tokens[0], model))
    for (phase, side), devices in found.items():
        if not devices:
            raise BlockRunError(f"no {phase} device of side {side} in rz_core of {netlist_path}")
    return found


def conductance_name(device):
    name, model = device
    return f"@n.{DUT}.{name}.n{model}[gds]"


# OUTPUT STAGE

def stage_codes():
    codes = list(STAGE_WARMUP)
    for level in STAGE_LEVELS:
        codes += [level] * STAGE_REPEAT
    return codes + [STAGE_LAST]


def stage_middles():
    return [len(STAGE_WARMUP) + STAGE_REPEAT * number + STAGE_REPEAT // 2 for number in range(len(STAGE_LEVELS))]


def random_codes():
    generator = np.random.default_rng(CODES_SEED)
    return [0] * STARTUP + [int(code) for code in generator.integers(0, equations.FULL_SCALE + 1, CODES_COUNT)]


def stage_stop(codes):
    """Past the window of the last code, which at slow ends 4.43 ns after its clock edge."""
    return FIRST_EDGE + PERIOD * (len(codes) - 1) + 5.5e-9


def code_sources(codes):
    """PWL code pins launched after each rising clk edge with 100 ps edges, 1 kohm into each pin."""
    lines = []
    for index, pin in enumerate(equations.CELLS):
        on = equations.selected(np.asarray(codes))[:, index]
        points = ["0", "{dvdd}" if on[0] else "0"]
        for number in range(1, len(codes)):
            if on[number] == on[number - 1]:
                continue
            edge = FIRST_EDGE + PERIOD * number + LAUNCH
            points += [f"{edge:.4g}", "{dvdd}" if on[number - 1] else "0",
                       f"{edge + CODE_EDGE:.4g}", "{dvdd}" if on[number] else "0"]
        lines.append(f"v{pin} {pin}_s 0 pwl({' '.join(points)})")
        lines.append(f"r{pin} {pin}_s {pin} 1k")
    return "\n".join(lines)


def transient_parts(codes, saved, raw):
    control = [".control", f"save {' '.join(saved)}", f"tran {STEP} {stage_stop(codes):.4g}", f"write {raw}", ".endc"]
    return [f".include {DAC_CORE}", f".include {GUESSES}", (DECKS / "stage.sp").read_text(), "* CODE",
            code_sources(codes), (DECKS / "dut.sp").read_text(), "\n".join(control)]


def stage_parts(devices):
    saved = ["v(clk)", "v(outp)", "v(outn)", "v(xdut.y_p)", "v(xdut.y_n)"]
    saved += [f"v({DUT}.{gate})" for gate in SWITCHES]
    saved += [conductance_name(device) for group in devices.values() for device in group]
    return transient_parts(stage_codes(), saved, "stage.raw")


def codes_parts():
    return transient_parts(random_codes(), ["v(clk)", "v(outp)", "v(outn)", f"v({DUT}.gtp)"], "codes.raw")


def read_windows(waves, codes):
    """Track and rest areas of every code but the last, whose own window the run cuts short.

    The windows follow the clock edges, each offset by the median delay from edge to track start,
    as the sine post's period areas are.
    """
    time = waves["time"]
    edges, tracks = bench.tracks(waves, DUT)
    if edges[0] != 0 or edges[-1] < len(codes) - 2:
        raise BlockRunError(f"tracks follow edges {edges[0]} to {edges[-1]}, not 0 to {len(codes) - 2}")
    edges, tracks = edges[:len(codes) - 1], tracks[:len(codes) - 1]
    launches = bench.clock_edges(waves)[edges]
    start = launches + float(np.median(tracks[:, 0] - launches))
    track_time = float(np.median(tracks[:, 1] - tracks[:, 0]))
    track, rest = {}, {}
    for side in SIDES:
        out = bench.voltage(waves, f"out{side}")
        track[side] = np.array([timing.average(time, out, begin, begin + track_time) * track_time
                                for begin in start])
        rest[side] = np.array([timing.average(time, out, begin + track_time, begin + PERIOD)
                               * (PERIOD - track_time) for begin in start])
    return Windows(start, track_time, track, rest)


def side_interval(intervals, after, before):
    inside = intervals[(intervals[:, 0] >= after) & (intervals[:, 0] < before)]
    if len(inside) != 1:
        raise BlockRunError(f"expected one switch phase starting between {after:.4g} and {before:.4g} s, "
                            f"found {len(inside)}")
    return inside[0]


def middle_mean(time, values, start, stop):
    quarter = 0.25 * (stop - start)
    return timing.average(time, values, start + quarter, stop - quarter)


def on_resistance(waves, devices, start, stop):
    """1 / sum of the devices' gds, averaged over the middle half of the phase."""
    try:
        total = sum(waves[conductance_name(device)] for device in devices)
    except KeyError as error:
        raise BlockRunError(f"the stage run saved no {error.args[0]}") from None
    conductance = middle_mean(waves["time"], total, start, stop)
    if not conductance > 0:
        raise BlockRunError(f"switch conductance {conductance:.3g} S from {start:.4g} s is not positive")
    return 1 / conductance


def read_stage(waves, codes, devices):
    """Areas, switch on-resistance and gate drive at each level's middle sample."""
    windows = read_windows(waves, codes)
    middles = stage_middles()
    time = waves["time"]
    ron_track, ron_reset, vgs_track, vgs_reset = {}, {}, [], []
    for side in SIDES:
        out, source = bench.voltage(waves, f"out{side}"), bench.voltage(waves, f"xdut.y_{side}")
        gate_track = bench.voltage(waves, f"{DUT}.gt{side}")
        gate_reset = bench.voltage(waves, f"{DUT}.gr{side}")
        tracks = timing.on_intervals(time, gate_track, bench.GATE_SWING)
        resets = timing.on_intervals(time, gate_reset, bench.GATE_SWING)
        ron_track[side], ron_reset[side] = [], []
        for middle in middles:
            begin = windows.start[middle]
            track = side_interval(tracks, begin - PERIOD / 2, begin + PERIOD / 2)
            reset = side_interval(resets, track[1], begin + PERIOD)
            ron_track[side].append(on_resistance(waves, devices["track", side], *track))
            ron_reset[side].append(on_resistance(waves, devices["reset", side], *reset))
            vgs_track.append(middle_mean(time, gate_track - out, *track))
            vgs_reset.append(middle_mean(time, gate_reset - source, *reset))
        ron_track[side], ron_reset[side] = np.array(ron_track[side]), np.array(ron_reset[side])
    chosen = Windows(windows.start[middles], windows.track_time,
                     {side: windows.track[side][middles] for side in SIDES},
                     {side: windows.rest[side][middles] for side in SIDES})
    return Stage(chosen, float(np.mean(vgs_track)), float(np.mean(vgs_reset)), ron_track, ron_reset)


def run_stage(setting, devices):
    simulate(setting, "stage", "dac_core transient through the levels", *stage_parts(devices))
    return read_stage(load(setting, "stage.raw"), stage_codes(), devices)


def run_codes(setting):
    simulate(setting, "codes", "dac_core transient through pseudo-random codes", *codes_parts())
    return read_windows(load(setting, "codes.raw"), random_codes())


# THE NOISE CHECK

def switches_parts(stage):
    control = [
        ".control", "op", "print v(resistor) v(track_drain)",
        f"noise v(resistor) iresistor lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
        "print onoise_spectrum",
        f"noise v(track_drain) itrack lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
        "print onoise_spectrum", ".endc"]
    return [".option sparse", f".param vgs_track={stage.vgs_track:.6g}", (DECKS / "switches.sp").read_text(),
            "\n".join(control)]


def thermal_ratio(density, resistance, temperature):
    return density ** 2 / (4 * BOLTZMANN * (temperature + 273.15) * resistance)


def read_switches(text, temperature):
    values = printed(text, ["v(resistor)", "v(track_drain)"])
    densities = re.findall(r"^onoise_spectrum = (\S+)\s*$", text, re.MULTILINE)
    if len(densities) != 2:
        raise BlockRunError(f"expected two noise densities in the switch run, found {len(densities)}")
    try:
        resistor, switch = (float(value) for value in densities)
    except ValueError:
        raise BlockRunError(f"noise densities {densities} are not numbers") from None
    if not values["v(resistor)"] > 0 or not values["v(track_drain)"] > 0:
        raise BlockRunError("the resistor or the switch copy drops no voltage")
    resistor_ratio = thermal_ratio(resistor, values["v(resistor)"] / 1e-3, temperature)
    switch_ratio = thermal_ratio(switch, values["v(track_drain)"] / 100e-6, temperature)
    for name, ratio in (("rppd", resistor_ratio), ("on switch", switch_ratio)):
        if not NOISE_RATIO[0] <= ratio <= NOISE_RATIO[1]:
            raise BlockRunError(f".noise of the {name} gives {ratio:.3g} times 4kTR, so the noise estimate "
                                f"cannot rest on it")
    return Switches(resistor_ratio, switch_ratio)


def run_switches(setting, stage):
    text = simulate(setting, "switches", "4kTR check of the rppd and a switch by .noise", *switches_parts(stage))
    return read_switches(text, setting.temperature)


# MODEL PARAMETERS

def stage_levels(cells):
    """Model level of each stage level on both sides, from the cells' currents."""
    positive, negative = equations.static_levels(np.array(STAGE_LEVELS), cells.currents, cells.resistance,
                                                 cells.bleed)
    return {"p": positive, "n": negative}


def error_curves(stage, levels):
    """E_track and E_reset of each side against the model's level."""
    curves = {}
    for side in SIDES:
        order = np.argsort(levels[side])
        level = levels[side][order]
        track = level * stage.windows.track_time - stage.windows.track[side][order]
        curves[side] = (equations.Curve(level, track), equations.Curve(level, stage.windows.rest[side][order]))
    return curves


def residual_rows(windows, cells, curves, track_time):
    """Residual area and candidate terms of each fitted sample of the code run, by side."""
    codes = np.array(random_codes())
    positive, negative = equations.static_levels(codes, cells.currents, cells.resistance, cells.bleed)
    fitted = slice(STARTUP, len(codes) - 1)
    rows = {}
    for number, (side, level) in enumerate(zip(SIDES, (positive, negative))):
        toggles = equations.toggled(codes, cells.currents, cells.resistance[number])
        track_error, reset_error = curves[side]
        clean = level * track_time - track_error(level) + reset_error(level)
        area = windows.track[side] + windows.rest[side]
        residual = area[fitted] - clean[:len(area)][fitted]
        rows[side] = (equations.terms(level, toggles)[fitted], residual)
    return rows


def build(cells, stage, windows, switches, lowest_frequency):
    """The model, with one residual fit over the rows of both sides.

    The two sides are the same cells, so they share the residual's coefficients. Fits of each
    side alone kept different terms within their spread, and that difference alone gave even
    harmonics that the transistors do not show.
    """
    levels = stage_levels(cells)
    curves = error_curves(stage, levels)
    rows = residual_rows(windows, cells, curves, stage.windows.track_time)
    table = np.vstack([rows[side][0] for side in SIDES])
    residual = np.concatenate([rows[side][1] for side in SIDES])
    try:
        fit = equations.fit_residual(table, residual, RESIDUAL_LIMIT)
    except ValueError as error:
        raise BlockRunError(f"residual fit: {error}") from None
    left = residual - equations.terms_of(table, fit)
    spread = (float(np.sqrt(np.mean(residual ** 2))), float(np.sqrt(np.mean(left ** 2))))
    sides = {side: equations.Side(cells.resistance[number], cells.bleed[number], *curves[side], fit)
             for number, side in enumerate(SIDES)}
    noise = equations.sampled_noise(cells.noise_frequency, cells.noise_density, stage.windows.track_time,
                                    lowest_frequency)
    model = equations.Blocks(cells.currents, sides["p"], sides["n"], stage.windows.track_time, noise)
    return model, Details(stage, switches, levels, spread)


def measure(setting, lowest_frequency):
    """Every block run at the setting's corner and seed, and the model they make.

    The two transients run side by side, one ngspice thread each.
    """
    devices = switch_devices(setting.netlist)
    cells = run_cells(setting)
    with ThreadPoolExecutor(max_workers=2) as pool:
        stage_run = pool.submit(run_stage, setting, devices)
        codes_run = pool.submit(run_codes, setting)
        stage, windows = stage_run.result(), codes_run.result()
    switches = run_switches(setting, stage)
    return build(cells, stage, windows, switches, lowest_frequency)


def residual_words(model, details):
    """The kept residual terms and the fit's spread, for the run's log."""
    residual = model.positive.residual
    kept = ", ".join(f"{term} {value:.4g} (+-{error:.2g})" for term, value, error in
                     zip(residual.names, residual.coefficients, residual.errors)) or "none"
    dropped = ", ".join(term for term in equations.TERMS if term not in residual.names) or "none"
    before, after = details.residual_spread
    rows = 2 * (CODES_COUNT - 1)
    return [f"residual, both sides: kept {kept}; left out {dropped}",
            f"residual rms {before:.3g} V s before the fit and {after:.3g} V s after, over {rows} rows of the "
            f"code run (seed {CODES_SEED}, {CODES_COUNT} codes)"]


def table_words(details):
    """Level, Ron and error areas of each side, a line a stage level, for the run's log."""
    words = []
    for side in SIDES:
        for number, code in enumerate(STAGE_LEVELS):
            level = details.levels[side][number]
            track = level * details.stage.windows.track_time - details.stage.windows.track[side][number]
            words.append(f"stage {side} code {code}: level {level:.6f} V, ron_track {details.stage.ron_track[side][number]:.3f} "
                         f"ohm, ron_reset {details.stage.ron_reset[side][number]:.3f} ohm, E_track {track:.5e} V s, "
                         f"E_reset {details.stage.windows.rest[side][number]:.5e} V s")
    return words
