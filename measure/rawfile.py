from pathlib import Path

import numpy as np

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option")


class RawFileError(ValueError):
    pass


def read(path):
    """Return {lower-case vector name: array}, the scale vector first."""
    data = Path(path).read_bytes()
    header, body, binary = split_header(data)
    names, points = parse_header(header)

    if binary:
        count = len(names) * points
        if len(body) < 8 * count:
            raise RawFileError(f"{path}: truncated, {len(body)} bytes of data for {points} points")
        if len(body) > 8 * count:
            raise RawFileError(f"{path}: {len(body) - 8 * count} bytes beyond the last point")
        table = np.frombuffer(body, dtype="<f8").reshape(points, len(names))
    else:
        table = parse_values(body.decode("ascii", errors="replace"), len(names), points, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: values that are not finite")

    # XSPICE bridges write one i(name) per port, so a repeated name is left
    # out and any use of it fails as missing.
    repeated = {name for name in names if names.count(name) > 1}
    vectors = np.ascontiguousarray(table.T)
    return {name: vectors[index] for index, name in enumerate(names) if name not in repeated}


def split_header(data):
    for marker, binary in ((b"Binary:\n", True), (b"Values:\n", False)):
        position = data.find(marker)
        if position >= 0:
            return data[:position].decode("ascii", errors="replace"), data[position + len(marker):], binary
    raise RawFileError("no Binary: or Values: line, so this is not a raw file")


def parse_header(text):
    lines = text.splitlines()
    fields = {}
    variables = None
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            variables = lines[number + 1:]
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"unknown header line {line!r}")
        fields[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawFileError(f"header has no {key!r} line")
    if variables is None:
        raise RawFileError("header has no Variables: line")
    flags = fields["flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawFileError(f"flags {fields['flags']!r}, only real data is read")

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError as error:
        raise RawFileError(f"bad count in header: {error}") from None
    if count < 1 or points < 1:
        raise RawFileError(f"header gives {count} variables and {points} points")

    names = []
    for line in variables:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise RawFileError(f"bad variable line {line!r}")
        names.append(parts[1].lower())
    if len(names) != count:
        raise RawFileError(f"header lists {len(names)} variables, not {count}")
    return names, points


def parse_values(text, count, points, path):
    tokens = text.split()
    if len(tokens) != points * (count + 1):
        raise RawFileError(f"{path}: {len(tokens)} values where {points} points of {count} need {points * (count + 1)}")
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(row[0] != str(index) for index, row in enumerate(rows)):
        raise RawFileError(f"{path}: point indices out of order")
    try:
        return rows[:, 1:].astype(float)
    except ValueError as error:
        raise RawFileError(f"{path}: {error}") from None


def write(path, vectors, title="hairzdac", plotname="Transient Analysis"):
    """Write a binary raw file; the first vector is the scale."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    kinds = ["time" if name == "time" else "current" if name.startswith("i(") else "voltage" for name in names]
    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode("ascii") + table.tobytes())
