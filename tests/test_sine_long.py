import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import sine_long  # noqa: E402
from model import equations  # noqa: E402

CASES = ROOT / "tests/cases/sine_long"
LONG_CODES = "benches/vectors/sine_long.codes"
SHORT_CODES = "benches/vectors/sine.codes"


def transistor(tmp_path, case, codes=LONG_CODES):
    """A copy of a transistor case with the post's command line, which names the project's code file."""
    folder = tmp_path / "transistor" / Path(case).name
    shutil.copytree(CASES / case, folder)
    (folder / "post.log.cmd").write_text(
        f"cd {ROOT} && bash -e -o pipefail -c 'python3 benches/post/sine.py --codes {codes} --rz xdut.xrz --skip 24'\n")
    return folder


def codes(path):
    return [int(line) for line in (ROOT / path).read_text().splitlines() if not line.startswith("#")]


def summary(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools/sine_long.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_gap_is_model_less_transistor(tmp_path):
    row = sine_long.pair(transistor(tmp_path, "transistor/tt"), CASES / "model/tt")
    assert row["gaps"]["sfdr_gap_db"] == pytest.approx(59.9 - 58.4)
    assert row["transistor"]["figures"] == {"output_sfdr_dbc": 58.1, "ideal_sfdr_dbc": 62.635273,
                                            "output_error_sfdr_dbc": 65.2, "sfdr_dbc": 58.4, "error_sfdr_dbc": 66.1}


def test_gap_keeps_its_sign_when_the_model_is_lower(tmp_path):
    row = sine_long.pair(transistor(tmp_path, "transistor/tt_sample_1"), CASES / "model/tt_sample_1")
    assert row["gaps"]["sfdr_gap_db"] == pytest.approx(57.2 - 58.95)
    assert row["gaps"]["error_sfdr_gap_db"] == pytest.approx(71.35 - 64.3)
    assert (row["corner"], row["sample"]) == ("tt", 1)


def test_table_prints_every_run_and_says_what_the_model_lacks(tmp_path):
    result = summary("--run", transistor(tmp_path, "transistor/tt"), CASES / "model/tt",
                     "--run", transistor(tmp_path, "transistor/tt_sample_1"), CASES / "model/tt_sample_1",
                     "--run", transistor(tmp_path, "transistor/slow"), CASES / "model/slow")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    nominal = next(line for line in lines if line.startswith("tt, no mismatch  "))
    assert nominal.split()[3:] == ["58.10", "62.64", "65.20", "58.40", "66.10", "59.90", "not", "given", "not", "given",
                                   "+1.50", "not", "given"]
    sample = next(line for line in lines if line.startswith("tt, sample 1  "))
    assert sample.split()[3:] == ["58.70", "62.64", "63.60", "58.95", "64.30", "57.20", "71.35", "70.80", "-1.75", "+7.05"]
    slow = next(line for line in lines if line.startswith("slow, no mismatch  "))
    assert slow.split()[-2:] == ["+0.75", "-1.50"]
    assert "The model prints no analog-error SFDR" in result.stdout
    assert "for these runs: tt, no mismatch. Those cells" in result.stdout


def test_rst_table_names_each_run_and_its_netlist(tmp_path):
    result = summary("--rst", "1111111", "2222222", "--run", transistor(tmp_path, "transistor/tt_sample_1"),
                     CASES / "model/tt_sample_1")
    assert result.returncode == 0, result.stderr
    assert ("   * - 1111111, tt, sample 1\n     - schematic blocks, rz_core extracted\n     - 58.70 dBc\n"
            "     - 62.64 dBc\n     - 63.60 dBc\n     - 58.95, 64.30 dBc") in result.stdout
    assert "   * - 2222222, tt, sample 1\n     - model\n     -\n     -\n     -\n     - 57.20, 71.35 dBc" in result.stdout
    assert "     - -1.75 dB SFDR, +7.05 dB analog error" in result.stdout


def test_long_codes_are_the_models_record_after_its_own_end():
    # the model's record, turned to start on the short sine's first code, after its last 24 codes
    long = codes(LONG_CODES)
    record, model = long[24:], list(equations.sine_codes(sine_long.RECORD, sine_long.CYCLES))
    assert any(record[turn:] + record[:turn] == model for turn in range(len(record)))
    assert long[:24] == record[-24:]
    assert long[0] == codes(SHORT_CODES)[0] == 19


# MISSING OR GARBLED INPUTS

@pytest.mark.parametrize("case, words", [
    ("broken/garbled/tt", "error_sfdr_dbc is '6b.1', not a number"),
    ("broken/nan/tt", "sfdr_dbc is 'nan', not a number"),
    ("broken/missing/tt", "gives no ideal_sfdr_dbc"),
    ("broken/no_output/tt", "gives no output_sfdr_dbc, output_error_sfdr_dbc"),
])
def test_bad_transistor_log_fails(tmp_path, case, words):
    result = summary("--run", transistor(tmp_path, case), CASES / "model/tt")
    assert result.returncode != 0
    assert words in result.stderr


def test_missing_run_fails(tmp_path):
    result = summary("--run", tmp_path / "transistor/tt", CASES / "model/tt")
    assert result.returncode != 0
    assert "is missing" in result.stderr


def test_run_without_its_log_fails(tmp_path):
    folder = transistor(tmp_path, "transistor/tt")
    (folder / "post.log").unlink()
    with pytest.raises(sine_long.SummaryError, match="post.log is missing"):
        sine_long.pair(folder, CASES / "model/tt")


def test_short_record_fails(tmp_path):
    with pytest.raises(sine_long.SummaryError, match="ran a 64-sample record, not 512"):
        sine_long.pair(transistor(tmp_path, "broken/short_record/tt", SHORT_CODES), CASES / "model/tt")


def test_model_on_another_record_fails(tmp_path):
    with pytest.raises(sine_long.SummaryError, match="4096-sample record"):
        sine_long.pair(transistor(tmp_path, "transistor/tt"), CASES / "broken/long_model/tt")


def test_model_at_another_seed_fails(tmp_path):
    with pytest.raises(sine_long.SummaryError, match="seed 2"):
        sine_long.pair(transistor(tmp_path, "transistor/tt_sample_1"), CASES / "broken/other_seed/tt_sample_1")


def test_runs_of_different_corners_fail(tmp_path):
    with pytest.raises(sine_long.SummaryError, match="not the same corner and sample"):
        sine_long.pair(transistor(tmp_path, "transistor/tt"), CASES / "model/slow")
