import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import bench, rawfile, timing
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
LEVEL_READ = 20e-12  # x is read this long before each track starts
SWEEP_STEP = 0.01  # V
SWEEP_TOP = 0.6  # V, above the largest output at the slow corner
CHECK_FREQUENCY = 100e6  # Hz, above the flicker corner of either device
NOISE_RATIO = (0.5, 2.0)  # accepted .noise density against 4kTR, in power
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e3, 1e10, 10  # Hz, Hz, points a decade

# Stage sequence: a start-up code, then every level three times, so that its first sample
# carries the step in, its last the step out, and the middle one neither.
STAGE_WARMUP = (0,)
STAGE_LEVELS = (255, 64, 192, 0)
STAGE_REPEAT = 3
STAGE_LAST = 128
SIDES = ("p", "n")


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
class StageSide:
    level: np.ndarray  # V, x of each level's middle sample
    reset_area: np.ndarray  # V s, from reset turn-on to the next track
    step_start: np.ndarray  # s, area per volt of step into the sample
    step_end: np.ndarray  # s, area per volt of step to the next sample
    step_in: np.ndarray  # V
    step_out: np.ndarray  # V


@dataclass
class Stage:
    track_time: float
    vgs_track: float
    vgs_reset: float
    sides: dict  # "p", "n": StageSide


@dataclass
class Switches:
    level: np.ndarray
    ron_track: np.ndarray
    ron_reset: np.ndarray
    resistor_noise_ratio: float  # density squared over 4kTR
    switch_noise_ratio: float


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


# OUTPUT STAGE

def stage_codes():
    codes = list(STAGE_WARMUP)
    for level in STAGE_LEVELS:
        codes += [level] * STAGE_REPEAT
    return codes + [STAGE_LAST]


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


def stage_parts():
    codes = stage_codes()
    saved = ["v(clk)", "v(outp)", "v(outn)"] + [f"v(xdut.{node})" for node in (
        "x_p", "x_n", "y_p", "y_n", "xrz.gtp", "xrz.gtn", "xrz.grp", "xrz.grn")]
    control = [".control", f"save {' '.join(saved)}", f"tran 50p {stage_stop(codes):.4g}", "write stage.raw", ".endc"]
    return [f".include {DAC_CORE}", f".include {GUESSES}", (DECKS / "stage.sp").read_text(), "* CODE",
            code_sources(codes), (DECKS / "dut.sp").read_text(), "\n".join(control)]


def side_interval(intervals, after, before):
    inside = intervals[(intervals[:, 0] >= after) & (intervals[:, 0] < before)]
    if len(inside) != 1:
        raise BlockRunError(f"expected one reset between {after:.4g} and {before:.4g} s, found {len(inside)}")
    return inside[0]


def middle_mean(time, values, start, stop):
    quarter = 0.25 * (stop - start)
    return timing.average(time, values, start + quarter, stop - quarter)


