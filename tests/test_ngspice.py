import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import netlist, rawfile, terminals

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "meas"
PINS = [f"t{index}" for index in range(15)] + [f"b{bit}" for bit in range(4)]


def simulate(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout


def run_post(script, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, f"benches/post/{script}", *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    for name in ("hier.sp", "hier_cells.spice"):
        shutil.copy(CASES / name, folder)
    simulate(folder, "hier.sp")
    return folder


@pytest.fixture(scope="module")
def static_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("static")
    result = subprocess.run([sys.executable, "tools/vectors.py", "linearity", "--offset", "1n", "--folder", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    shutil.copy(CASES / "lin.sp", folder)
    simulate(folder, "lin.sp")
    return folder


def static_arguments(folder, prefix="xdut", start="1.3n"):
    return ["--prefix", prefix, "--codes", str(folder / "linearity.codes"), "--start", start, "--period", "3n"]


def test_binary_and_ascii_agree(run):
    binary = rawfile.read(run / "bench.raw")
    ascii = rawfile.read(run / "bench_ascii.raw")
    assert list(binary) == list(ascii)
    assert list(binary)[0] == "time"
    for name in binary:
        assert binary[name] == pytest.approx(ascii[name], rel=1e-9, abs=1e-15)


def test_values_and_supply_sign(run):
    waves = rawfile.read(run / "bench.raw")
    time = waves["time"]
    assert np.interp(14e-9, time, waves["v(avdd_src)"]) == pytest.approx(2.6)
    assert np.interp(5e-9, time, waves["v(in)"]) == pytest.approx(1.0)

    # with m1 on, the supply delivers the pull-up current, which ngspice
    # reports as negative
    pull_up = (waves["v(avdd_src)"] - waves["v(out)"]) / 10e3
    delivered = -waves["i(vavdd)"]
    at = np.searchsorted(time, 8e-9)
    assert delivered[at] == pytest.approx(pull_up[at], rel=1e-3)
    assert delivered[at] > 1e-5


def test_hierarchical_names_match_ngspice(run):
    devices = netlist.flatten([run / "hier.sp", run / "hier_cells.spice"])
    waves = rawfile.read(run / "bench.raw")
    inner = {device.name: device for device in devices}["xdut.xinv.x1.c1"]
    assert inner.terminals == {"1": "xdut.xinv.x1.mid", "2": "0"}
    assert "v(xdut.xinv.x1.mid)" in waves

    stress = terminals.worst_stress(devices, waves)
    assert stress.device.name == "xdut.c2"
    assert (stress.high, stress.low) == ("1", "2")
    assert stress.volts == pytest.approx(3.1)
    assert stress.time == pytest.approx(14e-9)


def test_linearity_post_on_ngspice_transient(static_run):
    code, figures, error = run_post("linearity.py", static_run, *static_arguments(static_run))
    assert code == 0, error

    # x_p - x_n steps 8 mV per code and 9.2 mV into code 128; x_p alone would give about twice these
    lsb = (8e-3 * 255 + 1.2e-3) / 255
    assert figures["dnl_lsb"] == pytest.approx(9.2e-3 / lsb - 1, rel=1e-5)
    assert figures["inl_lsb"] == pytest.approx(127 - 127 * 8e-3 / lsb, rel=1e-5)


@pytest.mark.parametrize("prefix, start, words", [
    ("xcore", "1.3n", "xcore.x_p"),
    ("xdut", "2.3n", "before the last code is read"),
])
def test_linearity_post_wrong_arguments_fail(static_run, prefix, start, words):
    code, figures, error = run_post("linearity.py", static_run, *static_arguments(static_run, prefix, start))
    assert code != 0 and not figures
    assert words in error and len(error.strip().splitlines()) == 1


def test_vectors_read_by_d_source(tmp_path):
    result = subprocess.run([sys.executable, "tools/vectors.py", "steps", "sine", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    lines = ["vector files read by d_source"]
    for name in ("steps", "sine"):
        digital = " ".join(f"{name}_{pin}" for pin in PINS)
        analog = " ".join(f"{name}_v{pin}" for pin in PINS)
        lines += [f"a_{name} [{digital}] source_{name}",
                  f".model source_{name} d_source(input_file=\"{name}.vec\")",
                  f"a_{name}_bridge [{digital}] [{analog}] bridge"]
        lines += [f"r_{name}_{pin} {name}_v{pin} 0 1k" for pin in PINS]
    lines += [".model bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
              ".control", "set num_threads=1", "tran 20p 445n", "write vectors.raw", ".endc", ".end"]
    (tmp_path / "vectors.sp").write_text("\n".join(lines) + "\n")
    simulate(tmp_path, "vectors.sp")
    waves = rawfile.read(tmp_path / "vectors.raw")

    for name in ("steps", "sine"):
        codes = [int(line) for line in (tmp_path / f"{name}.codes").read_text().splitlines() if not line.startswith("#")]
        for k, code in enumerate(codes):
            for at, expected in ((k * 5e-9 + 0.2e-9, codes[k - 1] if k else codes[0]), (k * 5e-9 + 2.5e-9, code)):
                high = [np.interp(at, waves["time"], waves[f"v({name}_v{pin})"]) > 0.5 for pin in PINS]
                wanted = [index < expected >> 4 for index in range(15)] + [bool(expected >> bit & 1) for bit in range(4)]
                assert high == wanted, f"{name} code {k} at {at:.3g} s"
