"""Known-answer tests of the bench measurements."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import stimulus  # noqa: E402

VDD = 1.8
STEP = 10e-12


def ramp(t, start, v0, v1, edge=100e-12):
    return v0 + (v1 - v0) * np.clip((t - start) / edge, 0.0, 1.0)


def clock(t, cycles):
    v = np.zeros_like(t)
    for k in range(len(cycles)):
        rise, end = measure.period_window(cycles, k)
        v = np.where((t >= rise) & (t < end), ramp(t, rise, 0, VDD), v)
        v = np.where((t >= end), ramp(t, end, VDD, 0), v) if k == len(cycles) - 1 else v
    return v


def q_waves(t, cycles, delay=None):
    """Ideal q: each read sets q a fixed delay after its rising edge."""
    delay = delay or {}
    waves = {bit: np.zeros_like(t) for bit in range(8)}
    level = {bit: 0 for bit in range(8)}
    for k, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        rise, _ = measure.period_window(cycles, k)
        for bit in range(8):
            new = (cycle.data >> bit) & 1
            start = rise + 50e-12 + delay.get((k, bit), 1.0e-9) - 50e-12
            waves[bit] = np.where(t >= start, ramp(t, start, level[bit] * VDD, new * VDD),
                                  waves[bit])
            level[bit] = new
    return waves


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def base(cycles):
    t = np.arange(0, len(cycles) * cycles.period_ns * 1e-9, STEP)
    return t, {"time": t, "v(clk)": clock(t, cycles), "v(vdd)": np.full_like(t, VDD)}


def with_q(columns, t, cycles, delay=None):
    for bit, wave in q_waves(t, cycles, delay).items():
        columns[f"v(q{bit})"] = wave
    return columns


# func

def test_func_clean_memory_has_no_error(tmp_path):
    cycles = stimulus.func_sequence()
    t, columns = base(cycles)
    write(tmp_path / "func.dat", with_q(columns, t, cycles))
    assert measure.measure("func", tmp_path) == {"errors": 0, "read_errors": 0, "write_changes": 0}


def test_func_counts_a_wrong_bit_and_a_change_in_a_write(tmp_path):
    cycles = stimulus.func_sequence()
    t, columns = base(cycles)
    columns = with_q(columns, t, cycles)
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    rise, end = measure.period_window(cycles, reads[-1])
    flipped = columns["v(q3)"].copy()
    window = (t >= rise + 2e-9) & (t < end)
    flipped[window] = VDD - flipped[window]
    columns["v(q3)"] = flipped
    write_after_read = reads[0] + 1
    rise, end = measure.period_window(cycles, write_after_read)
    glitch = (t >= rise + 1e-9) & (t < rise + 2e-9)
    columns["v(q5)"] = np.where(glitch, VDD - columns["v(q5)"], columns["v(q5)"])
    write(tmp_path / "func.dat", columns)
    assert measure.measure("func", tmp_path) == {"errors": 2, "read_errors": 1, "write_changes": 1}


# access

def test_access_takes_the_worst_edge_in_either_order(tmp_path):
    cycles = stimulus.access_sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    for slow in ((reads[1], 2), (reads[2], 6)):
        t, columns = base(cycles)
        delay = {slow: 2.0e-9}
        write(tmp_path / "access.dat", with_extras(with_q(columns, t, cycles, delay), t, cycles))
        figures = measure.measure("access", tmp_path)
        assert figures["t_access_ns"] == pytest.approx(2.0 + 0.05 - 0.05, abs=0.02)
        assert figures["edges"] == 16
    times = measure.access_times(measure.load(tmp_path / "access.dat"), cycles)
    assert min(times) == pytest.approx(1.0e-9, abs=20e-12)


def test_access_fails_when_q_moves_the_wrong_way(tmp_path):
    cycles = stimulus.access_sequence()
    t, columns = base(cycles)
    columns = with_extras(with_q(columns, t, cycles), t, cycles)
    columns["v(q0)"] = VDD - columns["v(q0)"]
    write(tmp_path / "access.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.measure("access", tmp_path)


def with_extras(columns, t, cycles):
    """sae 0.8 ns and wl15 fall 1.0 ns after each read's edge; bit lines dip to 1.2 V."""
    sae = np.zeros_like(t)
    wl = np.zeros_like(t)
    bl = np.full_like(t, VDD)
    for k, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        rise, end = measure.period_window(cycles, k)
        on = (t >= rise) & (t < end)
        sae = np.where(on, ramp(t, rise + 0.75e-9, 0, VDD), sae)
        wl = np.where(on, ramp(t, rise + 0.3e-9, 0, VDD) - ramp(t, rise + 0.95e-9, 0, VDD), wl)
        bl = np.where(on, ramp(t, rise + 0.3e-9, VDD, 1.2, 0.7e-9), bl)
    columns["v(xmem.sae)"] = sae
    columns["v(xmem.wl15)"] = wl
    for line in ("bl0_0", "blb0_0", "bl1_0", "blb1_0"):
        columns[f"v(xmem.{line})"] = bl
    return columns


