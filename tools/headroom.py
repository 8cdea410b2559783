#!/usr/bin/env python3
import argparse
import functools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import guesses  # noqa: E402
from measure import rawfile  # noqa: E402
from model import blocks  # noqa: E402

CODE = 255
CELL = "xt0"  # t0 is high at code 255, so its current goes to sum_p
CASCODE = "xcas"
ON_SWITCH, OFF_SWITCH = "xsw_p", "xsw_n"
DEVICES = (  # label, cell, instance
    ("source", "current_cell", "xsrc"),
    ("source cascode", "current_cell", "xcs"),
    ("switch", "current_cell", ON_SWITCH),
    ("first cascode", "cascode", "xc1_p"),
    ("second cascode", "cascode", "xc2_p"),
)
OTHER_VDD = {"tt": 2.97, "slow": 3.3, "fast": 3.3}  # V, the second avdd of each corner's full scale
TIGHT = 0.1  # V of Vds over Vdsat below which a device is named
RUNS_AT_ONCE = 3

# The guesses decks stop at reltol 1e-3, where full scale at fast and 3.3 V read 4.0051 or
# 4.0012 mA depending on the start. The later option overrides it, and every start then agrees.
RELTOL = 1e-6
GUESSES = ROOT / "benches/guesses"

# ngspice prints these when it finds no operating point. The devices then still hold stale
# values, which print as numbers or nan, so the log is checked before any value is read.
UNSOLVED = ("could not be simulated successfully", "simulation(s) aborted", "DC solution failed")


class HeadroomError(RuntimeError):
    pass


# NETLIST

def kit_device(text, instance):
    """The kit device of an instance line in a cell's netlist text."""
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0] == instance:
            names = [word for word in words[1:] if "=" not in word]
            if names:
                return names[-1]
    raise HeadroomError(f"no instance {instance} in the netlist")


def instance_path(cell, instance):
    return f"xdut.{CELL if cell == 'current_cell' else CASCODE}.{instance}"


@functools.cache
def netlist(cell):
    return (ROOT / "cells" / f"{cell}.spice").read_text()


def parameter(cell, instance, name):
    device = kit_device(netlist(cell), instance)
    return f"@n.{instance_path(cell, instance)}.n{device}[{name}]"


def load_copies():
    """Copies of rz_load's track resistors, each held at its load's voltage, as the steps bench reads them."""
    text = netlist("rz_load")
    lines = []
    for side in ("p", "n"):
        words = next((line.split() for line in text.splitlines() if line.startswith(f"xload_{side} ")), None)
        if words is None:
            raise HeadroomError(f"rz_load has no xload_{side}")
        lines += [f"eload_{side} load_{side} 0 xdut.x_{side} 0 1", f"vload_{side} load_{side} load_{side}r 0",
                  f"xload_{side} load_{side}r 0 0 {' '.join(words[4:])}"]
    return lines


def probes():
    names = ["v(xdut.sum_p)", "i(vload_p)", "i(vload_n)", parameter("current_cell", OFF_SWITCH, "ids")]
    for _, cell, instance in DEVICES:
        names += [parameter(cell, instance, name) for name in ("vds", "vdss", "ids")]
    return names


def deck(corner, nodesets, name="op"):
    text = guesses.deck(corner, CODE, nodesets)
    head, separator, _ = text.partition("\n.control\n")
    if not separator:
        raise HeadroomError("the guesses deck has no control block to replace")
    control = [".control", "op", *(f"print {probe}" for probe in probes()), f"write {name}.raw", ".endc", ".end"]
    return "\n".join([head, f".option reltol={RELTOL:g}", "", "* LOAD COPIES", *load_copies(), "", *control]) + "\n"


# FIGURES

def printed(text, names):
    try:
        return blocks.printed(text, names)
    except blocks.BlockRunError as error:
        raise HeadroomError(str(error)) from None


def margin(vds, vdss):
    """|Vds| less |Vdsat|. PSP gives both in the device's own sense, so they share a sign."""
    if vds * vdss <= 0:
        raise HeadroomError(f"Vds {vds:g} V and Vdsat {vdss:g} V differ in sign: the device conducts backwards")
    return abs(vds) - abs(vdss)


def figures(values):
    """sum_p, Vds less Vdsat by device label, and the differential full-scale current."""
    margins = {}
    for label, cell, instance in DEVICES:
        margins[label] = margin(values[parameter(cell, instance, "vds")], values[parameter(cell, instance, "vdss")])

    # A cell that steers to the wrong side or splits its current makes every figure meaningless.
    on = abs(values[parameter("current_cell", ON_SWITCH, "ids")])
    off = abs(values[parameter("current_cell", OFF_SWITCH, "ids")])
    if on <= 10 * off:
        raise HeadroomError(f"{CELL}'s current is not on sum_p: {on:g} A in {ON_SWITCH}, {off:g} A in {OFF_SWITCH}")

    full_scale = values["i(vload_p)"] - values["i(vload_n)"]
    if full_scale <= 0:
        raise HeadroomError(f"full scale at code {CODE} reads {full_scale:g} A")
    return {"sum_p": values["v(xdut.sum_p)"], "margins": margins, "full_scale": full_scale}


def change(high, low):
    """Full-scale change in percent from the higher avdd to the lower."""
    if high <= 0 or low <= 0:
        raise HeadroomError(f"full scale of {high:g} and {low:g} A")
    return (low / high - 1) * 100


# RUNS

