import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import bench, rawfile, spectrum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "meas"

PERIOD = 5e-9
FIRST_EDGE = 1e-9
STEP = 5e-12
EDGE = 50e-12
LSB = 3e-3
OFFSET = 0.01
RESET_LEVEL = 0.002
STRESS_TIME = 33.3e-9  # y dips to -0.3 V, so xboot sees 3.6 V
STEPS = [0, 0, 0, 255, 0, 1, 0, 127, 128, 127, 143, 127, 255, 254, 255, 239, 0, 128]


# SYNTHETIC RUNS

def pulses(time, intervals, high, rise=EDGE, fall=EDGE):
    points, levels = [time[0]], [0.0]
    for start, stop in intervals:
        points += [start, start + rise, stop, stop + fall]
        levels += [0.0, high, high, 0.0]
    points.append(time[-1])
    levels.append(0.0)
    return np.interp(time, points, levels)


def triangles(time, base, features):
    """base plus triangles of (centre, height, half width)."""
    wave = np.full_like(time, base)
    for centre, height, half in features:
        wave += height * np.clip(1 - np.abs(time - centre) / half, 0, None)
    return wave


def steering(time, edges, targets, track_edges, side):
    """Steering gate of the cell that the upper half of the codes turns on, 1.0 ns after the clk edge
    that launches each code, 50 ps edges between 1.0 and 2.0 V (low is on)."""
    upper = [target > OFFSET + LSB * 127.5 for target in targets]
    on = [(edges[k] + 1e-9, high) for k, high in zip(track_edges, upper)]
    points, levels = [time[0]], [1.0 if (on[0][1] == (side == "p")) else 2.0]
    for when, high in on[1:]:
        level = 1.0 if high == (side == "p") else 2.0
        points += [when, when + 50e-12]
        levels += [levels[-1], level]
    points.append(time[-1])
    levels.append(levels[-1])
    return np.interp(time, points, levels)


def transient(targets, track_edges=None, bumps=None, vlow=(), extra_edges=1, tail=2.95e-9):
    """Waveforms of a run with one track per target, each started 2.85 ns after its clk edge."""
    count = len(targets)
    track_edges = list(range(count)) if track_edges is None else list(track_edges)
    edges = FIRST_EDGE + PERIOD * np.arange(track_edges[-1] + 1 + extra_edges)
    time = np.arange(0, edges[-1] + tail, STEP)

    clock = np.interp(time, *zip(*[(0, 0)] + [point for edge in edges for point in (
        (edge - 10e-12, 0), (edge + 10e-12, 1.2), (edge + 2.49e-9, 1.2), (edge + 2.51e-9, 0))]))
    tracks = [(0.1e-9, FIRST_EDGE + 0.2e-9)] if track_edges[0] == 0 else []
    tracks += [(edges[k] + 2.85e-9, edges[k + 1] + 0.2e-9) for k in track_edges]
    tracks.append((edges[-1] + 2.85e-9, time[-1] + 1e-9))
    resets = [(edge + 0.35e-9, edge + 2.7e-9) for edge in edges[track_edges[0] + 1:]]

    difference = np.full_like(time, RESET_LEVEL)
    for target, k in zip(targets, track_edges):
        start, stop = edges[k] + 2.85e-9, edges[k + 1] + 0.2e-9
        on = (time >= start) & (time < stop)
        difference[on] = target + (RESET_LEVEL - target) * np.exp(-(time[on] - start) / 100e-12)
        after = (time >= stop) & (time < stop + 2.6e-9)
        difference[after] = RESET_LEVEL + (target - RESET_LEVEL) * np.exp(-(time[after] - stop) / 50e-12)
    for k, size in (bumps or {}).items():
        read = edges[k + 1] + 2.604e-9
        difference[np.abs(time - read) < 40e-12] += size

    return {
        "time": time,
        "v(clk)": clock,
        "v(outp)": 0.05 + difference / 2,
        "v(outn)": 0.05 - difference / 2,
        "v(xdut.xrz.gtp)": pulses(time, tracks, 2.5),
        "v(xdut.xrz.grp)": pulses(time, resets, 2.0, fall=200e-12),
        "v(xdut.xrz.gtn)": pulses(time, tracks, 2.5),
        "v(xdut.xrz.grn)": pulses(time, resets, 2.0, fall=200e-12),
        "v(xdut.y_p)": np.zeros_like(time),
        "v(xdut.y_n)": np.zeros_like(time),
        "v(xdut.phi_l)": pulses(time, [(edge + 0.45e-9, edge + 2.7e-9) for edge in edges], 1.2),
        "v(xdut.xt0.gp)": steering(time, edges, targets, track_edges, "p"),
        "v(xdut.xt0.gn)": steering(time, edges, targets, track_edges, "n"),
        "@n.xvth.nsg13_hv_nmos[vth]": np.full_like(time, 0.6),
        "v(xdut.xrz.x)": np.full_like(time, 0.3),
        "v(xdut.xrz.y)": triangles(time, 0.0, [(STRESS_TIME, -0.3, 0.2e-9)]),
        "v(xdut.vlow)": triangles(time, 1.0, vlow),
        "v(avdd_src)": np.full_like(time, 3.3),
        "v(dvdd_src)": np.full_like(time, 1.2),
        "i(vavdd)": np.full_like(time, -7.6e-3),
        "i(vdvdd)": np.full_like(time, -0.4e-3),
        # the loads are 100 ohm and each also carries a 0.5 mA bleed
        "i(vload_p)": 0.5e-3 + difference / 100,
        "i(vload_n)": np.full_like(time, 0.5e-3),
    }, edges


def folder_with(tmp_path, waves, codes=None, name="bench.raw"):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    if waves is not None:
        rawfile.write(folder / name, waves)
    shutil.copy(CASES / "post_run.sp", folder / "run.sp")
    shutil.copy(CASES / "post_cells.spice", folder / "cells.spice")
    if codes is not None:
        (tmp_path / "bench.codes").write_text("# test codes\n" + "".join(f"{code}\n" for code in codes))
    return folder