def test_access_prints_word_line_cut_and_bit_line_low(tmp_path):
    cycles = stimulus.access_sequence()
    t, columns = base(cycles)
    write(tmp_path / "access.dat", with_extras(with_q(columns, t, cycles), t, cycles))
    figures = measure.measure("access", tmp_path)
    assert figures["wl_fall_after_sae_ns"] == pytest.approx(0.2, abs=0.02)
    assert figures["v_bl_min"] == pytest.approx(1.2, abs=0.01)


def shift_sae(columns, t, cycles, k, shift):
    """Move sae's rise in period k later by shift."""
    rise, end = measure.period_window(cycles, k)
    on = (t >= rise) & (t < end)
    columns["v(xmem.sae)"] = np.where(on, ramp(t, rise + 0.75e-9 + shift, 0, VDD),
                                      columns["v(xmem.sae)"])
    return columns


def test_sae_to_q_takes_the_worst_edge_in_either_order(tmp_path):
    cycles = stimulus.access_sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    for slow in ((reads[1], 2), (reads[2], 6)):
        print(f"access: q{slow[1]} late in period {slow[0]}")
        t, columns = base(cycles)
        # sae at 0.8 ns, q at 1.05 ns and one q at 1.65 ns after the edge
        columns = with_extras(with_q(columns, t, cycles, {slow: 1.6e-9}), t, cycles)
        write(tmp_path / "access.dat", columns)
        figures = measure.measure("access", tmp_path)
        assert figures["sae_to_q_ns"] == pytest.approx(0.85, abs=0.01)


def test_sae_to_q_pairs_each_q_with_its_own_read(tmp_path):
    cycles = stimulus.access_sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    t, columns = base(cycles)
    # sae and every q 0.4 ns later in the last read: access grows, sae to q does not
    delay = {(reads[2], bit): 1.4e-9 for bit in range(8)}
    columns = shift_sae(with_extras(with_q(columns, t, cycles, delay), t, cycles),
                        t, cycles, reads[2], 0.4e-9)
    write(tmp_path / "access.dat", columns)
    figures = measure.measure("access", tmp_path)
    assert figures["t_access_ns"] == pytest.approx(1.4, abs=0.01)
    assert figures["sae_to_q_ns"] == pytest.approx(0.25, abs=0.01)


def test_sae_to_q_fails_when_q_leads_sae(tmp_path):
    cycles = stimulus.access_sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    t, columns = base(cycles)
    columns = shift_sae(with_extras(with_q(columns, t, cycles), t, cycles),
                        t, cycles, reads[1], 0.6e-9)
    write(tmp_path / "access.dat", columns)
    with pytest.raises(measure.MeasureError, match="before sae"):
        measure.measure("access", tmp_path)


# diff

