from pathlib import Path

import numpy as np
import pytest

from measure import rawfile

CASES = Path(__file__).parent / "cases" / "meas"


def test_ascii_case():
    waves = rawfile.read(CASES / "small_ascii.raw")
    assert list(waves) == ["time", "v(out)", "i(vavdd)"]
    assert waves["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert waves["v(out)"] == pytest.approx([0.5, 0.75, 1.0])
    assert waves["i(vavdd)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


def written(tmp_path, points=5):
    path = tmp_path / "case.raw"
    time = np.linspace(0, 1e-9, points)
    rawfile.write(path, {"time": time, "v(a)": np.sin(time * 1e9), "i(vx)": np.cos(time * 1e9)})
    return path


def test_binary_round_trip(tmp_path):
    waves = rawfile.read(written(tmp_path))
    assert list(waves) == ["time", "v(a)", "i(vx)"]
    assert waves["v(a)"][-1] == pytest.approx(np.sin(1.0))


def test_truncated_binary_fails(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_trailing_bytes_fail(tmp_path):
    path = written(tmp_path)
    path.write_bytes(path.read_bytes() + bytes(8))
    with pytest.raises(rawfile.RawFileError, match="beyond"):
        rawfile.read(path)


def edited(tmp_path, old, new):
    path = tmp_path / "edited.raw"
    path.write_bytes((CASES / "small_ascii.raw").read_bytes().replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 3", b"No. Points: 4", "values where"),
    (b"No. Points: 3", b"No. Points: 2", "values where"),
    (b"No. Points: 3\n", b"", "no. points"),
    (b"No. Variables: 3", b"No. Variables: 4", "lists 3 variables"),
    (b"Flags: real", b"Flags: complex", "only real"),
    (b"Date: none", b"Wibble: none", "unknown header"),
    (b"\t1\tv(OUT)", b"\t7\tv(OUT)", "bad variable"),
    (b"\t0.75\n", b"\t0.7x5\n", "0.7x5"),
    (b" 1\t1e-9", b" 5\t1e-9", "out of order"),
    (b"Values:", b"Valves:", "not a raw file"),
    (b"\t0.75\n", b"\tnan\n", "not finite"),
])
def test_garbled_ascii_fails(tmp_path, old, new, message):
    with pytest.raises(rawfile.RawFileError, match=message):
        rawfile.read(edited(tmp_path, old, new))


def test_repeated_name_is_left_out(tmp_path):
    path = edited(tmp_path, b"i(vavdd)", b"v(out)")
    assert list(rawfile.read(path)) == ["time"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "none.raw")
