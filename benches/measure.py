#!/usr/bin/env python3
"""Figures of the macro benches, read from the waveforms that each deck writes."""

import argparse
import math
import os
import sys

import numpy as np

import stimulus


SLICES = 8


class MeasureError(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header starting with 'time'")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed sample: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, k] for k, name in enumerate(header)}


def column(data, name):
    try:
        return data[name]
    except KeyError:
        raise MeasureError(f"no column {name}") from None


def supply(data):
    return float(np.median(column(data, "v(vdd)")))


def crossings(t, v, level, rising, start=-math.inf, stop=math.inf):
    """Interpolated times in [start, stop) at which v passes level in one direction."""
    above = v > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for k in index:
        t0, t1, v0, v1 = t[k], t[k + 1], v[k], v[k + 1]
        time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= time < stop:
            times.append(time)
    return times


def first_crossing(t, v, level, rising, start, stop, what):
    found = crossings(t, v, level, rising, start, stop)
    if not found:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} of {what} between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return found[0]


def value_at(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time * 1e9:.2f} ns is outside the run")
    return float(np.interp(time, t, v))


def period_window(cycles, index):
    """Rising edge of period index and the end of the period that it starts."""
    period = cycles.period_ns * 1e-9
    rise = (index + 0.5) * period
    return rise, rise + period


def clock_edge(data, cycles, index, vdd):
    rise, _ = period_window(cycles, index)
    t = column(data, "time")
    return first_crossing(t, column(data, "v(clk)"), vdd / 2, True,
                          rise - 0.5e-9, rise + 1e-9, f"clk in period {index}")


def sae_rise(data, cycles, k, vdd, start=None):
    """Time of sae's half-swing rise in period k, searched from start."""
    rise, end = period_window(cycles, k)
    return first_crossing(column(data, "time"), column(data, "v(xmem.sae)"), vdd / 2, True,
                          rise if start is None else start, end, f"sae in period {k}")


def read_cycles(cycles):
    return [(k, c) for k, c in enumerate(cycles) if c.kind == "read"]


def func_errors(data, cycles):
    """Bit errors of the reads, plus every q that changes in a write after the first read."""
    t = column(data, "time")
    vdd = supply(data)
    read_errors = 0
    write_changes = 0
    seen_read = False
    for k, cycle in enumerate(cycles):
        rise, end = period_window(cycles, k)
        if cycle.kind == "read":
            seen_read = True
            # Sample just before clk falls
            sample = rise + cycles.period_ns * 0.5e-9 - 0.1e-9
            for bit in range(8):
                got = value_at(t, column(data, f"v(q{bit})"), sample) > vdd / 2
                if got != bool((cycle.data >> bit) & 1):
                    read_errors += 1
        elif cycle.kind == "write" and seen_read:
            window = (t >= rise) & (t < end)
            for bit in range(8):
                level = column(data, f"v(q{bit})")[window] > vdd / 2
                if level.size and np.any(level != level[0]):
                    write_changes += 1
    if not seen_read:
        raise MeasureError("the sequence has no read")
    return {"errors": read_errors + write_changes, "read_errors": read_errors,
            "write_changes": write_changes}


def q_edges(data, cycles):
    """(period, clock edge, q at half swing) of every q that toggles after the first read."""
    t = column(data, "time")
    vdd = supply(data)
    reads = read_cycles(cycles)
    if len(reads) < 2:
        raise MeasureError("access needs at least two reads")
    edges = []
    for (_, before), (k, cycle) in zip(reads, reads[1:]):
        edge = clock_edge(data, cycles, k, vdd)
        _, end = period_window(cycles, k)
        for bit in range(8):
            old, new = (before.data >> bit) & 1, (cycle.data >> bit) & 1
            if old == new:
                continue
            q = first_crossing(t, column(data, f"v(q{bit})"), vdd / 2, bool(new),
                               edge, end, f"q{bit} in period {k}")
            edges.append((k, edge, q))
    if not edges:
        raise MeasureError("no q toggles in the reads")
    return edges


def access_times(data, cycles):
    """Clock edge to q at half swing for every q that toggles after the first read."""
    return [q - edge for _, edge, q in q_edges(data, cycles)]


