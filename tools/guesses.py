#!/usr/bin/env python3
"""Write the operating-point guesses of the dac_core benches, one file for each first code.

Newton iteration on the whole core converges by itself only from guesses close to the answer,
so each guess is the solved operating point of dac_core at the bench's first code, with clk
high, hold low and bias_en high, at each corner of the locked limits. A bench picks its corner's
value by vdd, which differs between those corners.
"""

import argparse
import hashlib
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import rawfile  # noqa: E402

LIMITS = ROOT / "signoff/hairzdac.limits.toml"
CONFIG = ROOT / "signoff/hairzdac.toml"
CELLS = ("bias", "clock_gen", "current_cell", "cascode", "rz_core", "rz_load", "dac_core")
VECTORS = {"steps": "steps", "settle": "settle", "sine": "sine", "linearity": "linearity", "powerdown": "wake"}
PINS = [f"t{index}" for index in range(15)] + [f"b{index}" for index in range(4)]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"


def corners():
    with LIMITS.open("rb") as file:
        table = tomllib.load(file)["corner"]
    return {corner["name"]: corner for corner in table}


def drawn_cells():
    """Cells that the configuration simulates from their layout."""
    with CONFIG.open("rb") as file:
        return {cell["name"] for cell in tomllib.load(file).get("cell", []) if cell.get("layout")}