def add_data_lines(columns, t, cycles, falling):
    """In each read, the data line of the zero side follows falling(rise, bit)."""
    for bit in range(8):
        dl = np.full_like(t, VDD)
        dlb = np.full_like(t, VDD)
        for k, cycle in enumerate(cycles):
            if cycle.kind != "read":
                continue
            rise, end = measure.period_window(cycles, k)
            on = (t >= rise) & (t < end)
            if (cycle.data >> bit) & 1:
                dlb = np.where(on, falling(rise, bit), dlb)
            else:
                dl = np.where(on, falling(rise, bit), dl)
        columns[f"v(xmem.xs{bit}.dl)"] = dl
        columns[f"v(xmem.xs{bit}.dlb)"] = dlb
    return columns


def diff_columns(cycles, margin):
    t, columns = base(cycles)
    columns["v(xmem.sae)"] = with_extras(dict(columns), t, cycles)["v(xmem.sae)"]
    return add_data_lines(columns, t, cycles, lambda rise, bit: ramp(
        t, rise + 0.2e-9, VDD, VDD - 2 * margin[bit], 1.2e-9))


def test_diff_is_signed_by_the_expected_data(tmp_path):
    cycles = stimulus.diff_sequence()
    margin = {bit: 0.3 + 0.01 * bit for bit in range(8)}
    write(tmp_path / "diff.dat", diff_columns(cycles, margin))
    figures = measure.measure("diff", tmp_path)
    # sae at 0.8 ns is halfway down a 1.2 ns ramp of twice the margin
    assert figures["dv_mv"] == pytest.approx(300, rel=0.01)
    assert figures["dv0_mv"] > 0 and figures["dv1_mv"] > 0


def test_diff_goes_negative_when_the_read_resolves_the_wrong_way(tmp_path):
    cycles = stimulus.diff_sequence()
    columns = diff_columns(cycles, {bit: 0.3 for bit in range(8)})
    columns["v(xmem.xs4.dl)"], columns["v(xmem.xs4.dlb)"] = (columns["v(xmem.xs4.dlb)"],
                                                              columns["v(xmem.xs4.dl)"])
    write(tmp_path / "diff.dat", columns)
    figures = measure.measure("diff", tmp_path)
    assert figures["dv_mv"] == pytest.approx(-300, rel=0.01)


# trim

def trim_columns(cycles, delays, t50, after=None):
    """sae at delays[code] and the word line at t50 from the edge, and the word line
    falling after[code] past sae (0.01 ns unless given), all at half swing."""
    after = after or {}
    t, columns = base(cycles)
    sae = np.zeros_like(t)
    wl = np.zeros_like(t)
    for k, cycle in enumerate(cycles):
        if cycle.kind != "read":
            continue
        rise, end = measure.period_window(cycles, k)
        edge = rise + 50e-12
        on = (t >= rise) & (t < end)
        fall = edge + delays[cycle.trim] + after.get(cycle.trim, 0.01e-9)
        sae = np.where(on, ramp(t, edge + delays[cycle.trim] - 50e-12, 0, VDD), sae)
        wl = np.where(on, ramp(t, edge + t50 - 50e-12, 0, VDD)
                      - ramp(t, fall - 50e-12, 0, VDD), wl)
    columns["v(xmem.sae)"] = sae
    columns["v(xmem.wl15)"] = wl
    # dl and dlb part 0.4 V/ns from the word line's half swing
    return add_data_lines(columns, t, cycles, lambda rise, bit: VDD - 0.4e9 * np.clip(
        t - (rise + 50e-12 + t50), 0, None))