def sae_to_q(data, cycles):
    """q at half swing less sae's half-swing rise in the same read, for every toggling q."""
    vdd = supply(data)
    times = []
    for k, edge, q in q_edges(data, cycles):
        sae = sae_rise(data, cycles, k, vdd, start=edge)
        if not q > sae:
            raise MeasureError(f"q crosses {(sae - q) * 1e9:.3f} ns before sae in period {k}")
        times.append(q - sae)
    return times


def access_figures(data, cycles):
    times = access_times(data, cycles)
    figures = {"t_access_ns": max(times) * 1e9, "edges": len(times)}
    t = column(data, "time")
    vdd = supply(data)
    lows = []
    after = []
    for k, _ in read_cycles(cycles):
        rise, end = period_window(cycles, k)
        sae = sae_rise(data, cycles, k, vdd)
        wl_fall = first_crossing(t, column(data, "v(xmem.wl15)"), vdd / 2, False, rise, end,
                                 f"the fall of wl15 in period {k}")
        after.append(wl_fall - sae)
        window = (t >= rise) & (t < end)
        for line in ("bl0_0", "blb0_0", "bl1_0", "blb1_0"):
            lows.append(float(np.min(column(data, f"v(xmem.{line})")[window])))
    figures["wl_fall_after_sae_ns"] = max(after) * 1e9
    figures["v_bl_min"] = min(lows)
    figures["sae_to_q_ns"] = max(sae_to_q(data, cycles)) * 1e9
    return figures


def read_differentials(data, cycles, k, vdd):
    """V(dl) - V(dlb) of each slice at sae's half swing in one read, signed so
    that a correct read is positive."""
    t = column(data, "time")
    cycle = cycles[k]
    sae = sae_rise(data, cycles, k, vdd)
    values = []
    for bit in range(8):
        dl = value_at(t, column(data, f"v(xmem.xs{bit}.dl)"), sae)
        dlb = value_at(t, column(data, f"v(xmem.xs{bit}.dlb)"), sae)
        sign = 1.0 if (cycle.data >> bit) & 1 else -1.0
        values.append(((cycle.data >> bit) & 1, sign * (dl - dlb)))
    return values


def signed_differentials(data, cycles):
    vdd = supply(data)
    values = []
    for k, _ in read_cycles(cycles):
        values += read_differentials(data, cycles, k, vdd)
    if not values:
        raise MeasureError("the sequence has no read")
    return values


def diff_figures(data, cycles):
    values = signed_differentials(data, cycles)
    figures = {"dv_mv": min(v for _, v in values) * 1e3}
    for polarity in (0, 1):
        chosen = [v for p, v in values if p == polarity]
        if not chosen:
            raise MeasureError(f"no read of a {polarity}")
        figures[f"dv{polarity}_mv"] = min(chosen) * 1e3
    return figures


def trim_figures(data, cycles):
    t = column(data, "time")
    vdd = supply(data)
    wl = column(data, "v(xmem.wl15)")
    delays = {}
    after = {}
    figures = {}
    t50 = None
    for k, cycle in read_cycles(cycles):
        edge = clock_edge(data, cycles, k, vdd)
        _, end = period_window(cycles, k)
        sae = sae_rise(data, cycles, k, vdd, start=edge)
        if cycle.trim in delays:
            raise MeasureError(f"code {cycle.trim} is read twice")
        if cycle.word >> 1 != 15:
            raise MeasureError(f"the code-{cycle.trim} read must select row 15")
        delays[cycle.trim] = sae - edge
        worst = min(v for _, v in read_differentials(data, cycles, k, vdd))
        figures[f"dv_code{cycle.trim}_mv"] = worst * 1e3

        # Time the word line's end against sae
        # A code that fires before t50 ends the word line before it reaches half
        # swing, so its end is taken where the line turns back.
        window = (t >= edge) & (t < end)
        if not np.any(window):
            raise MeasureError(f"no sample in period {k}")
        peak = int(np.argmax(wl[window]))
        figures[f"wl_peak_code{cycle.trim}_mv"] = float(wl[window][peak]) * 1e3
        if wl[window][peak] > vdd / 2:
            wl_rise = first_crossing(t, wl, vdd / 2, True, edge, end, f"wl15 in period {k}")
            wl_end = first_crossing(t, wl, vdd / 2, False, wl_rise, end,
                                    f"the fall of wl15 in period {k}")
        else:
            wl_end = float(t[window][peak])
            if not np.any(wl[window][peak:] < wl[window][peak] / 2):
                raise MeasureError(f"wl15 does not fall in period {k}")
        after[cycle.trim] = wl_end - sae
        if cycle.trim == 7:
            t50 = first_crossing(t, wl, vdd / 2, True, edge, end, f"wl15 in period {k}") - edge
    if sorted(delays) != list(range(8)):
        raise MeasureError(f"codes read: {sorted(delays)}, not 0 to 7")
    figures.update({f"t_sae{code}_ns": delays[code] * 1e9 for code in range(8)})
    figures["monotonic"] = int(all(delays[c + 1] > delays[c] for c in range(7)))
    figures["slow_ratio"] = delays[7] / delays[4]
    figures["t50_ns"] = t50 * 1e9
    figures["fast_margin_ps"] = (t50 - delays[0]) * 1e12
    figures.update({f"wl_fall_after_sae_code{code}_ns": after[code] * 1e9 for code in range(8)})
    figures["wl_fall_after_sae_ns"] = max(after.values()) * 1e9
    figures["wl_fall_after_sae_min_ns"] = min(after.values()) * 1e9
    return figures