def attempt(corner, folder, nodesets, name="op"):
    """Log of one operating-point run, or None where ngspice found no operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck(corner, nodesets, name))
    result = guesses.ngspice(folder, name)
    text = result.stdout + result.stderr
    if any(marker in text for marker in UNSOLVED):
        return None
    if result.returncode != 0:
        raise HeadroomError(f"ngspice exited {result.returncode}; see {folder}/{name}.log")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise HeadroomError(f"{errors[0]}; see {folder}/{name}.log")
    return text


def solution(path):
    nets = guesses.net_names()
    values = {}
    for name, value in rawfile.read(path).items():
        match = re.fullmatch(r"v\((xdut\.[^)#]+)\)", name)
        if match and match[1].split(".")[-1] in nets:
            values[match[1]] = float(value[0])
    return values


def point(corner, folder, starts):
    """Figures and node voltages of the first start that converges."""
    for index, nodesets in enumerate(starts, 1):
        text = attempt(corner, folder, nodesets, f"op{index}")
        if text is not None:
            return figures(printed(text, probes())), solution(folder / f"op{index}.raw")
    raise HeadroomError(f"no operating point at {corner['name']}; see the logs in {folder}")


def at_supply(corner, vdd):
    return dict(corner, name=f"{corner['name']} at avdd {vdd:g} V", vdd=vdd)


def run(table, work):
    missing = set(table) - set(OTHER_VDD)
    if missing:
        raise HeadroomError(f"no second avdd for {', '.join(sorted(missing))}")
    names = list(table)

    def nominal(name):
        corner = table[name]
        previous = guesses.previous(CODE, corner["vdd"], GUESSES)
        return point(corner, work / f"{name}_{corner['vdd']:g}", [previous, None] if previous else [None])

    # The generated guesses at the other avdd come from another corner, but they start the run
    # where the corner's own solution at its avdd did not (slow at 3.3 V ran 140 s to fail).
    def other(name, own):
        vdd = OTHER_VDD[name]
        previous = guesses.previous(CODE, vdd, GUESSES)
        starts = [previous, own, None] if previous else [own, None]
        return point(at_supply(table[name], vdd), work / f"{name}_{vdd:g}", starts)

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        first = list(pool.map(nominal, names))
        second = list(pool.map(other, names, [values for _, values in first]))

    rows = []
    for name, (own, _), (moved, _) in zip(names, first, second):
        vdd, other_vdd = table[name]["vdd"], OTHER_VDD[name]
        (high, high_current), (low, low_current) = sorted(
            [(vdd, own["full_scale"]), (other_vdd, moved["full_scale"])], reverse=True)
        rows.append({"corner": name, "vdd": vdd, "sum_p": own["sum_p"], "margins": own["margins"],
                     "full_scale": own["full_scale"], "other_vdd": other_vdd, "other_full_scale": moved["full_scale"],
                     "high": high, "low": low, "change": change(high_current, low_current)})
    return rows


# OUTPUT

def commit():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "cells"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "cells outside git"
    return f"cells of {head}" + (" with uncommitted changes" if changed else "")


def describe(corner):
    corner = guesses.corners()[corner]
    if corner["process"] == "tt":
        return f"tt ({corner['temp']} C)"
    return f"{corner['name']} ({corner['process']}, {corner['temp']} C)"


def text_table(rows):
    labels = [label for label, _, _ in DEVICES]
    header = ["corner", "sum_p V", *(f"{label} V" for label in labels), "full scale mA", "other avdd mA", "change"]
    lines = []
    for row in rows:
        lines.append([f"{row['corner']} {row['vdd']:g} V", f"{row['sum_p']:.3f}",
                      *(f"{row['margins'][label]:.3f}" for label in labels),
                      f"{row['full_scale'] * 1e3:.4f}", f"{row['other_full_scale'] * 1e3:.4f} at {row['other_vdd']:g} V",
                      f"{row['change']:+.2f}% from {row['high']:g} to {row['low']:g} V"])
    widths = [max(len(cells[index]) for cells in [header, *lines]) for index in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
                     for cells in [header, *lines])


def rst_table(rows):
    labels = [label for label, _, _ in DEVICES]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - sum_p",
             *(f"     - {label.capitalize()}" for label in labels), "     - Full scale", "     - Change with avdd"]
    for row in rows:
        lines += [f"   * - {describe(row['corner'])}", f"     - {row['sum_p']:.2f} V",
                  *(f"     - {row['margins'][label]:.2f} V" for label in labels),
                  f"     - {row['full_scale'] * 1e3:.3f} mA",
                  f"     - {row['change']:+.2f}% from {row['high']:g} V to {row['low']:g} V"]
    return "\n".join(lines)


def tight(rows):
    return [f"{row['corner']} {label} {value:.3f} V" + (" (triode)" if value < 0 else "")
            for row in rows for label, value in row["margins"].items() if value < TIGHT]


def main():
    parser = argparse.ArgumentParser(description="Headroom and full scale of dac_core at code 255 at each corner")
    parser.add_argument("--work", type=Path, default=ROOT / "build/headroom")
    parser.add_argument("--rst", action="store_true", help="also print the table as a reStructuredText list-table")
    arguments = parser.parse_args()

    try:
        rows = run(guesses.corners(), arguments.work)
    except HeadroomError as error:
        raise SystemExit(f"headroom: {error}")

    print(f"dac_core schematic, code {CODE}, {commit()}: sum_p, Vds less Vdsat of {CELL} (on side, p) and "
          f"{CASCODE} (p side), differential full scale from load copies")
    print(text_table(rows))
    names = tight(rows)
    print(f"less than {TIGHT:g} V over Vdsat: {', '.join(names) if names else 'none'}")
    if arguments.rst:
        print()
        print(rst_table(rows))


if __name__ == "__main__":
    main()