def drawn_instances():
    """dac_core instances of the drawn cells."""
    drawn = drawn_cells()
    instances = set()
    for line in (ROOT / "cells/dac_core.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in drawn:
            instances.add(words[0])
    return instances


def extracted_name(node, drawn):
    """A drawn cell's extracted netlist is flat: xdut.xrz.xdrive_tp.on becomes xdut.xrz.xdrive_tp_on."""
    parts = node.split(".")
    if len(parts) > 3 and parts[1] in drawn:
        return ".".join(parts[:2] + ["_".join(parts[2:])])
    return node


def schematic_name(node, drawn):
    """The inverse of extracted_name, with the drawn cells' own instances from their schematic."""
    parts = node.split(".")
    if len(parts) != 3 or parts[1] not in drawn:
        return node
    for instance in sub_instances():
        if parts[2].startswith(instance + "_"):
            return ".".join(parts[:2] + [instance, parts[2][len(instance) + 1:]])
    return node


def sub_instances():
    """Instance names inside the drawn cells, longest first."""
    names = set()
    for cell in drawn_cells():
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x"):
                names.add(words[0])
    return sorted(names, key=len, reverse=True)


def bits(code):
    thermometer = [1 if index < code // 16 else 0 for index in range(15)]
    return thermometer + [(code >> index) & 1 for index in range(4)]


def first_code(bench):
    path = ROOT / "benches/vectors" / f"{VECTORS[bench]}.codes"
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            return int(line)
    raise SystemExit(f"{path} lists no codes")


# OPERATING POINT

def deck(corner, code, guesses=None):
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    lines = [f"* dac_core operating point at {corner['name']}, code {code}"]
    lines += [f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
              f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
              f".lib {MODELS}/models/cornerRES.lib res_{res}",
              f".lib {MODELS}/models/cornerCAP.lib cap_{cap}",
              f".lib {MODELS}/models/cornerHBT.lib hbt_{hbt}",
              f".lib {MODELS}/models/cornerDIO.lib dio_{process}",
              ".option method=gear reltol=1e-3 klu rshunt=1e12",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}",
              f".param dvdd={corner['params']['dvdd']}"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    lines += ["vavdd avdd_src 0 {vdd}", "ravdd avdd_src avdd 0.1",
              "vdvdd dvdd_src 0 {dvdd}", "rdvdd dvdd_src dvdd 0.1",
              "vrefsup refsup 0 {vdd}", "iref refsup iref 50u",
              "vclk clk_src 0 {dvdd}", "rclk clk_src clk 50", "ven en 0 {dvdd}", "vhold hold 0 0"]
    for pin, bit in zip(PINS, bits(code)):
        lines += [f"v{pin} {pin}_s 0 {'{dvdd}' if bit else 0}", f"r{pin} {pin}_s {pin} 1k"]
    lines += [f"xdut avdd dvdd 0 iref clk en hold en {' '.join(PINS)} outp outn dac_core",
              "xlp outp 0 cap_cmim w=18.26u l=18.26u", "xln outn 0 cap_cmim w=18.26u l=18.26u",
              *(f".nodeset v({node})={value:.6f}" for node, value in (guesses or {}).items()),
              ".control", "op", "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def net_names():
    """Nets named in the project's own cells; nodes inside the kit's devices are left out."""
    names = set()
    for cell in CELLS:
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0].lower().startswith("x"):
                names.update(word for word in words[1:] if "=" not in word)
            elif words and words[0].lower() == ".subckt":
                names.update(words[2:])
    return names


def ngspice(folder, name):
    """Run NAME.sp in batch in its folder, one thread, with the kit's OSDI models; log to NAME.log."""
    osdi = Path(os.path.expandvars(MODELS)) / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result


def solve(corner, code, folder, guesses=None):
    work = folder / f"{corner['name']}_{code}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "op.sp").write_text(deck(corner, code, guesses))
    result = ngspice(work, "op")
    if result.returncode != 0 or not (work / "op.raw").is_file() or "DC solution failed" in result.stdout:
        return None
    waves = rawfile.read(work / "op.raw")
    nets = net_names()
    values = {}
    for name, value in waves.items():
        match = re.fullmatch(r"v\((xdut\.[^)#]+)\)", name)
        if match and match[1].split(".")[-1] in nets:
            values[match[1]] = float(value[0])
    return values


def start(values, solved_code, code):
    differing = {pin for pin, old, new in zip(PINS, bits(solved_code), bits(code)) if old != new}
    keep = {}
    for node, value in values.items():
        parts = node.split(".")
        if len(parts) > 2 and parts[1][1:] in differing:
            continue
        if len(parts) == 2 and parts[1] in ("sum_p", "sum_n", "x_p", "x_n"):
            continue
        keep[node] = value
    return keep


def previous(code, vdd, folder):
    """Guesses of the last generated file for this code, at the corner of level vdd."""
    path = folder / f"code{code}.spice"
    if not path.is_file():
        return None
    values = {}
    for node, expression in re.findall(r"^\.nodeset v\((\S+)\)=\{(.*)\}$", path.read_text(), re.MULTILINE):
        values[node] = pick(expression, vdd)
    return {schematic_name(node, drawn_instances()): value for node, value in values.items()}


def pick(expression, vdd):
    """Value of a nested ternary over vdd, as choice writes it."""
    while True:
        match = re.fullmatch(r"\(vdd>([-\d.]+) \? ([-\d.]+) : (.*)\)", expression)
        if not match:
            return float(expression)
        if vdd > float(match[1]):
            return float(match[2])
        expression = match[3]


# OUTPUT

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def choice(levels, values):
    """Expression that picks a corner's value by vdd, the corners' levels being distinct."""
    ordered = sorted(zip(levels, values))
    expression = f"{ordered[0][1]:.4f}"
    for (lower, _), (vdd, value) in zip(ordered[:-1], ordered[1:]):
        expression = f"(vdd>{(vdd + lower) / 2:.3f} ? {value:.4f} : {expression})"
    return expression


def write(code, solved, table, folder):
    names = sorted(table, key=lambda name: table[name]["vdd"])
    levels = [table[name]["vdd"] for name in names]
    nodes = sorted(set.intersection(*(set(solved[name]) for name in names)))
    drawn = drawn_instances()
    lines = [f"* generated by tools/guesses.py: dac_core operating points at {', '.join(names)}, first code {code}"]
    lines += [f"* sha256 cells/{cell}.spice {digest(ROOT / 'cells' / f'{cell}.spice')}" for cell in CELLS]
    for node in nodes:
        expression = choice(levels, [solved[name][node] for name in names])
        lines.append(f".nodeset v({extracted_name(node, drawn)})={{{expression}}}")
    (folder / f"code{code}.spice").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", type=Path, default=ROOT / "benches/guesses")
    parser.add_argument("--work", type=Path, default=ROOT / "build/guesses")
    arguments = parser.parse_args()
    table = corners()
    codes = sorted({first_code(bench) for bench in VECTORS})
    jobs = [(name, code) for name in table for code in codes]
    arguments.work.mkdir(parents=True, exist_ok=True)
    def first(job):
        name, code = job
        old = previous(code, table[name]["vdd"], arguments.folder)
        values = solve(table[name], code, arguments.work, old) if old else None
        return values if values is not None else solve(table[name], code, arguments.work)

    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        results = list(pool.map(first, jobs))

        # A point that failed from no guess starts from a solved code of its corner, less the
        # cells whose input differs, whose guesses would contradict them.
        def retry(index):
            name, code = jobs[index]
            for (other_name, other_code), values in zip(jobs, results):
                if other_name == name and values is not None:
                    return solve(table[name], code, arguments.work, start(values, other_code, code))
            return None
        failed = [index for index, values in enumerate(results) if values is None]
        for index, values in zip(failed, pool.map(retry, failed)):
            if values is None:
                name, code = jobs[index]
                raise SystemExit(f"operating point at {name}, code {code} failed; see {arguments.work}/{name}_{code}/op.log")
            results[index] = values
    arguments.folder.mkdir(parents=True, exist_ok=True)
    for code in codes:
        solved = {name: values for (name, job_code), values in zip(jobs, results) if job_code == code}
        write(code, solved, table, arguments.folder)


if __name__ == "__main__":
    main()