def read_energies(t, power, cycles):
    """Energy of power over each read cycle, the first read left out."""
    reads = read_cycles(cycles)[1:]
    if not reads:
        raise MeasureError("energy needs a read after the first")
    energies = []
    for k, _ in reads:
        rise, end = period_window(cycles, k)
        if end > t[-1]:
            raise MeasureError(f"period {k} runs past the end of the run")
        grid = np.linspace(rise, end, 4001)
        energies.append(float(np.trapezoid(np.interp(grid, t, power), grid)))
    return energies


def mean_read_energy(t, power, cycles):
    energies = read_energies(t, power, cycles)
    return sum(energies) / len(energies)


def bit_line_swings(data, cycles):
    """Largest drop below vdd of a selected and of an unselected bit line over the
    reads after the first, in every slice. a0 selects the column of each read."""
    t = column(data, "time")
    vdd = supply(data)
    reads = read_cycles(cycles)[1:]
    if not reads:
        raise MeasureError("the swings need a read after the first")
    swings = {True: [], False: []}
    for k, cycle in reads:
        rise, end = period_window(cycles, k)
        if end > t[-1]:
            raise MeasureError(f"period {k} runs past the end of the run")
        window = (t >= rise) & (t < end)
        for bit in range(SLICES):
            for side in (0, 1):
                for line in ("bl", "blb"):
                    low = float(np.min(column(data, f"v(xmem.{line}{side}_{bit})")[window]))
                    swings[side == (cycle.word & 1)].append(vdd - low)
    return {"bl_swing_selected_v": max(swings[True]),
            "bl_swing_unselected_v": max(swings[False])}


def energy_figures(data, cycles):
    """Mean energy from the vdd pin over a read cycle, the first read left out."""
    t = column(data, "time")
    power = column(data, "v(vdd)") * column(data, "i_vdd")
    energies = read_energies(t, power, cycles)
    figures = {"e_read_pj": sum(energies) / len(energies) * 1e12,
               "e_read_max_pj": max(energies) * 1e12}
    figures.update(bit_line_swings(data, cycles))
    return figures


BAND_READS_PER_CODE = 4