def read_stage(waves, codes):
    """Areas, levels and gate drive of each side from the stage run."""
    time = waves["time"]
    edges, tracks = bench.tracks(waves, "xdut.xrz")
    launches = bench.clock_edges(waves)
    # The last code only gives the step out of the last level; its own track is cut short.
    if edges[0] > len(STAGE_WARMUP) - 1 or edges[-1] < len(codes) - 2:
        raise BlockRunError(f"stage tracks follow edges {edges[0]} to {edges[-1]}, not 0 to {len(codes) - 2}")
    starts = launches[edges] + float(np.median(tracks[:, 0] - launches[edges]))
    track_of = {edge: index for index, edge in enumerate(edges)}
    track_time = float(np.median(tracks[:, 1] - tracks[:, 0]))

    blocks = [len(STAGE_WARMUP) + STAGE_REPEAT * number for number in range(len(STAGE_LEVELS))]
    middles = [first + STAGE_REPEAT // 2 for first in blocks]
    sides, vgs_track, vgs_reset = {}, [], []
    for side in SIDES:
        out, x = bench.voltage(waves, f"out{side}"), bench.voltage(waves, f"xdut.x_{side}")
        gate_track = bench.voltage(waves, f"xdut.xrz.gt{side}")
        gate_reset = bench.voltage(waves, f"xdut.xrz.gr{side}")
        resets = timing.on_intervals(time, gate_reset, bench.GATE_SWING)
        source = bench.voltage(waves, f"xdut.y_{side}")

        def area(code_index):
            start = starts[track_of[code_index]]
            return timing.average(time, out, start, start + PERIOD) * PERIOD

        level, reset_area = [], []
        for middle in middles:
            index = track_of[middle]
            start, stop = tracks[index]
            level.append(float(timing.sample(time, x, [starts[index] - LEVEL_READ])[0]))
            reset = side_interval(resets, stop, starts[index] + PERIOD)
            reset_area.append(timing.average(time, out, reset[0], starts[index] + PERIOD)
                              * (starts[index] + PERIOD - reset[0]))
            vgs_track.append(middle_mean(time, gate_track - out, start, stop))
            vgs_reset.append(middle_mean(time, gate_reset - source, *reset))
        level = np.array(level)

        # levels of the codes around each block, from a straight line through the measured ones
        slope, offset = np.polyfit(np.array(STAGE_LEVELS) if side == "p" else 255 - np.array(STAGE_LEVELS), level, 1)

        def level_of(code_index):
            code = codes[code_index] if side == "p" else 255 - codes[code_index]
            return slope * code + offset

        step_start, step_end, step_in, step_out = [], [], [], []
        for first, middle in zip(blocks, middles):
            last = first + STAGE_REPEAT - 1
            clean = area(middle)
            step_in.append(level_of(first - 1) - level_of(middle))
            step_out.append(level_of(last + 1) - level_of(middle))
            step_start.append((area(first) - clean) / step_in[-1])
            step_end.append((area(last) - clean) / step_out[-1])
        sides[side] = StageSide(level, np.array(reset_area), np.array(step_start), np.array(step_end),
                                np.array(step_in), np.array(step_out))
    return Stage(track_time, float(np.mean(vgs_track)), float(np.mean(vgs_reset)), sides)


def run_stage(setting):
    simulate(setting, "stage", "dac_core transient through four levels", *stage_parts())
    return read_stage(load(setting, "stage.raw"), stage_codes())


# SWITCHES AND THE NOISE CHECK

def switches_parts(stage):
    control = [
        ".control", f"dc vlevel 0 {SWEEP_TOP:g} {SWEEP_STEP:g}",
        "write switches.raw v(level) v(track_drain) v(reset_drain)",
        "op", "print v(resistor) v(track_drain)",
        f"noise v(resistor) iresistor lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
        "print onoise_spectrum",
        f"noise v(track_drain) itrack lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
        "print onoise_spectrum", ".endc"]
    return [".option sparse", f".param vgs_track={stage.vgs_track:.6g} vgs_reset={stage.vgs_reset:.6g}",
            (DECKS / "switches.sp").read_text(), "\n".join(control)]


def thermal_ratio(density, resistance, temperature):
    return density ** 2 / (4 * BOLTZMANN * (temperature + 273.15) * resistance)


def read_switches(waves, text, temperature):
    level = waves.get("v(level)")
    if level is None or "v(track_drain)" not in waves or "v(reset_drain)" not in waves:
        raise BlockRunError("switches.raw lacks the level or a drain")
    ron_track = (waves["v(track_drain)"] - level) / 100e-6
    ron_reset = (waves["v(reset_drain)"] - level) / 100e-6
    if np.any(ron_track <= 0) or np.any(ron_reset <= 0):
        raise BlockRunError("a switch on-resistance is not positive")

    values = printed(text, ["v(resistor)", "v(track_drain)"])
    densities = re.findall(r"^onoise_spectrum = (\S+)\s*$", text, re.MULTILINE)
    if len(densities) != 2:
        raise BlockRunError(f"expected two noise densities in the switch run, found {len(densities)}")
    try:
        resistor, switch = (float(value) for value in densities)
    except ValueError:
        raise BlockRunError(f"noise densities {densities} are not numbers") from None
    resistor_ratio = thermal_ratio(resistor, values["v(resistor)"] / 1e-3, temperature)
    switch_ratio = thermal_ratio(switch, values["v(track_drain)"] / 100e-6, temperature)
    for name, ratio in (("rppd", resistor_ratio), ("on switch", switch_ratio)):
        if not NOISE_RATIO[0] <= ratio <= NOISE_RATIO[1]:
            raise BlockRunError(f".noise of the {name} gives {ratio:.3g} times 4kTR, so the noise estimate "
                                f"cannot rest on it")
    return Switches(level, ron_track, ron_reset, resistor_ratio, switch_ratio)


def run_switches(setting, stage):
    text = simulate(setting, "switches", "switch Ron by .dc and the 4kTR check by .noise", *switches_parts(stage))
    return read_switches(load(setting, "switches.raw"), text, setting.temperature)


# MODEL PARAMETERS

def fit_capacitance(stage, sides):
    """C_out from the reset areas, which are C F_reset(v) above a common pedestal."""
    swing, area = [], []
    for name in SIDES:
        swing.append(equations.swing_integral(stage.sides[name].level, sides[name].resistance,
                                              equations.reset_ron(sides[name])))
        area.append(stage.sides[name].reset_area)
    swing, area = np.concatenate(swing), np.concatenate(area)
    if np.ptp(swing) <= 0:
        raise BlockRunError("the stage levels do not spread, so C_out cannot be fitted")
    capacitance, _ = np.polyfit(swing, area, 1)
    if not capacitance > 0:
        raise BlockRunError(f"fitted C_out of {capacitance:.3g} F is not positive")
    return float(capacitance)


def step_slope(slopes, steps):
    """Area per volt of step, fitted through the origin over the stage's steps.

    The slopes of single steps spread with level and direction more than four levels can
    resolve, so the model carries their least-squares line and the spread is printed.
    """
    return float(np.sum(slopes * steps ** 2) / np.sum(steps ** 2))


def build(cells, stage, switches, lowest_frequency):
    sides = {}
    for index, name in enumerate(SIDES):
        ron_track = equations.Curve(switches.level, switches.ron_track)
        ron_reset = equations.Curve(switches.level, switches.ron_reset)
        measured = stage.sides[name]
        sides[name] = equations.Side(cells.resistance[index], cells.bleed[index], ron_track, ron_reset,
                                     step_slope(measured.step_start, measured.step_in),
                                     step_slope(measured.step_end, measured.step_out))
    capacitance = fit_capacitance(stage, sides)
    noise = equations.sampled_noise(cells.noise_frequency, cells.noise_density, stage.track_time, lowest_frequency)
    return equations.Blocks(cells.currents, sides["p"], sides["n"], stage.track_time, capacitance, noise)


def measure(setting, lowest_frequency):
    """Every block run at the setting's corner and seed, and the model they make."""
    cells = run_cells(setting)
    stage = run_stage(setting)
    switches = run_switches(setting, stage)
    return build(cells, stage, switches, lowest_frequency), stage, switches
