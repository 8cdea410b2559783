import re
from dataclasses import dataclass

import numpy as np

from measure import bench, timing

STEP = 5e-12  # s, grid of the aligned Vgs
VTH_RANGE = (0.2, 1.2)  # V, a replica threshold outside it is a wrong vector
STEER_FRACTION = 0.3  # of a steering gate's swing; the off gate rides on vdrv's ripple, up to a fifth of it
SWITCHES = {  # gate inside rz_core, source node beside rz_core, phase
    "track_p": ("gtp", "outp", "track"),
    "reset_p": ("grp", "y_p", "reset"),
    "track_n": ("gtn", "outn", "track"),
    "reset_n": ("grn", "y_n", "reset"),
}


@dataclass
class Windows:
    conduction: np.ndarray  # Vgs last rose through Vth before the gate crossed mid-swing
    turn_off: np.ndarray  # gate left its plateau
    intervals: np.ndarray  # gate above mid-swing


# WINDOWS

def windows(time, gate, source, vth, intervals):
    """Each on-interval's conduction start and turn-off start."""
    if len(intervals) == 0:
        raise ValueError("no on-interval to measure")
    rises = timing.crossings(time, gate - source, vth, "rising")
    starts = []
    for index, (start, _) in enumerate(intervals):
        before = rises[rises <= start]
        if len(before) == 0:
            raise ValueError(f"Vgs never rose through {vth:.3f} V before the gate edge at {start:.4g} s")
        if index > 0 and before[-1] <= intervals[index - 1, 1]:
            raise ValueError(f"Vgs stayed above {vth:.3f} V between the on-intervals at {start:.4g} s")
        starts.append(before[-1])
    ends = timing.turn_off_starts(time, gate, intervals)
    starts = np.array(starts)
    if np.any(ends <= starts):
        raise ValueError("a turn-off starts before its conduction start")
    return Windows(starts, ends, np.asarray(intervals))


def aligned_spread(time, vgs, starts, ends, step=STEP):
    """Largest max-minus-min over samples of Vgs aligned at each conduction start, and its offset.

    The common window is as long as the shortest of the samples' windows.
    """
    if len(starts) < 2:
        raise ValueError(f"{len(starts)} samples give no spread")
    length = float(np.min(np.asarray(ends) - np.asarray(starts)))
    if not length > step:
        raise ValueError(f"window of {length:.3g} s is shorter than the {step:.3g} s step")
    offsets = np.arange(0.0, length, step)
    rows = np.array([timing.sample(time, vgs, start + offsets) for start in starts])
    spread = rows.max(axis=0) - rows.min(axis=0)
    worst = int(np.argmax(spread))
    return float(spread[worst]), float(offsets[worst])


def following(track, reset):
    """Index of the reset that follows each track, before the next track starts."""
    chosen = []
    for index, stop in enumerate(track.turn_off):
        later = np.nonzero(reset.conduction >= stop)[0]
        if len(later) == 0:
            raise ValueError(f"no reset after the track that ends at {stop:.4g} s")
        if index + 1 < len(track.conduction) and reset.conduction[later[0]] >= track.conduction[index + 1]:
            raise ValueError(f"no reset between the tracks at {stop:.4g} s and {track.conduction[index + 1]:.4g} s")
        chosen.append(int(later[0]))
    return np.array(chosen)


# ERROR AREAS

def track_areas(time, output, found):
    """Area of the settled value (the output at turn-off start) less the output, from conduction start."""
    areas = []
    for start, stop in zip(found.conduction, found.turn_off):
        settled = float(timing.sample(time, output, [stop])[0])
        areas.append((settled - timing.average(time, output, start, stop)) * (stop - start))
    return np.array(areas)


def reset_areas(time, output, found):
    """Area of the output from conduction start to turn-off start."""
    return np.array([timing.average(time, output, start, stop) * (stop - start)
                     for start, stop in zip(found.conduction, found.turn_off)])


# PHASE TIMES AND NONOVERLAP

