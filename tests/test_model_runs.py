import argparse
import importlib.util
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from measure import netlist as spice, rawfile
from model import blocks, equations
from test_posts import assert_fails, folder_with, run_post, sine_codes, transient, LSB, OFFSET, WARM_UP  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
LEAF_CELLS = ["bias", "current_cell", "cascode", "rz_core", "rz_load", "clock_gen"]
COMPARED = ["t5", "b2"]  # off in the sine bench's first code, as every cell is at code 0


# KIT SET-UP

def header(seed):
    models = KIT / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt_mismatch", f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
             f".lib {models}/cornerRES.lib res_typ_mismatch", f".lib {models}/cornerCAP.lib cap_typ_mismatch",
             f".lib {models}/cornerHBT.lib hbt_typ_mismatch", f".lib {models}/cornerDIO.lib dio_tt",
             f".option seed={seed} method=gear reltol=1e-3 klu rshunt=1e12", ".temp 27", ".param vdd=3.3",
             ".param dvdd=1.2"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    assert (KIT / "models" / "cornerMOShv.lib").is_file(), f"the kit's ngspice models are not under {KIT}"
    folder = tmp_path_factory.mktemp("kit")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set xtrtol=7"]
    init += [f"osdi {KIT}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    # ngspice here reads no ';' comments, which the cells carry at the ends of lines
    netlist = folder / "cells.spice"
    lines = [spice.strip_comment(line) for cell in LEAF_CELLS
             for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()]
    netlist.write_text("\n".join(lines) + "\n")
    # The guesses name the extracted core's nodes; the schematic core here has none of them.
    for name in ("code0", "code19"):
        lines = (ROOT / "benches" / "guesses" / f"{name}.spice").read_text().splitlines()
        (folder / f"{name}.spice").write_text("\n".join(line for line in lines if "v(xdut.xrz.x" not in line) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return netlist


def block_currents(folder, netlist, seed):
    setting = blocks.Setting(folder, header(seed), netlist, 27.0)
    return blocks.run_cells(setting)


def whole_circuit_currents(folder, netlist, seed):
    """The sine bench as it stands, cut to its first 0.8 ns, with the compared cells' currents saved."""
    deck = (ROOT / "benches" / "sine.sp").read_text()
    deck = deck.replace(".include ../cells/dac_core.spice", f"{header(seed)}.include {netlist}\n"
                        f".include {ROOT}/cells/dac_core.spice")
    deck = deck.replace(".include guesses/", f".include {netlist.parent}/").replace("$ROOT", str(ROOT))
    saved = " ".join(blocks.source_current(cell) for cell in COMPARED)
    step = re.search(r"^tran (\S+) 446.2n$", deck, re.MULTILINE)
    assert step and "\nsave " in deck
    deck = deck.replace(step.group(0), f"tran {step.group(1)} 0.8n").replace("\nsave ", f"\nsave {saved} ")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sine.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    waves = rawfile.read(folder / "bench.raw")
    return {cell: float(waves[f"i({blocks.source_current(cell)})"][-1]) for cell in COMPARED}


# SAME DRAW IN BOTH RUNS

@pytest.fixture(scope="module")
def currents(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("draws")
    guesses = blocks.GUESSES
    blocks.GUESSES = kit.parent / "code0.spice"
    # three separate ngspice runs, one thread each, side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = {
            "block": pool.submit(block_currents, folder / "block1", kit, 1),
            "other seed": pool.submit(block_currents, folder / "block2", kit, 2),
            "whole": pool.submit(whole_circuit_currents, folder / "whole1", kit, 1),
        }
        yield {name: run.result() for name, run in runs.items()}
    blocks.GUESSES = guesses


@pytest.mark.parametrize("cell", COMPARED)
def test_block_run_draws_as_the_whole_circuit(currents, cell):
    index = equations.CELLS.index(cell)
    block = currents["block"].currents[index]
    assert block == pytest.approx(currents["whole"][cell], rel=2e-4)
    assert abs(currents["other seed"].currents[index] / block - 1) > 2e-3


def test_block_run_levels(currents):
    cells = currents["block"]
    units = cells.currents / equations.CELL_UNITS
    assert units == pytest.approx(np.full(19, 4e-3 / 255), rel=0.15)
    assert np.std(units) / np.mean(units) < 0.02
    assert cells.resistance == pytest.approx((100.0, 100.0), rel=0.05)
    assert np.all(cells.noise_density > 0)


# THE SINE POST'S MODEL HALF

def test_sine_model_needs_its_run_header(tmp_path, sine_codes):  # noqa: F811
    waves, _ = transient(OFFSET + LSB * np.array(sine_codes, dtype=float))
    folder = folder_with(tmp_path, waves, sine_codes)
    arguments = ["--codes", str(tmp_path / "bench.codes"), "--rz", "xdut.xrz", "--skip", "3", "--model"]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27", SIGNOFF_SEED="1")
    assert_fails(run_post("sine.py", folder, *arguments, environment=environment), "no .lib and .temp lines")
    environment.pop("SIGNOFF_TEMP")
    assert_fails(run_post("sine.py", folder, *arguments, environment=environment), "SIGNOFF_TEMP")


def sine_post():
    loaded = importlib.util.spec_from_file_location("sine_post", ROOT / "benches" / "post" / "sine.py")
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


def stub_model(units):
    unit = 4e-3 / 255
    currents = unit * equations.CELL_UNITS.astype(float)
    currents[equations.CELLS.index("t0")] = unit * units
    flat = equations.Curve([0.0, 1.0], [0.0, 0.0])
    side = equations.Side(100.0, 0.5e-3, flat, flat, equations.Residual([], [], []))
    return equations.Blocks(currents, side, side, 2.35e-9, 1e-4)


@pytest.mark.parametrize("units", [15.0, 40.0])
def test_sine_model_half_prints_both_gaps(tmp_path, monkeypatch, capsys, sine_codes, units):  # noqa: F811
    # a 4 LSB tone in the transistor record against a thermometer cell off by 1 or 24 LSB in the
    # model, so the model's analog error lies above the record's in one case and below in the other
    record = np.arange(64)
    tone = np.concatenate((np.zeros(WARM_UP), 4 * np.cos(2 * np.pi * 11 * record / 64)))
    waves, _ = transient(OFFSET + LSB * (np.array(sine_codes, dtype=float) + tone))
    folder = folder_with(tmp_path, waves, sine_codes)
    (folder / "run.sp").write_text("* sine\n.lib models.lib mos_tt_mismatch\n.temp 27\n.include cells.spice\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    model = stub_model(units)
    details = blocks.Details(None, None, None, (1e-13, 5e-14))
    monkeypatch.setattr(blocks, "measure", lambda setting, lowest: (model, details))
    sine_post().measure(argparse.Namespace(codes=str(tmp_path / "bench.codes"), rz="xdut.xrz", skip=WARM_UP, model=True))
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE)}

    codes = np.array(sine_codes[WARM_UP:])
    expected = equations.error_sfdr(codes, model)
    assert figures["model_error_sfdr_dbc"] == pytest.approx(expected, abs=1e-4)
    assert (expected > figures["error_sfdr_dbc"]) == (units == 15.0)
    assert figures["error_sfdr_gap_db"] == pytest.approx(abs(expected - figures["error_sfdr_dbc"]), abs=1e-4)
    assert figures["error_sfdr_gap_db"] > 2.5
    assert figures["sfdr_gap_db"] == pytest.approx(abs(figures["model_sfdr_dbc"] - figures["sfdr_dbc"]), abs=1e-4)
    # the SFDR is taken with the run's noise draw, the analog error without it
    drawn = equations.sfdr(codes, model, generator=np.random.default_rng(1))
    assert figures["model_sfdr_dbc"] == pytest.approx(drawn, abs=1e-4)
    if units == 15.0:
        assert abs(drawn - equations.sfdr(codes, model)) > 0.01
    assert (folder / "model_record.csv").is_file()
