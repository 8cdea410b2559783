import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("rtl", "tb", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def run(copy, tmp_path, *options):
    return subprocess.run(["bash", str(copy / "tb" / "run_sequencer.sh"), *options, str(tmp_path / "out")],
                          capture_output=True, text=True)


def test_clean_sequencer_passes(tmp_path):
    result = run(project_copy(tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_reported_failures_exit_non_zero(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["git", "apply", "tests/faults/launch_gate_and.patch"], cwd=copy, check=True,
                   capture_output=True)
    result = run(copy, tmp_path)
    assert result.returncode == 1
    failures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and failures[0] != "failures = 0"


def test_missing_figure_exits_non_zero(tmp_path):
    copy = project_copy(tmp_path)
    bench = copy / "tb" / "sequencer_tb.sv"
    text = bench.read_text()
    assert text.count('$display("failures = %0d", failures);') == 1
    bench.write_text(text.replace('$display("failures = %0d", failures);', '$display("failure count %0d", failures);'))
    result = run(copy, tmp_path)
    assert result.returncode == 1
    assert "expected one 'failures = N' line" in result.stderr


def test_figures_mode_leaves_the_judgement_to_the_sign_off(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["git", "apply", "tests/faults/launch_gate_and.patch"], cwd=copy, check=True, capture_output=True)
    result = run(copy, tmp_path, "--figures")
    assert result.returncode == 0, result.stderr
    failures = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(failures) == 1 and failures[0] != "failures = 0"


def test_figures_mode_still_fails_on_a_missing_figure(tmp_path):
    copy = project_copy(tmp_path)
    bench = copy / "tb" / "sequencer_tb.sv"
    bench.write_text(bench.read_text().replace('$display("unknown_outputs = %0d"', '$display("unknown count %0d"'))
    result = run(copy, tmp_path, "--figures")
    assert result.returncode == 1
    assert "expected one 'unknown_outputs = N' line" in result.stderr