def run_post(script, folder, *arguments, environment=None):
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, f"benches/post/{script}", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}, result


def assert_fails(result, words):
    code, figures, process = result
    assert code != 0
    assert not figures and not process.stdout.strip()
    assert len(process.stderr.strip().splitlines()) == 1
    assert words in process.stderr


# STEPS

def steps_targets(track=0.4, residue=0.7, startup=6.0):
    targets = OFFSET + LSB * np.array(STEPS, dtype=float)
    targets[0] += startup * LSB
    targets[7] += track * LSB
    targets[11] -= track * LSB
    bumps = {0: 3 * LSB, 5: residue * LSB, 13: -residue * LSB}
    return targets, bumps


def vlow_features(rise=0.080, drop=-0.030):
    return [(FIRST_EDGE + 3 * PERIOD + 1e-9, drop, 0.1e-9),    # inside the step's period
            (FIRST_EDGE + 3 * PERIOD + 0.5e-9, rise, 0.1e-9),  # inside, earlier
            (FIRST_EDGE + 3 * PERIOD + 4.6e-9, -0.120, 0.1e-9),  # after mid-track
            (FIRST_EDGE + 10 * PERIOD + 1e-9, 0.150, 0.1e-9)]    # another period


VLOW = vlow_features()


def steps_run(tmp_path, track=0.4, residue=0.7, codes=STEPS, vlow=VLOW):
    targets, bumps = steps_targets(track, residue)
    waves, _ = transient(targets, bumps=bumps, vlow=vlow)
    return folder_with(tmp_path, waves, codes)


def steps_arguments(tmp_path, skip="1"):
    return ["--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz", "--skip", skip]


@pytest.mark.parametrize("level", [-0.17, 0.11])
def test_pedestal_known_answer(level):
    waves, _ = transient(OFFSET + LSB * np.array(STEPS, dtype=float))
    difference = waves["v(outp)"] - waves["v(outn)"]
    waves["v(outp)"], waves["v(outn)"] = level + difference / 2, level - difference / 2
    read = bench.pedestals(waves, "xdut.xrz", 3)
    assert read.shape == (2, len(STEPS) - 3)
    # the differential output has fallen to the reset level by then
    assert read[0] == pytest.approx(level + RESET_LEVEL / 2, abs=2e-4)
    assert read[1] == pytest.approx(level - RESET_LEVEL / 2, abs=2e-4)


def test_pedestal_needs_outputs_and_tracks():
    waves, _ = transient(OFFSET + LSB * np.array(STEPS, dtype=float))
    with pytest.raises(ValueError):
        bench.pedestals(waves, "xdut.xrz", len(STEPS) + 5)
    del waves["v(outn)"]
    with pytest.raises(KeyError):
        bench.pedestals(waves, "xdut.xrz", 3)


def test_steps_known_answer(tmp_path):
    code, figures, process = run_post("steps.py", steps_run(tmp_path), *steps_arguments(tmp_path))
    assert code == 0, process.stderr
    assert figures["track_error_lsb"] == pytest.approx(0.4, abs=0.01)
    assert figures["residue_lsb"] == pytest.approx(0.7, abs=0.01)
    assert figures["function_error_lsb"] == pytest.approx(0.7, abs=0.01)
    assert figures["max_terminal_v"] == pytest.approx(3.6, abs=1e-6)
    assert figures["vlow_kick_mv"] == pytest.approx(80.0, abs=0.5)
    assert "xdut.xrz.xboot (cap_cmim), plus above minus at 33.300 ns" in process.stdout
    # tracks 2.35 ns between 50 ps edges; resets 2.35 ns with a 50 ps rise and a 200 ps fall
    assert figures["track_phase_ns"] == pytest.approx(2.35, abs=1e-3)
    assert figures["reset_phase_ns"] == pytest.approx(2.425, abs=1e-3)
    assert figures["track_time_ns"] == pytest.approx(2.35, abs=1e-3)
    # the steering gate swaps 1.0 ns after a clk edge and is 30% through its swing 15 ps later; the
    # last track switch below threshold is the n side at full scale, its source near -0.33 V, about
    # 0.24 ns after the edge
    assert figures["steering_margin_ps"] == pytest.approx(775, abs=10)
    assert "phi_l falls at least 137 ps before a track switch conducts" in process.stdout
    assert figures["vgs_spread_mv"] > 300
    # every gate rises at the same time after its clk edge, and the synthetic output has moved
    # towards its code by about 1 ps worth before a track's Vgs reaches the threshold
    assert figures["turn_on_spread_ps"] == pytest.approx(0.0, abs=2.0)
    assert "worst vgs spread" in process.stdout and "error area code 255" in process.stdout


@pytest.mark.parametrize("rise, drop, kick", [(0.080, -0.030, 80.0), (0.020, -0.045, 45.0)])
def test_steps_vlow_kick_either_way(tmp_path, rise, drop, kick):
    folder = steps_run(tmp_path, vlow=vlow_features(rise, drop))
    code, figures, process = run_post("steps.py", folder, *steps_arguments(tmp_path))
    assert code == 0, process.stderr
    assert figures["vlow_kick_mv"] == pytest.approx(kick, abs=0.5)


def test_steps_names_device_close_to_worst(tmp_path):
    # vlow dips to -0.298 V under xfollow's drain on avdd, 2 mV short of xboot's 3.6 V
    targets, bumps = steps_targets()
    waves, _ = transient(targets, bumps=bumps, vlow=VLOW + [(80e-9, -1.298, 0.1e-9)])
    folder = folder_with(tmp_path, waves, STEPS)
    code, figures, process = run_post("steps.py", folder, *steps_arguments(tmp_path))
    assert code == 0, process.stderr
    assert figures["max_terminal_v"] == pytest.approx(3.6, abs=1e-6)
    assert ("xdut.xrz.xboot (cap_cmim), plus above minus at 33.300 ns; within 5 mV: "
            "xdut.xfollow (sg13_hv_nmos) 3.59800 V, d above g at 80.000 ns") in process.stdout


