from pathlib import Path

import pytest

from bedeit import flow_report
from bedeit.errors import MeasurementError
from bedeit.flow_report import CornerTiming

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


# OPENSTA LOG
def test_slow_corner_log():
    timing = flow_report.parse_sta_log(read("flow_sta_slow.log"))
    assert timing == CornerTiming(12.7817, 0.8245, 0, 0, 0)


def test_fast_corner_log():
    timing = flow_report.parse_sta_log(read("flow_sta_fast.log"))
    assert timing.setup_slack_ns == pytest.approx(14.9699)
    assert timing.hold_slack_ns == pytest.approx(0.0957)


@pytest.mark.parametrize("name", [
    "flow_sta_no_hold.log",
    "flow_sta_unconstrained.log",
    "flow_sta_garbled_count.log",
])
def test_bad_sta_log_is_refused(name):
    with pytest.raises(MeasurementError):
        flow_report.parse_sta_log(read(name))


def test_conflicting_slacks_are_refused():
    text = read("flow_sta_slow.log") + "worst slack max -1.2000\n"
    with pytest.raises(MeasurementError):
        flow_report.parse_sta_log(text)


def test_negative_slack_is_read():
    text = read("flow_sta_slow.log").replace("worst slack min 0.8245", "worst slack min -0.0312")
    assert flow_report.parse_sta_log(text).hold_slack_ns == pytest.approx(-0.0312)


# DETAILED ROUTE
def test_drc_report_from_a_routing_run():
    assert flow_report.parse_drc_report(read("flow_route_drc_two.rpt")) == 2


def test_clean_drc_report():
    assert flow_report.parse_drc_report(read("flow_route_drc_empty.rpt")) == 0


def test_garbled_drc_report_is_refused():
    with pytest.raises(MeasurementError):
        flow_report.parse_drc_report(read("flow_route_drc_garbled.rpt"))


def test_route_metrics():
    assert flow_report.parse_route_metrics(read("flow_route_metrics.json")) == (0, 0)


@pytest.mark.parametrize("text", [
    read("flow_route_metrics_no_antenna.json"),
    '{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": "0"}',
    "detailedroute__route__drc_errors 0",
    "",
])
def test_bad_route_metrics_are_refused(text):
    with pytest.raises(MeasurementError):
        flow_report.parse_route_metrics(text)


def test_report_and_metrics_agree():
    drc, antenna = flow_report.route_violations(read("flow_route_drc_two.rpt"), read("flow_route_metrics_two.json"))
    assert (drc, antenna) == (2, 0)


@pytest.mark.parametrize("report, metrics", [
    ("flow_route_drc_two.rpt", "flow_route_metrics.json"),
    ("flow_route_drc_empty.rpt", "flow_route_metrics_two.json"),
])
def test_report_and_metrics_disagree(report, metrics):
    with pytest.raises(MeasurementError):
        flow_report.route_violations(read(report), read(metrics))


# FIGURES
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_taken_in_either_order(order):
    timings = {"slow": CornerTiming(1.5, 0.8, 1, 0, 2), "fast": CornerTiming(4.0, 0.1, 0, 3, 0)}
    figures = flow_report.combine({corner: timings[corner] for corner in order}, drc=5, antenna=7)
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == 0.1
    assert figures["slew_violations"] == 1
    assert figures["capacitance_violations"] == 3
    assert figures["fanout_violations"] == 2
    assert figures["violations"] == 5 + 7 + 1 + 3 + 2


def test_no_corner_is_refused():
    with pytest.raises(MeasurementError):
        flow_report.combine({}, drc=0, antenna=0)


def test_missing_flow_prints_no_figure(tmp_path, capsys):
    library = tmp_path / "cells.lib"
    library.write_text("library (cells) { }\n")
    status = flow_report.main(["--work", str(tmp_path), "--slow-lib", str(library), "--fast-lib", str(library)])
    assert status == 1
    assert "=" not in capsys.readouterr().out