def test_trim_known_line(tmp_path):
    cycles = stimulus.trim_sequence()
    delays = {c: (0.42 + 0.09 * c) * 1e-9 for c in range(8)}
    after = {c: 0.2e-9 for c in range(8)}
    write(tmp_path / "trim.dat", trim_columns(cycles, delays, 0.5e-9, after))
    figures = measure.measure("trim", tmp_path)
    assert figures["monotonic"] == 1
    assert figures["slow_ratio"] == pytest.approx(1.05 / 0.78, rel=0.01)
    assert figures["fast_margin_ps"] == pytest.approx(80, abs=5)
    assert figures["t_sae4_ns"] == pytest.approx(0.78, abs=0.01)
    # code 4 fires 0.28 ns after the half swing, code 0 0.08 ns before it
    assert figures["dv_code4_mv"] == pytest.approx(112, abs=3)
    assert figures["dv_code0_mv"] == pytest.approx(0, abs=1)


def test_trim_word_line_fall_by_code(tmp_path):
    cycles = stimulus.trim_sequence()
    delays = {c: (0.42 + 0.09 * c) * 1e-9 for c in range(8)}
    after = {c: (0.005 + 0.002 * c) * 1e-9 for c in range(8)}
    write(tmp_path / "trim.dat", trim_columns(cycles, delays, 0.3e-9, after))
    figures = measure.measure("trim", tmp_path)
    for code in range(8):
        assert figures[f"wl_fall_after_sae_code{code}_ns"] == pytest.approx(
            0.005 + 0.002 * code, abs=0.5e-3)
    assert figures["wl_fall_after_sae_ns"] == pytest.approx(0.019, abs=0.5e-3)
    assert figures["wl_fall_after_sae_min_ns"] == pytest.approx(0.005, abs=0.5e-3)


@pytest.mark.parametrize("late, early", [(7, 0), (0, 7), (4, 3)])
def test_trim_word_line_fall_takes_the_worst_code_in_either_order(tmp_path, late, early):
    print(f"trim: word line latest at code {late}, earliest at code {early}")
    cycles = stimulus.trim_sequence()
    delays = {c: (0.42 + 0.09 * c) * 1e-9 for c in range(8)}
    after = {c: 0.01e-9 for c in range(8)}
    after[late] = 0.06e-9
    after[early] = -0.03e-9
    write(tmp_path / "trim.dat", trim_columns(cycles, delays, 0.3e-9, after))
    figures = measure.measure("trim", tmp_path)
    assert figures["wl_fall_after_sae_ns"] == pytest.approx(0.06, abs=0.5e-3)
    assert figures["wl_fall_after_sae_min_ns"] == pytest.approx(-0.03, abs=0.5e-3)
    assert figures[f"wl_fall_after_sae_code{late}_ns"] == pytest.approx(0.06, abs=0.5e-3)


def test_trim_word_line_cut_before_half_swing(tmp_path):
    cycles = stimulus.trim_sequence()
    delays = {c: (0.42 + 0.09 * c) * 1e-9 for c in range(8)}
    columns = trim_columns(cycles, delays, 0.5e-9, {c: 0.2e-9 for c in range(8)})
    t = columns["time"]
    # Code 0 fires at 0.42 ns and its word line turns back at 0.3 of vdd, 0.03 ns earlier
    k = next(k for k, c in enumerate(cycles) if c.kind == "read" and c.trim == 0)
    rise, end = measure.period_window(cycles, k)
    edge = rise + 50e-12
    on = (t >= rise) & (t < end)
    columns["v(xmem.wl15)"] = np.where(on, ramp(t, edge + 0.24e-9, 0, 0.3 * VDD, 0.15e-9)
                                       - ramp(t, edge + 0.39e-9, 0, 0.3 * VDD, 0.1e-9),
                                       columns["v(xmem.wl15)"])
    write(tmp_path / "trim.dat", columns)
    figures = measure.measure("trim", tmp_path)
    assert figures["wl_peak_code0_mv"] == pytest.approx(300 * VDD, abs=10)
    assert figures["wl_fall_after_sae_code0_ns"] == pytest.approx(-0.03, abs=0.011)
    assert figures["wl_fall_after_sae_code4_ns"] == pytest.approx(0.2, abs=0.001)
    assert figures["wl_fall_after_sae_min_ns"] == pytest.approx(-0.03, abs=0.011)