def nonoverlap(time, rising_vgs, falling_vgs, vth, after):
    """Shortest time from the other switch's Vgs falling through Vth to this one's rising through it.

    A switch that starts to conduct while the other still does gives a negative time.
    """
    rises = timing.crossings(time, rising_vgs, vth, "rising")
    other_rises = timing.crossings(time, falling_vgs, vth, "rising")
    falls = timing.crossings(time, falling_vgs, vth, "falling")
    gaps = []
    for rise in rises[rises > after]:
        before = falls[falls < rise]
        on = other_rises[other_rises < rise]
        if len(on) and (len(before) == 0 or on[-1] > before[-1]):
            later = falls[falls > rise]
            if len(later) == 0:
                raise ValueError(f"the other switch is still on at the end of the run after {rise:.4g} s")
            gaps.append(rise - later[0])
        elif len(before):
            gaps.append(rise - before[-1])
    if not gaps:
        raise ValueError("no switch turned on after the other turned off")
    return float(min(gaps))


def latch_margins(time, latch, starts, stops):
    """For each track, how long the latch was low before conduction starts and after Vgs falls through Vth."""
    low, high = timing.swing(latch, bench.GATE_SWING)
    level = 0.5 * (low + high)
    falls = timing.crossings(time, latch, level, "falling")
    rises = timing.crossings(time, latch, level, "rising")
    before, after = [], []
    for start, stop in zip(starts, stops):
        closed = falls[falls < start]
        opened = rises[rises > start]
        if len(closed) == 0 or len(opened) == 0:
            raise ValueError(f"the latch does not close before and open after the track at {start:.4g} s")
        if len(rises[(rises > closed[-1]) & (rises < start)]):
            raise ValueError(f"the latch opens again before the track at {start:.4g} s")
        before.append(start - closed[-1])
        after.append(opened[0] - stop)
    return np.array(before), np.array(after)


def steering_margins(time, gates, starts, stops, ends):
    """For each track, from both track switches below Vth to the first steering gate leaving its level.

    A gate leaves its level when it moves by STEER_FRACTION of its swing from its value at
    conduction start. Each search runs to the track's end of period (the next conduction start),
    and a track after which no gate moves has no margin. A gate that moves during the track
    gives a negative margin.
    """
    if not gates:
        raise ValueError("no steering gate to read")
    margins = []
    for start, stop, end in zip(starts, stops, ends):
        inside = (time >= start) & (time <= end)
        moves = []
        for gate in gates:
            low, high = timing.swing(gate, bench.GATE_SWING)
            level = timing.sample(time, gate, [start])[0]
            away = np.nonzero(inside & (np.abs(gate - level) > STEER_FRACTION * (high - low)))[0]
            if len(away):
                moves.append(time[away[0]])
        if moves:
            margins.append(min(moves) - stop)
    if not margins:
        raise ValueError("no steering gate moved after any track")
    return np.array(margins)


# BENCH

def steering_gates(waves, parent):
    """Both steering gates of every current cell (instances xt and xb) under PARENT."""
    pattern = re.compile(rf"v\({re.escape(parent + '.') if parent else ''}x[tb]\d+\.g[pn]\)")
    names = sorted(name for name in waves if pattern.fullmatch(name))
    if not names:
        raise KeyError(f"no steering gate of a current cell under {parent or 'the top'} is in the waveforms")
    return [waves[name] for name in names]


def threshold(waves, vector):
    # ngspice writes a saved device parameter as a voltage vector
    keys = [key for key in (vector, f"v({vector})") if key in waves]
    if not keys:
        raise KeyError(f"threshold vector {vector} is not in the waveforms")
    vth = float(np.median(waves[keys[0]]))
    if not VTH_RANGE[0] < vth < VTH_RANGE[1]:
        raise ValueError(f"threshold {vth:.3g} V from {vector} is outside {VTH_RANGE[0]} to {VTH_RANGE[1]} V")
    return vth


