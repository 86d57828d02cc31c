"""Flow report parser: slack by corner and routing violations."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import flow_report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


SLOW_SETUP = case("flow_corner_checks_slow_setup.rpt")
FAST_SETUP = case("flow_corner_checks_fast_setup.rpt")


def test_slacks_by_corner():
    slacks = flow_report.corner_slacks(SLOW_SETUP)
    assert slacks == {"setup": {"slow": -2.1327, "fast": 0.2085},
                      "hold": {"slow": 0.8204, "fast": 0.2519}}


def test_slow_setup_and_fast_hold_are_worst():
    setup, hold = flow_report.worst_slacks(SLOW_SETUP)
    assert setup == pytest.approx(-2.1327, abs=1e-6)
    assert hold == pytest.approx(0.2519, abs=1e-6)


def test_fast_setup_and_slow_hold_are_worst():
    setup, hold = flow_report.worst_slacks(FAST_SETUP)
    assert setup == pytest.approx(-0.0312, abs=1e-6)
    assert hold == pytest.approx(0.0930, abs=1e-6)


def test_sections_in_any_order():
    head, *sections = SLOW_SETUP.split("\n== ")
    shuffled = "\n== ".join([head] + sections[::-1])
    assert flow_report.worst_slacks(shuffled) == flow_report.worst_slacks(SLOW_SETUP)


def without_section(text, title):
    head, *sections = text.split("\n== ")
    return "\n== ".join([head] + [part for part in sections if not part.startswith(title)])


@pytest.mark.parametrize("text", [
    "",
    SLOW_SETUP.replace("corners slow fast\n", ""),
    without_section(SLOW_SETUP, "hold fast"),
    without_section(SLOW_SETUP, "setup slow"),
    SLOW_SETUP.replace("-2.1327   slack (VIOLATED)", "   nan   slack (VIOLATED)"),
    SLOW_SETUP.replace("-2.1327   slack (VIOLATED)", "No paths found."),
    SLOW_SETUP.replace("Corner: fast", "Corner: slow"),
    SLOW_SETUP.replace("Path Type: min", "Path Type: max"),
    SLOW_SETUP.replace("== hold fast", "== hold typical"),
    SLOW_SETUP + "\n== setup slow\nPath Type: max\nCorner: slow\n  0.5000   slack (MET)\n",
], ids=["empty", "no-header", "missing-hold-corner", "missing-setup-corner", "not-a-number",
        "no-path", "wrong-corner", "swapped-check", "unknown-corner", "repeated-section"])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(text)


def test_routing_violations_counted():
    report = case("flow_route_drc.rpt")
    log = case("flow_route.log")
    assert flow_report.drc_count(report) == 17
    assert flow_report.router_count(log) == 17
    assert flow_report.routing_violations(report, log) == 17


def test_clean_route_has_no_violations():
    log = case("flow_route.log").replace("Number of violations = 17.", "Number of violations = 0.")
    assert flow_report.routing_violations("", log) == 0


def test_router_count_is_its_last_pass():
    log = case("flow_route.log")
    assert "Number of violations = 37." in log
    assert flow_report.router_count(log) == 17


@pytest.mark.parametrize("report, log", [
    ("", case("flow_route.log")),
    (case("flow_route_drc.rpt"), ""),
    (case("flow_route_drc.rpt"), case("flow_route.log").replace("Number of violations = 17.",
                                                                "Number of violations = three.")),
], ids=["report-empty-but-router-counted", "no-router-count", "garbled-count"])
def test_missing_or_disagreeing_routing_report_fails(report, log):
    with pytest.raises(flow_report.ReportError):
        flow_report.routing_violations(report, log)