def test_trim_fails_when_the_word_line_stays_high(tmp_path):
    cycles = stimulus.trim_sequence()
    delays = {c: (0.42 + 0.09 * c) * 1e-9 for c in range(8)}
    # Code 0 is read last, so its word line is still high when the run ends
    columns = trim_columns(cycles, delays, 0.3e-9, {0: 20e-9})
    write(tmp_path / "trim.dat", columns)
    with pytest.raises(measure.MeasureError, match="fall of wl15"):
        measure.measure("trim", tmp_path)


def test_trim_needs_the_word_line(tmp_path):
    cycles = stimulus.trim_sequence()
    delays = {c: (0.42 + 0.09 * c) * 1e-9 for c in range(8)}
    columns = trim_columns(cycles, delays, 0.3e-9)
    del columns["v(xmem.wl15)"]
    write(tmp_path / "trim.dat", columns)
    with pytest.raises(measure.MeasureError, match="wl15"):
        measure.measure("trim", tmp_path)


def test_trim_catches_swapped_codes(tmp_path):
    cycles = stimulus.trim_sequence()
    delays = {c: (0.42 + 0.09 * c) * 1e-9 for c in range(8)}
    delays[2], delays[4] = delays[4], delays[2]
    write(tmp_path / "trim.dat", trim_columns(cycles, delays, 0.3e-9))
    figures = measure.measure("trim", tmp_path)
    assert figures["monotonic"] == 0
    assert figures["fast_margin_ps"] == pytest.approx(-120, abs=5)


# energy

def test_energy_of_a_known_current(tmp_path):
    cycles = stimulus.energy_sequence()
    t, columns = base(cycles)
    current = np.full_like(t, 1e-3)
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    rise, _ = measure.period_window(cycles, reads[2])
    current[(t >= rise) & (t < rise + 5e-9)] = 3e-3
    columns["i_vdd"] = current
    write(tmp_path / "energy.dat", with_bit_lines(columns, t, cycles, {}))
    figures = measure.measure("energy", tmp_path)
    # 18 pJ a cycle, and one cycle of four carries 18 pJ more
    assert figures["e_read_pj"] == pytest.approx(18 + 18 / 4, rel=0.01)
    assert figures["e_read_max_pj"] == pytest.approx(36, rel=0.01)
    assert figures["bl_swing_selected_v"] == pytest.approx(0, abs=1e-9)


def with_bit_lines(columns, t, cycles, lows):
    """Every bit line at vdd but for lows[(period, slice, side, line)], the level it
    falls to in that read and recovers from before the period ends."""
    for bit in range(8):
        for side in (0, 1):
            for line in ("bl", "blb"):
                v = np.full_like(t, VDD)
                for (k, slice_, side_, line_), low in lows.items():
                    if (slice_, side_, line_) != (bit, side, line):
                        continue
                    rise, end = measure.period_window(cycles, k)
                    v = np.minimum(v, ramp(t, rise + 0.5e-9, VDD, low, 0.5e-9)
                                   + ramp(t, rise + 3e-9, 0, VDD - low, 0.5e-9))
                columns[f"v(xmem.{line}{side}_{bit})"] = v
    return columns


def energy_columns(cycles, lows):
    t, columns = base(cycles)
    columns["i_vdd"] = np.full_like(t, 1e-3)
    return with_bit_lines(columns, t, cycles, lows)