def measure(waves, rz, samples, vth_vector):
    """Figures and log lines of the RZ switches over the coded samples."""
    time = waves["time"]
    vth = threshold(waves, vth_vector)
    parent = rz.rsplit(".", 1)[0] if "." in rz else ""
    first_edge = bench.clock_edges(waves)[0]

    found, vgs, spreads, durations = {}, {}, {}, {}
    for name, (gate_node, source_node, _) in SWITCHES.items():
        gate = bench.voltage(waves, f"{rz}.{gate_node}")
        source_name = source_node if source_node.startswith("out") or not parent else f"{parent}.{source_node}"
        vgs[name] = gate - bench.voltage(waves, source_name)
        intervals = timing.on_intervals(time, gate, bench.GATE_SWING)
        intervals = intervals[intervals[:, 0] > first_edge]
        durations[name] = float(np.min(intervals[:, 1] - intervals[:, 0]))
        found[name] = windows(time, gate, gate - vgs[name], vth, intervals)

    # Coded tracks only, and the reset that discharges each.
    words = [f"switch threshold {vth:.4f} V (replica at zero source-bulk voltage, run's corner)"]
    areas = {}
    for side in ("p", "n"):
        track, reset = found[f"track_{side}"], found[f"reset_{side}"]
        coded = np.array([int(np.argmin(np.abs(track.intervals[:, 0] - start))) for start in samples.start])
        track = Windows(track.conduction[coded], track.turn_off[coded], track.intervals[coded])
        pairs = following(track, reset)
        reset = Windows(reset.conduction[pairs], reset.turn_off[pairs], reset.intervals[pairs])
        found[f"track_{side}"], found[f"reset_{side}"] = track, reset
        output = bench.voltage(waves, f"out{side}")
        areas[side] = (track_areas(time, output, track), reset_areas(time, output, reset))

    edges = bench.clock_edges(waves)
    turn_on = {}
    for name in SWITCHES:
        spreads[name] = aligned_spread(time, vgs[name], found[name].conduction, found[name].turn_off)
        spread, offset = spreads[name]
        starts = found[name].conduction - edges[np.searchsorted(edges, found[name].conduction) - 1]
        turn_on[name] = float(np.ptp(starts))
        words.append(f"vgs spread {name} {spread * 1e3:.2f} mV at {offset * 1e12:.0f} ps after conduction starts; conduction starts "
                     f"{starts.min() * 1e9:.3f} to {starts.max() * 1e9:.3f} ns after its clk edge")
    worst = max(spreads, key=lambda name: spreads[name][0])
    words.append(f"worst vgs spread {worst}")

    # Differential areas: each side's track less its reset, p less n.
    for index, code in enumerate(samples.code):
        track = areas["p"][0][index] - areas["n"][0][index]
        reset = areas["p"][1][index] - areas["n"][1][index]
        words.append(f"error area code {code}: track {track * 1e15:.3f} mV ps, reset {reset * 1e15:.3f} mV ps, "
                     f"track less reset {(track - reset) * 1e15:.3f} mV ps")

    track_time = min(durations["track_p"], durations["track_n"])
    reset_time = min(durations["reset_p"], durations["reset_n"])
    gaps = [nonoverlap(time, vgs[f"reset_{side}"], vgs[f"track_{side}"], vth, first_edge) for side in ("p", "n")]
    gaps += [nonoverlap(time, vgs[f"track_{side}"], vgs[f"reset_{side}"], vth, first_edge) for side in ("p", "n")]
    # The latch must stay closed from the first track switch conducting to the last one off.
    starts = np.minimum(found["track_p"].conduction, found["track_n"].conduction)
    falls = [timing.crossings(time, vgs[f"track_{side}"], vth, "falling") for side in ("p", "n")]
    stops = np.array([max(fall[fall > start][0] for fall in falls) for start in starts])
    latch = bench.voltage(waves, f"{parent}.phi_l" if parent else "phi_l")
    closed, opened = latch_margins(time, latch, starts, stops)
    steering = steering_margins(time, steering_gates(waves, parent), starts, stops, np.append(starts[1:], time[-1]))
    words.append(f"phi_l falls at least {closed.min() * 1e12:.0f} ps before a track switch conducts and rises "
                 f"{opened.min() * 1e12:+.0f} ps from both being below threshold; the first steering gate moves at least "
                 f"{steering.min() * 1e12:.0f} ps after both are below threshold")

    figures = {
        "vgs_spread_mv": spreads[worst][0] * 1e3,
        "track_time_ns": min(track_time, reset_time) * 1e9,
        "track_phase_ns": track_time * 1e9,
        "reset_phase_ns": reset_time * 1e9,
        "nonoverlap_ps": min(gaps) * 1e12,
        "turn_on_spread_ps": max(turn_on.values()) * 1e12,
        "steering_margin_ps": float(steering.min()) * 1e12,
    }
    return figures, words
