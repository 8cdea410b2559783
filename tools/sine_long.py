#!/usr/bin/env python3
import argparse
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = 512
CYCLES = 205
# the continuous output's spectrum, and the period areas that the model is compared on
TRANSISTOR = ("output_sfdr_dbc", "ideal_sfdr_dbc", "output_error_sfdr_dbc", "sfdr_dbc", "error_sfdr_dbc")
MODEL = ("sfdr_dbc",)
MODEL_ERROR = ("error_sfdr_dbc", "error_sfdr_no_reset_dbc")
NETLIST = "schematic blocks, rz_core extracted"

FIGURE = re.compile(r"(\w+)\s*=\s*(.*)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FOLDER = re.compile(r"(.+?)(?:_sample_(\d+))?")
MODEL_RECORD = re.compile(r"(\d+)-sample coherent record, (\d+) cycles")
MODEL_POINT = re.compile(r"block runs at (\S+) seed (\d+)")


class SummaryError(RuntimeError):
    pass


# RUN LOGS

def figures(path):
    """Every 'name = number' line of a run's log."""
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match[1], match[2].strip()
        if not NUMBER.fullmatch(text):
            raise SummaryError(f"{path} line {number}: {name} is {text!r}, not a number")
        if name in values:
            raise SummaryError(f"{path} line {number}: {name} is printed twice")
        values[name] = float(text)
    return values


def point(folder):
    """Corner and mismatch sample of a run folder, sample 0 for no mismatch."""
    if not folder.is_dir():
        raise SummaryError(f"run folder {folder} is missing")
    match = FOLDER.fullmatch(folder.name)
    return match[1], int(match[2] or 0)


def required(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise SummaryError(f"{path} gives no {', '.join(missing)}")
    return {name: values[name] for name in names}


def record_length(folder):
    """Samples in the transistor run's record: the post's code file less its skipped start-up codes."""
    path = folder / "post.log.cmd"
    if not path.is_file():
        raise SummaryError(f"{path} is missing")
    # the post runs under bash -c, so its own words are one quoted word
    words = [part for word in shlex.split(path.read_text()) for part in shlex.split(word)]
    try:
        origin = Path(words[words.index("cd") + 1])
        codes = origin / words[words.index("--codes") + 1]
        skip = int(words[words.index("--skip") + 1]) if "--skip" in words else 0
    except (ValueError, IndexError):
        raise SummaryError(f"{path} names no directory and code file") from None
    if not codes.is_file():
        raise SummaryError(f"code file {codes} of {folder} is missing")
    lines = [line for line in codes.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return len(lines) - skip


def transistor_run(folder):
    corner, sample = point(folder)
    length = record_length(folder)
    if length != RECORD:
        raise SummaryError(f"{folder} ran a {length}-sample record, not {RECORD}")
    path = folder / "post.log"
    return {"corner": corner, "sample": sample, "folder": folder,
            "figures": required(figures(path), TRANSISTOR, path)}


def model_run(folder):
    corner, sample = point(folder)
    path = folder / "command.log"
    values = figures(path)
    text = path.read_text()
    record, where = MODEL_RECORD.search(text), MODEL_POINT.search(text)
    if not record or not where:
        raise SummaryError(f"{path} does not say its record, corner and seed")
    if (int(record[1]), int(record[2])) != (RECORD, CYCLES):
        raise SummaryError(f"{path} is a {record[1]}-sample record of {record[2]} cycles, not {RECORD} of {CYCLES}")
    if (where[1], int(where[2])) != (corner, sample):
        raise SummaryError(f"{path} ran at {where[1]} seed {where[2]}, but its folder is {folder.name}")
    chosen = required(values, MODEL, path)
    chosen.update({name: values[name] for name in MODEL_ERROR if name in values})
    return {"corner": corner, "sample": sample, "folder": folder, "figures": chosen}


def pair(transistor_folder, model_folder):
    transistor, model = transistor_run(transistor_folder), model_run(model_folder)
    if (transistor["corner"], transistor["sample"]) != (model["corner"], model["sample"]):
        raise SummaryError(f"{transistor_folder} and {model_folder} are not the same corner and sample")
    own, other = transistor["figures"], model["figures"]
    gaps = {"sfdr_gap_db": other["sfdr_dbc"] - own["sfdr_dbc"]}
    if "error_sfdr_dbc" in other:
        gaps["error_sfdr_gap_db"] = other["error_sfdr_dbc"] - own["error_sfdr_dbc"]
    return {"corner": transistor["corner"], "sample": transistor["sample"], "transistor": transistor,
            "model": model, "gaps": gaps}


# TABLES

def describe(row):
    return f"{row['corner']}, " + (f"sample {row['sample']}" if row["sample"] else "no mismatch")


def cell(values, name, signed=False):
    if name not in values:
        return "not given"
    return f"{values[name]:+.2f}" if signed else f"{values[name]:.2f}"


HEADER = ["run", "SFDR", "ideal codes", "error SFDR", "area SFDR", "area error SFDR", "model SFDR",
          "model error SFDR", "model error SFDR no reset", "SFDR gap", "error SFDR gap"]


def text_table(rows):
    lines = []
    for row in rows:
        own, other, gaps = row["transistor"]["figures"], row["model"]["figures"], row["gaps"]
        lines.append([describe(row), cell(own, "output_sfdr_dbc"), cell(own, "ideal_sfdr_dbc"),
                      cell(own, "output_error_sfdr_dbc"), cell(own, "sfdr_dbc"), cell(own, "error_sfdr_dbc"),
                      cell(other, "sfdr_dbc"), cell(other, "error_sfdr_dbc"), cell(other, "error_sfdr_no_reset_dbc"),
                      cell(gaps, "sfdr_gap_db", True), cell(gaps, "error_sfdr_gap_db", True)])
    widths = [max(len(cells[index]) for cells in [HEADER, *lines]) for index in range(len(HEADER))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()
                     for cells in [HEADER, *lines])


def rst_table(rows, transistor_commit, model_commit):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - Netlist", "     - SFDR", "     - Ideal codes", "     - Analog-error SFDR",
             "     - Period areas: SFDR, analog error", "     - Analog-error SFDR without reset",
             "     - Gap, model less transistors, period areas"]
    for row in rows:
        own, other, gaps = row["transistor"]["figures"], row["model"]["figures"], row["gaps"]
        name = describe(row)
        error_gap = f", {cell(gaps, 'error_sfdr_gap_db', True)} dB analog error" if "error_sfdr_gap_db" in gaps else ""
        lines += [f"   * - {transistor_commit}, {name}", f"     - {NETLIST}", f"     - {own['output_sfdr_dbc']:.2f} dBc",
                  f"     - {own['ideal_sfdr_dbc']:.2f} dBc", f"     - {own['output_error_sfdr_dbc']:.2f} dBc",
                  f"     - {own['sfdr_dbc']:.2f}, {own['error_sfdr_dbc']:.2f} dBc", "     -", "     -"]
        lines += [f"   * - {model_commit}, {name}", "     - model", "     -", "     -", "     -",
                  f"     - {other['sfdr_dbc']:.2f}, {cell(other, 'error_sfdr_dbc')} dBc",
                  f"     - {cell(other, 'error_sfdr_no_reset_dbc')}", f"     - {gaps['sfdr_gap_db']:+.2f} dB SFDR{error_gap}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=f"Transistor and model SFDR of the {RECORD}-sample sine, side by side.")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("TRANSISTOR", "MODEL"), type=Path,
                        help="run folders of the sine_long and model_long benches at one corner and sample")
    parser.add_argument("--rst", nargs=2, metavar=("TRANSISTOR_COMMIT", "MODEL_COMMIT"),
                        help="also print the table as a reStructuredText list-table, naming the commits the runs "
                             "were made on (the run folders do not record them)")
    arguments = parser.parse_args()

    try:
        rows = [pair(transistor, model) for transistor, model in arguments.run]
    except SummaryError as error:
        raise SystemExit(f"sine_long: {error}")

    print(f"{RECORD}-sample sine, {CYCLES} cycles, in dBc; SFDR and error SFDR from the spectrum of the continuous "
          f"output, area figures and the model's from period areas; gaps are the model less the transistors' area "
          f"figures ({NETLIST})")
    print(text_table(rows))
    for row in rows:
        print(f"{describe(row)}: {row['transistor']['folder']}, {row['model']['folder']}")
    lacking = [describe(row) for row in rows if any(name not in row["model"]["figures"] for name in MODEL_ERROR)]
    if lacking:
        print(f"The model prints no analog-error SFDR ({', '.join(MODEL_ERROR)}) for these runs: {'; '.join(lacking)}. "
              "Those cells and the error SFDR gap are not given.")
    if arguments.rst:
        print()
        print(rst_table(rows, *arguments.rst))


if __name__ == "__main__":
    main()
