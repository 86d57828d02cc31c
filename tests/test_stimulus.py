"""Known-answer tests of the bench pin waveforms."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import stimulus  # noqa: E402


def test_inputs_change_at_the_falling_edge():
    points = stimulus.pwl_points([0, 1, 1, 0], 10.0)
    assert points == [(0.0, 0), (10.0, 0), (10.0 + stimulus.EDGE_NS, 1),
                      (30.0, 1), (30.0 + stimulus.EDGE_NS, 0)]


def test_inputs_launched_after_the_rising_edge():
    # Period 7 ns: the rising edge of period k - 1 is at (k - 0.5) * 7 ns
    points = stimulus.pwl_points([0, 1, 1, 0], 7.0, launch_ns=0.5)
    assert points == [(0.0, 0), (4.0, 0), (4.0 + stimulus.EDGE_NS, 1),
                      (18.0, 1), (18.0 + stimulus.EDGE_NS, 0)]


def test_hold_variant_keeps_the_func_sequence():
    func = stimulus.func_sequence()
    hold = stimulus.func_hold_sequence()
    assert [(c.kind, c.word, c.data) for c in hold] == [(c.kind, c.word, c.data) for c in func]
    assert hold.period_ns == func.period_ns
    assert hold.launch_ns == stimulus.HOLD_LAUNCH_NS and func.launch_ns is None


def test_launch_lands_after_the_rising_edge():
    # Every input change of the hold variant falls in a clock's high phase
    hold = stimulus.func_hold_sequence()
    levels = [stimulus.pin_levels(c)["a0"] for c in hold]
    for time, _ in stimulus.pwl_points(levels, hold.period_ns, hold.launch_ns)[1::2]:
        phase = (time % hold.period_ns) / hold.period_ns
        assert 0.5 < phase < 1.0


def test_read_phases_open_before_each_read_and_close_at_its_fall():
    cycles = stimulus.trim_sequence()
    phases = stimulus.read_phases(cycles)
    assert len(phases) == 8
    # The first read is period 3 of 10 ns: clk rises at 35 ns and falls at 40 ns
    assert phases[0] == pytest.approx((35.0 - stimulus.READ_LEAD_NS, 40.0))
    assert phases[-1][1] == pytest.approx(len(cycles) * cycles.period_ns)


def test_phase_control_alternates_in_time_order():
    cycles = stimulus.trim_sequence()
    lines = stimulus.phase_control(cycles, 0.2, 7)
    stops = [float(line.split("= ")[1].rstrip("n")) for line in lines if line.startswith("stop")]
    values = [line for line in lines if line.startswith("option")]
    # No switch at the end of the run, so 8 reads give 15 switches
    assert len(stops) == len(values) == 15
    assert stops == sorted(stops) and stops[-1] < len(cycles) * cycles.period_ns
    assert values[0::2] == ["option trtol=0.2"] * 8 and values[1::2] == ["option trtol=7"] * 7
    assert lines.index("run") == len(stops) + 1 and lines.count("resume") == 15


def test_only_phased_benches_run_their_own_transient():
    for name in stimulus.SEQUENCES:
        text = stimulus.stimulus_text(name)
        assert ("\nrun\n" in text) == (name in stimulus.LOOSE_TRTOL)
        with open(os.path.join(HERE, "..", "benches", f"{name}.sp")) as handle:
            deck = handle.read()
        assert ("\nrun\n" in deck) != (name in stimulus.LOOSE_TRTOL)