def test_steps_no_device_close_to_worst(tmp_path):
    code, _, process = run_post("steps.py", steps_run(tmp_path), *steps_arguments(tmp_path))
    assert code == 0, process.stderr
    assert "at 33.300 ns; no other device within 5 mV" in process.stdout


def test_steps_full_scale_current(tmp_path):
    code, figures, process = run_post("steps.py", steps_run(tmp_path), *steps_arguments(tmp_path))
    assert code == 0, process.stderr
    # three tracks at code 255, each 0.775 V over 100 ohm
    assert figures["full_scale_ma"] == pytest.approx(7.75, abs=0.002)


@pytest.mark.parametrize("probes, expected", [(("vload_p", "vload_n"), 7.75e-3), (("vload_p", "vidle"), 8.25e-3)])
def test_full_scale_reads_the_named_probes(probes, expected):
    targets, bumps = steps_targets()
    waves, _ = transient(targets, bumps=bumps)
    waves["i(vidle)"] = np.zeros_like(waves["time"])
    samples = bench.coded_samples(waves, "xdut.xrz", np.array(STEPS), 3)
    assert bench.full_scale_current(waves, samples, probes) == pytest.approx(expected, abs=2e-6)
    # the tracks at code 127 (0.391 V, their track errors cancel) read apart from those at 255
    assert bench.full_scale_current(waves, samples, probes, code=127) == pytest.approx(expected - 3.84e-3, abs=2e-6)


def test_coded_samples_with_trailing_tracks():
    waves, _ = transient(OFFSET + LSB * np.array([0, 255, 7, 9, 200]))
    codes = np.array([0, 255, 7])
    with pytest.raises(ValueError, match="follows clock edge 4, but the code file ends at edge 2"):
        bench.coded_samples(waves, "xdut.xrz", codes)
    samples = bench.coded_samples(waves, "xdut.xrz", codes, trailing=True)
    assert list(samples.code) == [0, 255, 7, -1, -1]
    assert (samples.value[3:] - OFFSET) / LSB == pytest.approx([9, 200], abs=0.01)
    with pytest.raises(ValueError, match="follows clock edge 4, but the code file ends at edge 5"):
        bench.coded_samples(waves, "xdut.xrz", np.array([0, 255, 7, 9, 200, 1]), trailing=True)


def test_full_scale_swapped_or_missing_probes_fail():
    targets, bumps = steps_targets()
    waves, _ = transient(targets, bumps=bumps)
    samples = bench.coded_samples(waves, "xdut.xrz", np.array(STEPS), 3)
    with pytest.raises(ValueError, match="swapped"):
        bench.full_scale_current(waves, samples, ("vload_n", "vload_p"))
    with pytest.raises(ValueError, match="no track holds code 200"):
        bench.full_scale_current(waves, samples, ("vload_p", "vload_n"), code=200)
    del waves["i(vload_n)"]
    with pytest.raises(KeyError, match="vload_n"):
        bench.full_scale_current(waves, samples, ("vload_p", "vload_n"))


def test_steps_bench_copies_the_load_resistor():
    load = re.search(r"^xload_p x_p gnd gnd rppd (.*)$", (ROOT / "cells/rz_load.spice").read_text(), re.MULTILINE)
    bench_text = (ROOT / "benches/steps.sp").read_text()
    for side in "pn":
        copy = re.search(rf"^xload_{side} load_{side}r 0 0 rppd (.*)$", bench_text, re.MULTILINE)
        assert load and copy and copy[1] == load[1]
        assert re.search(rf"^eload_{side} load_{side} 0 xdut\.x_{side} 0 1$", bench_text, re.MULTILINE)


def test_steps_track_error_larger(tmp_path):
    code, figures, process = run_post("steps.py", steps_run(tmp_path, track=0.9, residue=0.2), *steps_arguments(tmp_path))
    assert code == 0, process.stderr
    assert figures["function_error_lsb"] == pytest.approx(0.9, abs=0.01)
    assert figures["residue_lsb"] == pytest.approx(0.2, abs=0.01)


def test_steps_counts_start_up_without_skip(tmp_path):
    code, figures, process = run_post("steps.py", steps_run(tmp_path), *steps_arguments(tmp_path, "0"))
    assert code == 0, process.stderr
    assert figures["track_error_lsb"] > 4
    assert figures["residue_lsb"] > 2


@pytest.mark.parametrize("high, low", [(0.7, -0.4), (-0.7, 0.4)])
def test_steps_residue_unequal_in_both_orders(tmp_path, high, low):
    targets, bumps = steps_targets(0.1)
    bumps.update({5: high * LSB, 13: low * LSB})
    waves, _ = transient(targets, bumps=bumps, vlow=VLOW)
    code, figures, process = run_post("steps.py", folder_with(tmp_path, waves, STEPS), *steps_arguments(tmp_path))
    assert code == 0, process.stderr
    # 17 residues after the skipped one, so their mean moves by 0.3 / 17 LSB
    assert figures["residue_lsb"] == pytest.approx(0.682, abs=0.01)


@pytest.mark.parametrize("codes, words", [
    (STEPS + [0], "ends at edge 18"),
    (STEPS[:-1], "ends at edge 16"),
    (STEPS[:7] + [300] + STEPS[8:], "not a code"),
    ([0, 0, 0, 254] + STEPS[4:], "no full-scale step"),
])
def test_steps_bad_codes_fail(tmp_path, codes, words):
    folder = steps_run(tmp_path, codes=codes)
    assert_fails(run_post("steps.py", folder, *steps_arguments(tmp_path)), words)


@pytest.mark.parametrize("missing, words", [
    ("v(xdut.xrz.grp)", "xdut.xrz.grp"),
    ("v(xdut.vlow)", "xdut.vlow"),
    ("v(xdut.xrz.y)", "xdut.xrz.y"),
    ("v(clk)", "clk"),
])
def test_steps_missing_vector_fails(tmp_path, missing, words):
    targets, bumps = steps_targets()
    waves, _ = transient(targets, bumps=bumps, vlow=VLOW)
    del waves[missing]
    folder = folder_with(tmp_path, waves, STEPS)
    assert_fails(run_post("steps.py", folder, *steps_arguments(tmp_path)), words)