def test_bit_line_swings_by_selected_column_in_either_order(tmp_path):
    cycles = stimulus.energy_sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    # The measured reads select column 0 (word 10) and column 1 (word 21) in turn
    first_of = {side: next(k for k in reads[1:] if cycles[k].word & 1 == side) for side in (0, 1)}
    last_of = {side: [k for k in reads[1:] if cycles[k].word & 1 == side][-1] for side in (0, 1)}
    for deep, shallow in ((first_of, last_of), (last_of, first_of)):
        print(f"energy: deepest dips in periods {sorted(deep.values())}")
        lows = {}
        for side in (0, 1):
            # Selected lines fall to 1.3 and 1.0 V, the unselected line of the same read to 0.4 and 0.2 V
            lows[(shallow[side], 3, side, "bl")] = 1.3
            lows[(deep[side], 6, side, "blb")] = 1.0
            lows[(shallow[side], 2, 1 - side, "blb")] = 0.4
            lows[(deep[side], 5, 1 - side, "bl")] = 0.2
        write(tmp_path / "energy.dat", energy_columns(cycles, lows))
        figures = measure.measure("energy", tmp_path)
        assert figures["bl_swing_selected_v"] == pytest.approx(VDD - 1.0, abs=1e-6)
        assert figures["bl_swing_unselected_v"] == pytest.approx(VDD - 0.2, abs=1e-6)


