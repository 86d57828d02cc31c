"""Reset test's result parser."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import reset  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_clean_reset_has_no_unknowns():
    assert reset.unknown_outputs(case("reset_clean.log")) == 0


def test_unreset_registers_are_counted():
    # trim and code left out of reset: six bits
    assert reset.unknown_outputs(case("reset_code_unknown.log")) == 6


def test_unreset_inner_register_is_counted():
    # q_sample left out of reset: eight bits that no output shows
    text = case("reset_q_sample_unknown.log")
    assert reset.unknown_outputs(text) == 0
    assert reset.unknown_registers(text) == 8


def test_missing_register_line_fails():
    with pytest.raises(reset.ReportError, match="unknown_registers"):
        reset.unknown_registers(case("reset_clean.log"))


@pytest.mark.parametrize("text", [
    "",
    "reset_tb: reset asserted, no clock edge, tm=1: 0 of 29 output bits unknown (0)\n",
    case("reset_clean.log").replace("unknown_outputs 0 of 29", "unknown_outputs x of 29"),
    case("reset_clean.log").replace("unknown_outputs 0 of 29", "unknown_outputs -1 of 29"),
    case("reset_clean.log").replace("unknown_outputs 0 of 29", "unknown_outputs 2 of 29"),
    case("reset_clean.log").replace("(00000000000000000000000000000)", "(000000000000000)"),
    case("reset_clean.log").replace("(00000000000000000000000000000)", "(0000000000000000000000000000x)"),
    case("reset_clean.log") + case("reset_code_unknown.log"),
], ids=["empty", "no-result", "not-a-number", "negative", "count-against-mask",
        "short-mask", "unknown-in-mask", "two-results"])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(reset.ReportError):
        reset.unknown_outputs(text)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        sys.argv = ["reset.py", str(tmp_path / "run")]
        reset.main()
    assert stop.value.code != 0
