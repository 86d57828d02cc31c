"""Slack and routing violations from the controller's flow reports."""

import re

CHECKS = {"setup": "max", "hold": "min"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^== (\S+) (\S+)\s*$", re.MULTILINE)
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Worst slack of each check and corner, as {"setup": {corner: ns}, "hold": {...}}."""
    header = re.match(r"\s*corners (.+)$", text, re.MULTILINE)
    if not header:
        raise ReportError("corner report has no 'corners' line")
    corners = header.group(1).split()
    if not corners:
        raise ReportError("corner report lists no corner")

    slacks = {check: {} for check in CHECKS}
    marks = list(SECTION.finditer(text))
    for index, mark in enumerate(marks):
        check, corner = mark.group(1), mark.group(2)
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        body = text[mark.end():end]
        where = f"section '{check} {corner}'"

        # Check the section against its path header
        if check not in CHECKS:
            raise ReportError(f"unknown check in {where}")
        if corner not in corners:
            raise ReportError(f"{where} names a corner missing from the header")
        if corner in slacks[check]:
            raise ReportError(f"{where} appears twice")
        path_types = PATH_TYPE.findall(body)
        path_corners = CORNER.findall(body)
        if path_types != [CHECKS[check]]:
            raise ReportError(f"{where} holds path types {path_types}, expected one '{CHECKS[check]}'")
        if path_corners != [corner]:
            raise ReportError(f"{where} holds corners {path_corners}, expected one '{corner}'")

        # Take its one slack
        found = SLACK.findall(body)
        if len(found) != 1:
            raise ReportError(f"{where} holds {len(found)} slack lines, expected 1")
        slacks[check][corner] = float(found[0])

    for check in CHECKS:
        missing = [corner for corner in corners if corner not in slacks[check]]
        if missing:
            raise ReportError(f"no {check} path for corner(s) {', '.join(missing)}")
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack over every corner, in ns."""
    slacks = corner_slacks(text)
    return min(slacks["setup"].values()), min(slacks["hold"].values())


def drc_count(report_text):
    """Violations listed in the detailed router's DRC report."""
    return len(VIOLATION.findall(report_text))


def router_count(log_text):
    """Violations that the detailed router counted on its last pass."""
    found = ROUTER_COUNT.findall(log_text)
    if not found:
        raise ReportError("detailed-routing log has no violation count")
    return int(found[-1])


def routing_violations(report_text, log_text):
    """Violations after detailed routing, with the report checked against the log."""
    listed = drc_count(report_text)
    counted = router_count(log_text)
    if listed != counted:
        raise ReportError(f"DRC report lists {listed} violations but the router counted {counted}")
    return listed