def test_steps_missing_files_fail(tmp_path):
    folder = steps_run(tmp_path)
    (folder / "cells.spice").unlink()
    assert_fails(run_post("steps.py", folder, *steps_arguments(tmp_path)), "cells.spice")
    (folder / "bench.raw").unlink()
    assert_fails(run_post("steps.py", folder, *steps_arguments(tmp_path)), "bench.raw")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run_post("steps.py", folder, *steps_arguments(tmp_path), environment=environment), "SIGNOFF_DIR")


def test_steps_truncated_raw_fails(tmp_path):
    folder = steps_run(tmp_path)
    raw = folder / "bench.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post("steps.py", folder, *steps_arguments(tmp_path)), "truncated")


def test_steps_missing_track_fails(tmp_path):
    targets, bumps = steps_targets()
    edges = list(range(len(STEPS)))
    edges.remove(9)
    waves, _ = transient(np.delete(targets, 9), track_edges=edges)
    folder = folder_with(tmp_path, waves, STEPS)
    assert_fails(run_post("steps.py", folder, *steps_arguments(tmp_path)), "one per clock period")


# SETTLE

SETTLE = [0] * 3 + [255] * 9 + [0] * 9
UP, DOWN = 3, 12
LATER_ZERO, LATER_FULL = 11, 12  # tracks after the code file, as the deck's reference holds


