"""Known-answer tests of the bench pin waveforms."""

import os
import sys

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