def band_figures(data, cycles):
    """Smallest signed stripe differential of each code over both data values in both
    columns, and the code's sae time from the clock edge."""
    vdd = supply(data)
    reads = {}
    for k, cycle in read_cycles(cycles):
        if cycle.margin:
            raise MeasureError(f"the read in period {k} has margin high")
        reads.setdefault(cycle.trim, []).append(k)

    # Check the reads of each code
    if sorted(reads) != list(range(8)):
        raise MeasureError(f"codes read: {sorted(reads)}, not 0 to 7")
    for code, periods in reads.items():
        if len(periods) != BAND_READS_PER_CODE:
            raise MeasureError(f"code {code} is read {len(periods)} times, "
                               f"not {BAND_READS_PER_CODE}")
        columns = {cycles[k].word & 1 for k in periods}
        if columns != {0, 1}:
            raise MeasureError(f"code {code} reads column {columns.pop()} only")

    # Take the worst slice of every read, by data value
    figures = {}
    for code in sorted(reads, reverse=True):
        worst = {0: [], 1: []}
        delays = []
        for k in reads[code]:
            edge = clock_edge(data, cycles, k, vdd)
            delays.append(sae_rise(data, cycles, k, vdd, start=edge) - edge)
            for polarity, value in read_differentials(data, cycles, k, vdd):
                worst[polarity].append(value)
        for polarity in (0, 1):
            if not worst[polarity]:
                raise MeasureError(f"code {code} has no read of a {polarity}")
        figures[f"dv_code{code}_mv"] = min(worst[0] + worst[1]) * 1e3
        figures[f"dv1_code{code}_mv"] = min(worst[1]) * 1e3
        figures[f"dv0_code{code}_mv"] = min(worst[0]) * 1e3
        # Report the latest sae of the four reads
        figures[f"t_sae{code}_ns"] = max(delays) * 1e9
    return figures


# The harness shows pages 1, 2 and 3 for two periods each once its phases are over,
# then blanks the page bits (benches/testmode_harness.sv)
PAGE_CYCLES = 2
REPORT_BITS = 11


def testmode_pages(data, vdd):
    """Report word of each page, sampled at the middle of the span that shows it."""
    t = column(data, "time")
    shown = (2 * (column(data, "v(page1)") > vdd / 2).astype(int)
             + (column(data, "v(page0)") > vdd / 2).astype(int))

    # Split the run into spans of one shown page
    change = np.nonzero(np.diff(shown))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(t) - 1]))

    # Keep the spans long enough to be a page, which drops the skew between the two bits
    period = stimulus.TESTMODE_PERIOD_NS * 1e-9
    shortest = (PAGE_CYCLES - 0.5) * period
    spans = {}
    for index, (first, last) in enumerate(zip(starts, ends)):
        page = int(shown[first])
        if page == 0 or t[last] - t[first] < shortest:
            continue
        if page in spans:
            raise MeasureError(f"page {page} shown twice, at {t[first] * 1e9:.0f} ns")
        if index == len(starts) - 1:
            raise MeasureError(f"page {page} still shown when the run ends")
        spans[page] = (t[first] + t[last]) / 2

    # Read each page in its order
    words = {}
    previous = -math.inf
    for page in (1, 2, 3):
        if page not in spans:
            raise MeasureError(f"page {page} is missing")
        sample = spans[page]
        if sample < previous:
            raise MeasureError(f"page {page} shown before page {page - 1}")
        previous = sample
        bits = [value_at(t, column(data, f"v(r{k})"), sample) > vdd / 2
                for k in range(REPORT_BITS)]
        words[page] = sum(int(b) << k for k, b in enumerate(bits))
    return words


def testmode_figures(data, cycles=None):
    words = testmode_pages(data, supply(data))
    status, errors, stripe = words[1], words[2], words[3]
    field = lambda value, low, width: (value >> low) & ((1 << width) - 1)
    return {
        "done": field(status, 10, 1),
        "none_failed": field(status, 9, 1),
        "guard_lost": field(status, 8, 1),
        "all_failed": field(status, 7, 1),
        "fail_repeats": field(status, 6, 1),
        "code": field(status, 3, 3),
        "fail_code": field(status, 0, 3),
        "errors_at_code": errors,
        "stripe_errors": field(stripe, 0, 7),
        "margin_dropped": field(stripe, 10, 1),
    }


BENCHES = {
    "func": func_errors,
    "func_hold": func_errors,
    "access": access_figures,
    "diff": diff_figures,
    "trim": trim_figures,
    "energy": energy_figures,
    "band": band_figures,
    "testmode": testmode_figures,
}


def measure(bench, folder):
    data = load(os.path.join(folder, f"{bench}.dat"))
    cycles = stimulus.SEQUENCES[bench]() if bench in stimulus.SEQUENCES else None
    return BENCHES[bench](data, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = measure(args.bench, args.dir)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