def test_bit_line_swings_leave_out_the_first_read(tmp_path):
    cycles = stimulus.energy_sequence()
    reads = [k for k, c in enumerate(cycles) if c.kind == "read"]
    side = cycles[reads[0]].word & 1
    lows = {(reads[0], 0, side, "bl"): 0.0, (reads[1], 0, cycles[reads[1]].word & 1, "bl"): 1.5}
    write(tmp_path / "energy.dat", energy_columns(cycles, lows))
    figures = measure.measure("energy", tmp_path)
    assert figures["bl_swing_selected_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["bl_swing_unselected_v"] == pytest.approx(0, abs=1e-6)


def test_bit_line_swings_need_every_slice(tmp_path):
    cycles = stimulus.energy_sequence()
    columns = energy_columns(cycles, {})
    del columns["v(xmem.blb1_7)"]
    write(tmp_path / "energy.dat", columns)
    with pytest.raises(measure.MeasureError, match="blb1_7"):
        measure.measure("energy", tmp_path)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure("func", tmp_path)
    result = subprocess.run([sys.executable, os.path.join(BENCHES, "measure.py"), "trim",
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read" in result.stderr


@pytest.mark.parametrize("text", ["", "time v(clk)\n0 0\n", "time v(clk)\n0 0\n1e-9 nan\n",
                                  "time v(clk)\n0 0\n1e-9 x\n", "v(clk) time\n0 0\n1 1\n",
                                  "time v(clk)\n0 0 0\n1e-9 1 1\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "func.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.measure("func", tmp_path)


def test_missing_column_fails(tmp_path):
    cycles = stimulus.func_sequence()
    t, columns = base(cycles)
    columns = with_q(columns, t, cycles)
    del columns["v(q7)"]
    write(tmp_path / "func.dat", columns)
    with pytest.raises(measure.MeasureError):
        measure.measure("func", tmp_path)


def test_committed_stimulus_is_current():
    assert stimulus.main(["--check"]) == 0


# testmode

def paged_columns(pages, first_ns=560.0, blank_ns=3.0, lengths=None):
    """Pages shown in turn from first_ns, each for its length in periods, then blank."""
    period = stimulus.TESTMODE_PERIOD_NS * 1e-9
    lengths = lengths or {}
    spans = []
    start = first_ns * 1e-9
    for page in sorted(pages):
        length = lengths.get(page, measure.PAGE_CYCLES) * period
        spans.append((page, start, start + length))
        start += length
    t = np.arange(0, start + blank_ns * 1e-9, 0.5e-9)
    columns = {"time": t, "v(clk)": np.zeros_like(t), "v(vdd)": np.full_like(t, VDD)}
    page_of = np.zeros_like(t, dtype=int)
    for page, begin, end in spans:
        page_of[(t >= begin) & (t < end)] = page
    columns["v(page1)"] = np.where(page_of & 2, VDD, 0.0)
    columns["v(page0)"] = np.where(page_of & 1, VDD, 0.0)
    for bit in range(measure.REPORT_BITS):
        value = np.zeros_like(t)
        for page, word in pages.items():
            value = np.where((page_of == page) & bool((word >> bit) & 1), VDD, value)
        columns[f"v(r{bit})"] = value
    return columns


def test_testmode_decodes_each_field(tmp_path):
    print("testmode: every field of the three pages")
    status = (1 << 10) | (1 << 6) | (5 << 3) | 3
    write(tmp_path / "testmode.dat", paged_columns({1: status, 2: 0, 3: (1 << 10) | 9}))
    figures = measure.measure("testmode", tmp_path)
    assert figures == {"done": 1, "none_failed": 0, "guard_lost": 0, "all_failed": 0,
                       "fail_repeats": 1, "code": 5, "fail_code": 3, "errors_at_code": 0,
                       "stripe_errors": 9, "margin_dropped": 1}


def test_testmode_swapped_codes_read_back_swapped(tmp_path):
    print("testmode: code and fail_code swapped")
    status = (1 << 10) | (1 << 9) | (3 << 3) | 5
    write(tmp_path / "testmode.dat", paged_columns({1: status, 2: 255, 3: 0}))
    figures = measure.measure("testmode", tmp_path)
    assert (figures["code"], figures["fail_code"], figures["none_failed"]) == (3, 5, 1)
    assert figures["errors_at_code"] == 255


def test_testmode_finds_pages_wherever_they_start(tmp_path):
    print("testmode: pages found from the page bits, early and late")
    for first_ns in (300.0, 723.5):
        write(tmp_path / "testmode.dat", paged_columns({1: 6 << 3, 2: 17, 3: 2}, first_ns))
        figures = measure.measure("testmode", tmp_path)
        assert (figures["code"], figures["errors_at_code"], figures["stripe_errors"]) == (6, 17, 2)


@pytest.mark.parametrize("pages", [{1: 0, 2: 0}, {1: 0, 3: 0}, {2: 0, 3: 0}])
def test_testmode_missing_page_fails(tmp_path, pages):
    print(f"testmode: only pages {sorted(pages)} shown")
    write(tmp_path / "testmode.dat", paged_columns(pages))
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.measure("testmode", tmp_path)


def test_testmode_page_cut_short_fails(tmp_path):
    print("testmode: run ends while page 3 is shown")
    write(tmp_path / "testmode.dat", paged_columns({1: 0, 2: 0, 3: 0}, blank_ns=0.0))
    with pytest.raises(measure.MeasureError):
        measure.measure("testmode", tmp_path)


def test_testmode_glitch_is_not_a_page(tmp_path):
    print("testmode: a one-period flash of page 3 before page 1")
    write(tmp_path / "testmode.dat",
          paged_columns({1: 0, 2: 0, 3: 0}, lengths={1: 2, 2: 1, 3: 2}))
    with pytest.raises(measure.MeasureError, match="page 2 is missing"):
        measure.measure("testmode", tmp_path)


@pytest.mark.parametrize("text", ["", "time v(page1)\n", "time v(page1)\n0 1\n1 x\n"])
def test_testmode_garbled_file_fails(tmp_path, text):
    print(f"testmode: garbled file {text!r}")
    (tmp_path / "testmode.dat").write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.measure("testmode", tmp_path)


# wiring scale of the crossings

import scale_wiring  # noqa: E402


def test_scale_wiring_multiplies_only_wiring_capacitors():
    text = "Cw0 bl0 bl1 1e-15\nCw12 dl 0 2.5e-16\nC1 a b 1e-15\nxm1 a b c d nfet\n"
    scaled, count = scale_wiring.scale_text(text, 1.2)
    lines = scaled.splitlines()
    assert count == 2
    assert lines[0] == "Cw0 bl0 bl1 1.2e-15"
    assert lines[1] == "Cw12 dl 0 3e-16"
    assert lines[2:] == ["C1 a b 1e-15", "xm1 a b c d nfet"]


def test_scale_wiring_fails_without_wiring():
    with pytest.raises(scale_wiring.ScaleError):
        scale_wiring.scale_text("C1 a b 1e-15\n", 1.2)
