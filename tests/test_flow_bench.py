from pathlib import Path

import pytest

from haytank.flow_bench import (
    FlowError,
    check_against_metrics,
    read_block,
    read_corner_slacks,
    read_metrics,
    read_route_violations,
    worst_slacks,
)

CASES = Path(__file__).parent / "cases"


def test_corner_slacks_read_exactly():
    slacks = read_corner_slacks(CASES / "flow_corners.rpt")
    assert slacks["slow"]["setup"] == pytest.approx(2.7874, abs=1e-9)
    assert slacks["slow"]["hold"] == pytest.approx(0.1616, abs=1e-9)
    assert slacks["fast"]["setup"] == pytest.approx(5.0610, abs=1e-9)
    assert slacks["fast"]["hold"] == pytest.approx(0.0791, abs=1e-9)


def test_worst_setup_slow_and_hold_fast():
    worst = worst_slacks(read_corner_slacks(CASES / "flow_corners.rpt"))
    assert worst["setup"] == pytest.approx(2.7874, abs=1e-9)
    assert worst["hold"] == pytest.approx(0.0791, abs=1e-9)


def test_worst_setup_fast_and_hold_slow():
    worst = worst_slacks(read_corner_slacks(CASES / "flow_corners_swapped.rpt"))
    assert worst["setup"] == pytest.approx(-0.5120, abs=1e-9)
    assert worst["hold"] == pytest.approx(-0.0300, abs=1e-9)


@pytest.mark.parametrize("name, message", [
    ("flow_missing.rpt", "missing"),
    ("flow_corners_no_fast.rpt", "no fast corner"),
    ("flow_corners_no_hold.rpt", "no hold slack for the fast corner"),
    ("flow_corners_garbled.rpt", "not a number"),
])
def test_bad_corner_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        read_corner_slacks(CASES / name)


@pytest.mark.parametrize("text", [
    "setup slack 1.0\ncorner slow\n",
    "corner slow\nsetup slack 1.0\nsetup slack 2.0\n",
    "corner slow\nsetup slack nan\n",
    "corner slow\nsetup slack\n",
    "corner slow\nworst slack max 1.0\n",
])
def test_garbled_corner_lines_fail(tmp_path, text):
    path = tmp_path / "6_corners.rpt"
    path.write_text(text)
    with pytest.raises(FlowError):
        read_corner_slacks(path)


def test_corner_report_agrees_with_metrics():
    worst = worst_slacks(read_corner_slacks(CASES / "flow_corners.rpt"))
    check_against_metrics(worst, read_metrics(CASES / "flow_report.json"), "flow_report.json")


def test_stale_corner_report_fails():
    worst = worst_slacks(read_corner_slacks(CASES / "flow_corners_swapped.rpt"))
    with pytest.raises(FlowError, match="differs"):
        check_against_metrics(worst, read_metrics(CASES / "flow_report.json"), "flow_report.json")


def test_metrics_without_hold_slack_fail():
    worst = worst_slacks(read_corner_slacks(CASES / "flow_corners.rpt"))
    with pytest.raises(FlowError, match="finish__timing__hold__ws"):
        check_against_metrics(worst, read_metrics(CASES / "flow_report_no_hold.json"), "flow_report_no_hold.json")


@pytest.mark.parametrize("name", ["flow_report_truncated.json", "flow_missing.json"])
def test_broken_metrics_fail(name):
    with pytest.raises(FlowError):
        read_metrics(CASES / name)


def test_route_violations_counted():
    assert read_route_violations(CASES / "flow_route_drc.rpt", CASES / "flow_route.json") == {"drc": 3, "antenna_nets": 0}
    assert read_route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_clean.json") == {
        "drc": 0, "antenna_nets": 0}
    assert read_route_violations(CASES / "flow_route_drc_clean.rpt", CASES / "flow_route_antenna.json") == {
        "drc": 0, "antenna_nets": 2}


@pytest.mark.parametrize("report, metrics, message", [
    ("flow_route_drc_clean.rpt", "flow_route.json", "lists 0 violations"),
    ("flow_route_drc.rpt", "flow_route_clean.json", "lists 3 violations"),
    ("flow_missing.rpt", "flow_route_clean.json", "missing"),
    ("flow_route_drc.rpt", "flow_route_garbled.json", "not a number"),
    ("flow_route_drc.rpt", "flow_report.json", "detailedroute__route__drc_errors"),
    ("flow_route_drc_clean.rpt", "flow_route_no_antenna.json", "detailedroute__antenna__violating__nets"),
])
def test_bad_route_reports_fail(report, metrics, message):
    with pytest.raises(FlowError, match=message):
        read_route_violations(CASES / report, CASES / metrics)


def test_block_figures():
    block = read_block(read_metrics(CASES / "flow_report.json"), "flow_report.json")
    assert block == {
        "die_area_um2": pytest.approx(28791.3),
        "core_area_um2": pytest.approx(25471.9),
        "cell_count": 1589,
        "cell_area_um2": 12034,
    }