def settle_run(tmp_path, first=0.6, first_down=-0.25, up_tail=(0.03, -0.05, 0.01), down_tail=(-0.02, 0.035, 0.0),
               swap=False, codes=SETTLE, later=None, creep=0.0):
    """A settle run whose reference holds sit 0.02 LSB over the code file's own hold ends."""
    if later is None:
        later = [0] * LATER_ZERO + [255] * LATER_FULL
    errors = np.zeros(len(codes) + len(later))
    errors[0] = 40.0   # start-up, not a settled level
    if codes is SETTLE and later:
        errors[UP] = first
        errors[UP + 1:UP + 4] = up_tail
        errors[UP + 4] = 0.3   # fifth sample, past the tail
        errors[UP + 5:DOWN] = -0.02
        errors[DOWN] = first_down
        errors[DOWN + 1:DOWN + 4] = down_tail
        errors[DOWN + 4] = -0.3
        errors[DOWN + 5:len(codes)] = -0.02
        errors[len(codes) + LATER_ZERO - 1] = 0.05  # the next code's feedthrough, which the post leaves out
        errors[len(codes) + LATER_ZERO] = 0.8  # first sample of the full-scale reference hold
        # a creep through the last ten samples of the full-scale reference hold
        errors[-10:] += creep * np.linspace(-1, 0, 10)
    waves, _ = transient(OFFSET + LSB * (np.array(codes + later) + errors))
    if swap:
        waves["v(outp)"], waves["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    return folder_with(tmp_path, waves, codes)


def settle_post(folder, tmp_path):
    return run_post("settle.py", folder, "--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz")


@pytest.mark.parametrize("first, first_down", [(0.6, -0.25), (-0.35, 0.45)])
def test_settle_known_answer(tmp_path, first, first_down):
    code, figures, process = settle_post(settle_run(tmp_path, first, first_down), tmp_path)
    assert code == 0, process.stderr
    assert figures["error_lsb"] == pytest.approx(abs(first), abs=0.002)
    assert figures["first_up_lsb"] == pytest.approx(first, abs=0.002)
    assert figures["first_down_lsb"] == pytest.approx(first_down, abs=0.002)
    assert figures["tail_lsb"] == pytest.approx(0.05, abs=0.002)
    assert figures["reference_drift_lsb"] == pytest.approx(0.0, abs=0.002)


def test_settle_tail_after_step_down(tmp_path):
    folder = settle_run(tmp_path, up_tail=(0.02, 0.0, -0.01), down_tail=(0.0, -0.07, 0.03))
    code, figures, process = settle_post(folder, tmp_path)
    assert code == 0, process.stderr
    assert figures["tail_lsb"] == pytest.approx(0.07, abs=0.002)


def test_settle_reference_drift_within_the_gate(tmp_path):
    # a creep of 0.0162 LSB over ten samples moves the mean of the last five by 0.009 LSB against
    # the five before, and leaves that mean 0.0036 LSB under the end of the creep
    code, figures, process = settle_post(settle_run(tmp_path, creep=0.0162), tmp_path)
    assert code == 0, process.stderr
    assert figures["reference_drift_lsb"] == pytest.approx(0.009, abs=0.0005)
    assert figures["error_lsb"] == pytest.approx(0.6036, abs=0.0005)


@pytest.mark.parametrize("creep", [0.025, -0.025])
def test_settle_moving_reference_fails(tmp_path, creep):
    assert_fails(settle_post(settle_run(tmp_path, creep=creep), tmp_path), "not settled")


def test_settle_swapped_outputs_fail(tmp_path):
    assert_fails(settle_post(settle_run(tmp_path, swap=True), tmp_path), "not above zero scale")


@pytest.mark.parametrize("later, words", [
    ([], "zero scale and then full scale"),
    ([0] * 16, "zero scale and then full scale"),
    ([255] * 8 + [0] * 8, "zero scale and then full scale"),
    ([0] * 4 + [255] * 6 + [0] * 2 + [255] * 10, "zero scale and then full scale"),
    ([0] * 11 + [255] * 9, "at least 10 needed"),
    ([255] * 12, "at least 10 needed"),
])
def test_settle_bad_reference_holds_fail(tmp_path, later, words):
    assert_fails(settle_post(settle_run(tmp_path, later=later), tmp_path), words)


@pytest.mark.parametrize("codes, words", [
    ([0] * 3 + [255] * 18, "must end in a step to zero scale"),
    ([0] * 3 + [255] * 9 + [0] * 4 + [128] * 5, "held to the end"),
    ([255] * 12 + [0] * 9, "no tracked zero-scale code"),
])
def test_settle_bad_codes_fail(tmp_path, codes, words):
    assert_fails(settle_post(settle_run(tmp_path, codes=codes), tmp_path), words)


def test_settle_code_file_longer_than_the_run_fails(tmp_path):
    folder = settle_run(tmp_path, later=[])
    (tmp_path / "bench.codes").write_text("".join(f"{code}\n" for code in SETTLE + [0]))
    assert_fails(settle_post(folder, tmp_path), "code file ends at edge 21")


# WAKE

RELEASE = 20.05e-9
WAKE_DEVIATIONS = [4, 2, 1, 0.45, -0.3, -0.6, 0.2, -0.1] + [0.03, -0.03] * 11


def wake_run(tmp_path, deviations=WAKE_DEVIATIONS, pd=True):
    wake_lsb = 0.8 / 255
    waves, edges = transient(0.4 + wake_lsb * np.array(deviations), track_edges=range(20, 20 + len(deviations)))
    if pd:
        waves["v(pd)"] = np.interp(waves["time"], [0, 20e-9, 20.1e-9, 1], [1.2, 1.2, 0, 0])
    return folder_with(tmp_path, waves), edges


# the last 20 tracks, from clk edge 30, lie past release plus WAKE_WINDOW
WAKE_WINDOW = "132n"


def wake_post(folder, *window):
    return run_post("wake.py", folder, "--rz", "xdut.xrz", *window)


def test_wake_known_answer(tmp_path):
    folder, edges = wake_run(tmp_path)
    code, figures, process = wake_post(folder, "--window", WAKE_WINDOW)
    assert code == 0, process.stderr
    # sixth excursion is the last, so the output has woken at the seventh track
    middle = edges[26] + (2.85e-9 + 5.2e-9) / 2 + EDGE / 2
    assert figures["time_us"] == pytest.approx((middle - RELEASE) * 1e6, abs=1e-5)
    assert figures["max_terminal_v"] == pytest.approx(3.6, abs=1e-6)


def test_wake_settled_level_after_the_window(tmp_path):
    # inside the window the output sits 0.3 LSB under the later level, and 0.6 LSB under it at
    # the track of edge 29, so the figure ends at the track of edge 30
    deviations = [4, 2, 1] + [-0.3] * 6 + [-0.6] + [0.03, -0.03] * 10
    folder, edges = wake_run(tmp_path, deviations)
    code, figures, process = wake_post(folder, "--window", WAKE_WINDOW)
    assert code == 0, process.stderr
    middle = edges[30] + (2.85e-9 + 5.2e-9) / 2 + EDGE / 2
    assert figures["time_us"] == pytest.approx((middle - RELEASE) * 1e6, abs=1e-5)


def test_wake_unsettled_fails(tmp_path):
    deviations = list(WAKE_DEVIATIONS)
    deviations[-3] = 0.25
    folder, _ = wake_run(tmp_path, deviations)
    assert_fails(wake_post(folder, "--window", WAKE_WINDOW), "not settled")


def test_wake_run_shorter_than_the_window_fails(tmp_path):
    folder, _ = wake_run(tmp_path)
    assert_fails(wake_post(folder), "0 samples later than 1 us after release, at least 20 needed")
    assert_fails(wake_post(folder, "--window", "140n"), "18 samples later than 0.14 us")


def test_wake_without_pd_fails(tmp_path):
    folder, _ = wake_run(tmp_path, pd=False)
    assert_fails(wake_post(folder, "--window", WAKE_WINDOW), "node pd")


# POWERDOWN

def powerdown_run(tmp_path):
    time = np.concatenate((np.linspace(0, 98e-9, 99), np.linspace(99e-9, 110e-9, 11001), np.linspace(111e-9, 200e-9, 90)))
    avdd = np.where(time < 99e-9, -1e-3, np.where(time <= 110e-9, -10e-6, -1e-6))
    constant = np.ones_like(time)
    waves = {"time": time, "i(vavdd)": avdd, "i(vdvdd)": -0.5e-6 * constant}
    for node, level in (("clk", 0), ("outp", 0), ("outn", 0), ("xdut.xrz.gtp", 0), ("xdut.xrz.grp", 0),
                        ("xdut.xrz.x", 0), ("xdut.xrz.y", -0.2), ("xdut.vlow", 0), ("avdd_src", 3.3)):
        waves[f"v({node})"] = level * constant
    return folder_with(tmp_path, waves)


def test_powerdown_time_weighted_mean(tmp_path):
    code, figures, process = run_post("powerdown.py", powerdown_run(tmp_path), "--from", "100n", "--to", "200n")
    assert code == 0, process.stderr
    # 10 uA for 10 ns, a 1 ns ramp to 1 uA, 1 uA for 89 ns, and 0.5 uA from dvdd
    assert figures["current_ua"] == pytest.approx((100 + 5.5 + 89) / 100 + 0.5, abs=1e-3)
    assert figures["max_terminal_v"] == pytest.approx(3.5)


def sequenced_run(tmp_path, entry=50e-9, late=None):
    """powerdown_run with the sequencer's controls switching at entry, or one of them late."""
    folder = powerdown_run(tmp_path)
    waves = rawfile.read(folder / "bench.raw")
    time = waves["time"]
    waves["v(dvdd)"] = np.full_like(time, 1.32)
    for node, rises in (("hold", True), ("clk_en", False), ("bias_en", False)):
        switch = late if node == "clk_en" and late else entry
        after = time >= switch
        waves[f"v({node})"] = 1.32 * (after if rises else ~after)
    rawfile.write(folder / "bench.raw", waves)
    return folder


def test_powerdown_sequencer_controls_pass(tmp_path):
    code, figures, process = run_post("powerdown.py", sequenced_run(tmp_path), "--from", "100n", "--to", "200n", "--entry", "50n")
    assert code == 0, process.stderr
    assert figures["current_ua"] == pytest.approx((100 + 5.5 + 89) / 100 + 0.5, abs=1e-3)


def test_powerdown_sequencer_not_running_fails(tmp_path):
    # the controls switch at 10 ns, so the macro was already powered down before pd rose
    folder = sequenced_run(tmp_path, entry=10e-9)
    assert_fails(run_post("powerdown.py", folder, "--from", "100n", "--to", "200n", "--entry", "50n"), "was not running")


def test_powerdown_control_inside_window_fails(tmp_path):
    folder = sequenced_run(tmp_path, late=150e-9)
    assert_fails(run_post("powerdown.py", folder, "--from", "100n", "--to", "200n", "--entry", "50n"), "clk_en leaves")


def test_powerdown_missing_control_fails(tmp_path):
    assert_fails(run_post("powerdown.py", powerdown_run(tmp_path), "--from", "100n", "--to", "200n", "--entry", "50n"), "not in the waveforms")


def test_powerdown_window_outside_run_fails(tmp_path):
    assert_fails(run_post("powerdown.py", powerdown_run(tmp_path), "--from", "150n", "--to", "250n"), "not inside the run")


def test_powerdown_bad_window_fails(tmp_path):
    code, figures, process = run_post("powerdown.py", powerdown_run(tmp_path), "--from", "100n", "--to", "two")
    assert code != 0 and not figures


# SINE

WARM_UP = 24

@pytest.fixture(scope="module")
def sine_codes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vectors")
    result = subprocess.run([sys.executable, "tools/vectors.py", "sine", "--folder", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [int(line) for line in (folder / "sine.codes").read_text().splitlines() if not line.startswith("#")]


def test_sine_vector_is_periodic(sine_codes):
    # the searched record, turned so that the run starts on code 19, after its own last 24 codes
    codes, figure = spectrum.best_sine_codes()
    record = sine_codes[WARM_UP:]
    turn = record.index(int(codes[0]))
    assert record[turn:] + record[:turn] == list(codes)
    assert sine_codes[:WARM_UP] == record[-WARM_UP:]
    assert sine_codes[0] == 19


def test_sine_known_answer(tmp_path, sine_codes):
    record = np.arange(64)
    tone = 4 * np.cos(2 * np.pi * 11 * record / 64)
    errors = np.concatenate((20.0 * (-1.0) ** np.arange(WARM_UP), tone))
    waves, edges = transient(OFFSET + LSB * (np.array(sine_codes) + errors))
    time = waves["time"]
    inside = (time > edges[WARM_UP] + 2.8e-9) & (time < edges[WARM_UP + 63] + 7.9e-9)
    burst = (time > edges[WARM_UP + 63] + 6e-9) & (time < edges[WARM_UP + 63] + 7e-9)
    waves["i(vavdd)"] = np.where(inside, np.where(burst, -20e-3, -7.6e-3), -50e-3)
    waves["i(vdvdd)"] = np.where(inside, -0.4e-3, -50e-3)
    folder = folder_with(tmp_path, waves, sine_codes)

    arguments = ["--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz"]
    code, figures, process = run_post("sine.py", folder, *arguments, "--skip", str(WARM_UP))
    assert code == 0, process.stderr
    amplitude = 2 * np.abs(np.fft.rfft(sine_codes[WARM_UP:]))[25] / 64
    assert figures["sfdr_dbc"] == pytest.approx(20 * np.log10(amplitude / 4), abs=0.3)
    assert figures["midtrack_sfdr_dbc"] == pytest.approx(20 * np.log10(amplitude / 4), abs=0.3)
    assert figures["error_sfdr_dbc"] == pytest.approx(20 * np.log10(amplitude / 4), abs=0.3)
    assert figures["ideal_sfdr_dbc"] == pytest.approx(spectrum.best_sine_codes()[1], abs=1e-4)
    # the tone rides on every track, so the continuous output's residual holds it alone, through the
    # track's 2.35 ns pulse, whose sinc is 0.39 dB higher at bin 11 (34 MHz) than at bin 25 (78 MHz)
    pulse = np.sinc(11 / 64 * 200e6 * 2.35e-9) / np.sinc(25 / 64 * 200e6 * 2.35e-9)
    assert figures["output_error_sfdr_dbc"] == pytest.approx(20 * np.log10(amplitude / 4 / pulse), abs=0.1)
    assert figures["output_error_h3_dbc"] == pytest.approx(-20 * np.log10(amplitude / 4 / pulse), abs=0.1)
    assert figures["output_error_spur_bin"] == 11
    assert figures["output_sfdr_dbc"] == pytest.approx(figures["sfdr_dbc"], abs=0.5)
    # the last period carries 12.4 mA more for 1 ns of the 320 ns record
    assert figures["power_mw"] == pytest.approx(3.3 * (7.6 + 12.4 / 320) + 1.2 * 0.4, rel=1e-4)
    slope, intercept = np.polyfit(sine_codes[WARM_UP:], tone + sine_codes[WARM_UP:], 1)
    expected = np.max(np.abs(tone + sine_codes[WARM_UP:] - slope * np.array(sine_codes[WARM_UP:]) - intercept)) / slope
    assert figures["sample_error_lsb"] == pytest.approx(expected, abs=0.01)

    code, without, process = run_post("sine.py", folder, *arguments)
    assert code == 0, process.stderr
    assert without["sample_error_lsb"] > 15
    assert without["power_mw"] > 30


def tone_bumps(edges, tone):
    """Triangles 0.6 ns into each track whose areas are the tone, in LSB of period area."""
    area_per_lsb = LSB * (2.35e-9 - 100e-12 + 50e-12)
    return [(edge + 2.85e-9 + 0.6e-9, size * area_per_lsb / 0.2e-9, 0.2e-9) for edge, size in zip(edges, tone)]


def test_sine_areas_see_track_error_that_mid_track_misses(tmp_path, sine_codes):
    # A code-dependent bump early in each track, over by mid-track, as a tone of 4 LSB of area.
    record = np.arange(64)
    tone = np.concatenate((np.zeros(WARM_UP), 4 * np.cos(2 * np.pi * 11 * record / 64)))
    waves, edges = transient(OFFSET + LSB * np.array(sine_codes, dtype=float))
    bumps = tone_bumps(edges, tone)
    difference = waves["v(outp)"] - waves["v(outn)"] + triangles(waves["time"], 0.0, bumps)
    waves["v(outp)"], waves["v(outn)"] = 0.05 + difference / 2, 0.05 - difference / 2
    folder = folder_with(tmp_path, waves, sine_codes)

    arguments = ["--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz", "--skip", str(WARM_UP)]
    code, figures, process = run_post("sine.py", folder, *arguments)
    assert code == 0, process.stderr
    amplitude = 2 * np.abs(np.fft.rfft(sine_codes[WARM_UP:]))[25] / 64
    assert figures["sfdr_dbc"] == pytest.approx(20 * np.log10(amplitude / 4), abs=0.3)
    assert figures["midtrack_sfdr_dbc"] == pytest.approx(figures["ideal_sfdr_dbc"], abs=0.01)
    # the areas' error is the tone alone, while the mid-track samples carry none of it
    assert figures["error_sfdr_dbc"] == pytest.approx(20 * np.log10(amplitude / 4), abs=0.3)


def test_sine_charge_moved_within_the_period(tmp_path, sine_codes):
    # a bump early in each track and an equal dip late in it, both following a 4 LSB tone: each
    # period keeps its area, so only the continuous output sees the tone
    record = np.arange(64)
    tone = np.concatenate((np.zeros(WARM_UP), 4 * np.cos(2 * np.pi * 11 * record / 64)))
    waves, edges = transient(OFFSET + LSB * np.array(sine_codes, dtype=float))
    early, late = tone_bumps(edges, tone), tone_bumps(np.array(edges) + 1.2e-9, -tone)
    difference = waves["v(outp)"] - waves["v(outn)"] + triangles(waves["time"], 0.0, early + late)
    waves["v(outp)"], waves["v(outn)"] = 0.05 + difference / 2, 0.05 - difference / 2
    folder = folder_with(tmp_path, waves, sine_codes)

    arguments = ["--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz", "--skip", str(WARM_UP)]
    code, figures, process = run_post("sine.py", folder, *arguments)
    assert code == 0, process.stderr
    assert figures["error_sfdr_dbc"] > 75
    # the pair is a doublet 1.2 ns wide, whose transform at bin 11 (34.4 MHz) is 2 sin(pi f 1.2 ns)
    amplitude = 2 * np.abs(np.fft.rfft(sine_codes[WARM_UP:]))[25] / 64
    doublet = 4 * 2 * np.sin(np.pi * 11 / 64 * 200e6 * 1.2e-9)
    assert figures["output_error_h3_dbc"] == pytest.approx(20 * np.log10(doublet / amplitude), abs=1.0)
    assert figures["output_error_spur_bin"] == 11


def test_sine_second_harmonic_of_each_output(tmp_path, sine_codes):
    # a bump on outp alone whose area follows a 2 LSB tone at the second harmonic's bin (14)
    record = np.arange(64)
    tone = np.concatenate((np.zeros(WARM_UP), 2 * np.cos(2 * np.pi * 14 * record / 64)))
    waves, edges = transient(OFFSET + LSB * np.array(sine_codes, dtype=float))
    bumps = tone_bumps(edges, tone)
    waves["v(outp)"] = waves["v(outp)"] + triangles(waves["time"], 0.0, bumps)
    folder = folder_with(tmp_path, waves, sine_codes)

    arguments = ["--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz", "--skip", str(WARM_UP)]
    code, figures, process = run_post("sine.py", folder, *arguments)
    assert code == 0, process.stderr
    amplitude = 2 * np.abs(np.fft.rfft(sine_codes[WARM_UP:]))[25] / 64
    assert figures["error_h2_dbc"] == pytest.approx(20 * np.log10(2 / amplitude), abs=0.3)
    assert figures["error_h2_p_dbc"] == pytest.approx(20 * np.log10(2 / amplitude), abs=0.3)
    assert figures["error_h2_n_dbc"] < figures["error_h2_p_dbc"] - 40


def test_sine_run_ending_inside_last_period_fails(tmp_path, sine_codes):
    waves, edges = transient(OFFSET + LSB * np.array(sine_codes, dtype=float), tail=2.95e-9)
    keep = waves["time"] < edges[-2] + 6e-9
    folder = folder_with(tmp_path, {name: wave[keep] for name, wave in waves.items()}, sine_codes)
    result = run_post("sine.py", folder, "--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz", "--skip", str(WARM_UP))
    assert_fails(result, "not inside the run")


def test_sine_missing_supply_fails(tmp_path, sine_codes):
    waves, _ = transient(OFFSET + LSB * np.array(sine_codes, dtype=float))
    del waves["v(dvdd_src)"]
    folder = folder_with(tmp_path, waves, sine_codes)
    result = run_post("sine.py", folder, "--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz", "--skip", str(WARM_UP))
    assert_fails(result, "dvdd_src")


# LINEARITY

LAUNCH = 1.3e-9
HOLD = 3e-9
FULL_SCALE = 0.8
HEAVY_CODE = 160


def linearity_waves(end=LAUNCH + 256 * HOLD, swap=False, order=range(256)):
    """Staircase whose step into code 160 is 1.5 LSB, on a common mode that bows by 50 mV."""
    codes = np.arange(256)
    order = np.asarray(order)
    target = FULL_SCALE * ((codes + 0.5 * (codes >= HEAVY_CODE)) / 255 - 0.5)
    common = 0.6 + 0.05 * np.sin(np.pi * codes / 255)
    # 0.5 LSB per toggled bit, so a read at or after a launch is wrong
    previous_codes = np.concatenate(([order[0]], order[:-1]))
    glitch = 0.5 * FULL_SCALE / 255 * np.array([bin(code ^ before).count("1") for code, before in zip(order, previous_codes)])

    time = np.linspace(0, end, round(end / 10e-12) + 1)
    slot = np.clip(np.floor((time - LAUNCH) / HOLD), 0, 255).astype(int)
    code, before = order[slot], previous_codes[slot]
    decay = np.exp(-np.clip(time - LAUNCH - HOLD * slot, 0, None) / 100e-12)
    difference = target[code] + (target[before] - target[code] + glitch[slot]) * decay
    x_p, x_n = common[code] + difference / 2, common[code] - difference / 2
    if swap:
        x_p, x_n = x_n, x_p
    return {"time": time, "v(xdut.x_p)": x_p, "v(xdut.x_n)": x_n}


def linearity_arguments(codes):
    return ["--prefix", "xdut", "--codes", str(codes), "--start", "1.3n", "--period", "3n"]


@pytest.mark.parametrize("swap", [False, True])
def test_linearity_known_answer(tmp_path, swap):
    folder = folder_with(tmp_path, linearity_waves(swap=swap), range(256), name="linearity.raw")
    code, figures, process = run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes"))
    assert code == 0, process.stderr

    # The endpoint line takes the sign of the full-scale step, so swapped outputs give the same figures.
    lsb = 255.5 / 255
    assert figures["dnl_lsb"] == pytest.approx(1.5 / lsb - 1, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(159 - 159 / lsb, abs=1e-6)


def static_sweep_order():
    gray = [value ^ (value >> 1) for value in range(16)]
    return [16 * level + binary for level in range(16) for binary in (gray if level % 2 == 0 else gray[::-1])]


def test_linearity_any_order_same_answer(tmp_path):
    # the bench visits the codes in Gray order; the answer must not depend on the order
    order = static_sweep_order()
    folder = folder_with(tmp_path, linearity_waves(order=order), order, name="linearity.raw")
    code, figures, process = run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes"))
    assert code == 0, process.stderr
    lsb = 255.5 / 255
    assert figures["dnl_lsb"] == pytest.approx(1.5 / lsb - 1, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(159 - 159 / lsb, abs=1e-6)


def test_linearity_wrong_order_file_misreads(tmp_path):
    # the same run read against the plain order must give another answer
    order = static_sweep_order()
    folder = folder_with(tmp_path, linearity_waves(order=order), range(256), name="linearity.raw")
    code, figures, process = run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes"))
    assert code == 0, process.stderr
    assert figures["dnl_lsb"] > 1


@pytest.mark.parametrize("codes, words", [
    (range(255), "does not hold each of the codes 0 to 255 once"),
    (list(range(255)) + [254], "does not hold each of the codes 0 to 255 once"),
    (list(range(256)) + [255], "does not hold each of the codes 0 to 255 once"),
    (list(range(255)) + [256], "not a code from 0 to 255"),
])
def test_linearity_bad_codes_fail(tmp_path, codes, words):
    folder = folder_with(tmp_path, linearity_waves(), codes, name="linearity.raw")
    assert_fails(run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes")), words)


def test_linearity_missing_code_file_fails(tmp_path):
    folder = folder_with(tmp_path, linearity_waves(), name="linearity.raw")
    assert_fails(run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes")), "cannot read code file")


def test_linearity_short_run_fails(tmp_path):
    # the last code is read at 769.25 ns
    folder = folder_with(tmp_path, linearity_waves(end=769.24e-9), range(256), name="linearity.raw")
    result = run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes"))
    assert_fails(result, "before the last code is read")


def test_linearity_dc_sweep_fails(tmp_path):
    waves = linearity_waves()
    sweep = {"v(v-sweep)": np.arange(256.0)}
    sweep.update({name: np.interp(LAUNCH + HOLD * np.arange(1, 257) - 50e-12, waves["time"], waves[name])
                  for name in ("v(xdut.x_p)", "v(xdut.x_n)")})
    folder = folder_with(tmp_path, sweep, range(256), name="linearity.raw")
    assert_fails(run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes")), "time")


def test_linearity_missing_vector_fails(tmp_path):
    waves = linearity_waves()
    del waves["v(xdut.x_n)"]
    folder = folder_with(tmp_path, waves, range(256), name="linearity.raw")
    assert_fails(run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes")), "xdut.x_n")


def test_linearity_missing_or_truncated_raw_fails(tmp_path):
    folder = folder_with(tmp_path, linearity_waves(), range(256), name="linearity.raw")
    raw = folder / "linearity.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_fails(run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes")), "truncated")
    raw.unlink()
    assert_fails(run_post("linearity.py", folder, *linearity_arguments(tmp_path / "bench.codes")), "linearity.raw")


@pytest.mark.parametrize("offset, seconds", [("0", 0.0), ("1n", 1e-9), ("-0.2n", -0.2e-9)])
def test_linearity_vector_holds_each_code_3ns(tmp_path, offset, seconds):
    result = subprocess.run([sys.executable, "tools/vectors.py", "linearity", f"--offset={offset}", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    codes = [int(line) for line in (tmp_path / "linearity.codes").read_text().splitlines() if not line.startswith("#")]
    assert sorted(codes) == list(range(256))

    rows = [line.split() for line in (tmp_path / "linearity.vec").read_text().splitlines() if not line.startswith("*")]
    assert len(rows) == 256
    assert rows[0][0] == "0"
    for k, (row, code) in enumerate(zip(rows, codes)):
        if k:
            assert row[0].endswith("n")
            assert float(row[0][:-1]) * 1e-9 == pytest.approx(k * 3e-9 + 0.3e-9 + seconds, abs=1e-15)
            # one cell toggles a step
            assert sum(a != b for a, b in zip(row[1:], rows[k - 1][1:])) == 1, f"step {k}"
        thermometer = ["1s" if index < code >> 4 else "0s" for index in range(15)]
        binary = ["1s" if code >> bit & 1 else "0s" for bit in range(4)]
        assert row[1:] == thermometer + binary, f"code {code}"
