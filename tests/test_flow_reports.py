import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/flow"


def copy_reports(folder, report="route_drc.rpt", metrics="route.json"):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / report, reports / "5_route_drc.rpt")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    return reports, logs


def edited(folder, text):
    path = folder / "corners.rpt"
    path.write_text(text)
    return path


# SLACK

def test_worst_of_setup_and_hold_at_each_corner():
    # slow is limited by setup, fast by a negative hold slack
    assert run_flow.corner_slacks(CASES / "corners.rpt") == {"slow": pytest.approx(0.1273), "fast": pytest.approx(-0.0733)}


def test_corner_order_does_not_matter(tmp_path):
    text = (CASES / "corners.rpt").read_text()
    half = text.index("Corner: fast")
    swapped = edited(tmp_path, text[half:] + "\n" + text[:half])
    assert run_flow.corner_slacks(swapped) == {"slow": pytest.approx(0.1273), "fast": pytest.approx(-0.0733)}


def test_worst_group_in_any_row(tmp_path):
    text = (CASES / "corners.rpt").read_text()
    moved = text.replace("asynchronous                            1.8375", "asynchronous                           -0.5000")
    assert run_flow.corner_slacks(edited(tmp_path, moved))["slow"] == pytest.approx(-0.5)
    assert run_flow.corner_slacks(edited(tmp_path, moved))["fast"] == pytest.approx(-0.0733)


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(run_flow.ReportError, match="missing"):
        run_flow.corner_slacks(tmp_path / "6_corners.rpt")


def test_missing_corner_fails(tmp_path):
    text = (CASES / "corners.rpt").read_text()
    with pytest.raises(run_flow.ReportError, match="corner fast"):
        run_flow.corner_slacks(edited(tmp_path, text[:text.index("Corner: fast")]))


def test_empty_group_table_fails(tmp_path):
    text = (CASES / "corners.rpt").read_text()
    cut = text.replace("asynchronous                            0.2713\nclk                                    -0.0733\n", "")
    with pytest.raises(run_flow.ReportError, match="hold slack of corner fast"):
        run_flow.corner_slacks(edited(tmp_path, cut))


@pytest.mark.parametrize("garbled", ["clk                                     INF",
                                     "clk                                     0.12ns",
                                     "No paths found."])
def test_unread_line_fails(tmp_path, garbled):
    text = (CASES / "corners.rpt").read_text().replace("clk                                     1.0391", garbled)
    with pytest.raises(run_flow.ReportError, match="cannot read"):
        run_flow.corner_slacks(edited(tmp_path, text))


def test_repeated_check_fails(tmp_path):
    text = (CASES / "corners.rpt").read_text()
    with pytest.raises(run_flow.ReportError, match="twice"):
        run_flow.corner_slacks(edited(tmp_path, text + text))


# ROUTE VIOLATIONS

def test_violations_counted(tmp_path):
    assert run_flow.route_violations(*copy_reports(tmp_path)) == 2


def test_clean_route(tmp_path):
    reports, logs = copy_reports(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    assert run_flow.route_violations(reports, logs) == 0


def test_count_disagreeing_with_metric_fails(tmp_path):
    reports, logs = copy_reports(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 1}')
    with pytest.raises(run_flow.ReportError, match="lists 2 violations"):
        run_flow.route_violations(reports, logs)


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__wirelength": 1332}', '{"detailedroute__route__drc_errors": "2"}', "{"])
def test_bad_metric_fails(tmp_path, metrics):
    reports, logs = copy_reports(tmp_path)
    (logs / "5_2_route.json").write_text(metrics)
    with pytest.raises(run_flow.ReportError, match="5_2_route.json"):
        run_flow.route_violations(reports, logs)


def test_missing_route_report_fails(tmp_path):
    reports, logs = copy_reports(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(run_flow.ReportError, match="missing"):
        run_flow.route_violations(reports, logs)


def test_garbled_route_report_fails(tmp_path):
    reports, logs = copy_reports(tmp_path)
    (reports / "5_route_drc.rpt").write_text("violation type: Short\nsegmentation fault\n")
    with pytest.raises(run_flow.ReportError, match="cannot read"):
        run_flow.route_violations(reports, logs)
