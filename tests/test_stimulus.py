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


def test_band_writes_the_stripe_before_any_read():
    print("stimulus: band writes rows 12 to 15 as the diff bench does")
    cycles = stimulus.band_sequence()
    writes = [(c.word, c.data) for c in cycles if c.kind == "write"]
    assert writes == sorted(stimulus.stripe_words().items())
    assert [w for w, _ in writes] == list(range(24, 32))
    first_read = next(k for k, c in enumerate(cycles) if c.kind == "read")
    assert all(c.kind != "write" for c in cycles[first_read:])


def test_band_reads_both_values_in_both_columns_at_every_code():
    print("stimulus: band reads words 24, 25, 30 and 31 at each code from 7 down")
    cycles = stimulus.band_sequence()
    reads = [(c.trim, c.word, c.data, c.margin) for c in cycles if c.kind == "read"]
    expected = [(code, word, data, 0) for code in (7, 6, 5, 4, 3, 2, 1, 0)
                for word, data in ((24, 0xFF), (25, 0x00), (30, 0x00), (31, 0xFF))]
    assert reads == expected
    # Each read expects what the stripe wrote there
    words = stimulus.stripe_words()
    assert all(words[word] == data for _, word, data, _ in reads)


def test_band_runs_as_trim_does():
    print("stimulus: band keeps the period and step control of trim")
    cycles = stimulus.band_sequence()
    assert cycles.period_ns == stimulus.PERIOD_NS == 10.0 and cycles.launch_ns is None
    assert stimulus.STEP_CONTROL["band"] == (1000, 0.2)
    assert stimulus.LOOSE_TRTOL["band"] == 7
    text = stimulus.stimulus_text("band")
    assert ".options trtol=7\n.tran 10p 410n 0 1000p\n" in text
    # 32 reads switch to the tight trtol and back, except at the end of the run
    assert text.count("option trtol=0.2\n") == 32 and text.count("option trtol=7\n") == 31
    assert "r_clk src_clk clk 500\n" in text
