#!/usr/bin/env python3
"""Model parameters from block simulations, the model's access and March C-."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MODEL = os.path.join(ROOT, "rtl", "sram32x8_model.sv")
ACCESS_BENCH = os.path.join(ROOT, "benches", "model_access_tb.sv")
MARCH_BENCH = os.path.join(ROOT, "benches", "march_tb.sv")
MACRO = os.path.join(ROOT, "ip", "sram32x8.sp")

SLICES = 8
EDGE_NS = stimulus.EDGE_NS
SOURCE_OHMS = stimulus.SOURCE_OHMS
MAX_STEP_PS, TRTOL = stimulus.STEP_CONTROL["access"]
Q_LOAD = "20f"
DEFAULT_TRIM = stimulus.DEFAULT_TRIM

# Bit-line step of the charge method, volts
CAP_STEP_V = 0.2
# Bit-line differentials of the resolve fit, volts
RESOLVE_DV = (0.1, 0.4)
BISECTION_STEPS = 8
BISECTION_SPAN_V = 0.2

PINS = ("wl15", "sae", "pre_b", "sel0", "sel0_b", "sel1", "sel1_b", "wen", "din", "margin")
# Pins that idle high, so their first edge falls
IDLE_HIGH = ("pre_b", "sel0_b", "sel1_b")
LINES = ("bl0", "blb0", "bl1", "blb1", "flank_l", "flank_r")
NEIGHBOURS = ("flank_l", "blb0", "blb1", "bl1", "flank_r")

SLICE_PORTS = ("wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b sel0"
               " sel0_b sel1 sel1_b wen din sae margin q flank_l flank_r bl0 blb0 bl1 blb1 vdd 0")


class BenchError(Exception):
    pass


# Deck text

def pwl_source(name, node, initial, changes):
    """A source through the pins' source resistance that starts at initial and takes
    each (time_ns, level) of changes with a 100 ps edge."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        points += [(time, level), (time + EDGE_NS, new)]
        level = new
    pairs = " ".join(f"{t:g}n {v}" for t, v in points)
    return [f"v_{name} src_{name} 0 pwl({pairs})", f"r_{name} src_{name} {node} {SOURCE_OHMS}"]


def held(name, node, level):
    return [f"v_{name} src_{name} 0 {level}", f"r_{name} src_{name} {node} {SOURCE_OHMS}"]


def deck(title, body):
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".options trtol={TRTOL}", *body, ".end", ""])


def slice_supplies():
    return ["vdd vdd 0 {vdd}", "vload vload 0 {vdd}"]


def q_load(node="q", name="flop"):
    return [f"c_{name} {node} 0 {Q_LOAD}",
            f"x{name} 0 {node} 0 0 vload vload {name}_q sky130_fd_sc_hd__dfxtp_1"]


def control_block(commands):
    return [".control", "set wr_singlescale", "set wr_vecnames", *commands, "rusage", ".endc"]


def slice_instance(rows_off):
    """The extracted slice with the word lines in rows_off tied to the held wl_off rail,
    and its q load."""
    ports = re.sub(rows_off, "wl_off", SLICE_PORTS)
    return [f"xslice {ports} slice", *q_load()]


# Word lines other than wl15, or all of them
OTHER_ROWS = r"\bwl([0-9]|1[0-4])\b"
ALL_ROWS = r"\bwl([0-9]|1[0-5])\b"


def transient(name, names, stop_ns):
    """Save names, run to stop_ns with the access bench's step control, write name.dat."""
    return control_block([f"save {names}", f"tran 10p {stop_ns:g}n 0 {MAX_STEP_PS}p",
                          f"wrdata {name}.dat {names}"])


# Capacitance deck: every edge has its own 6 ns slot, charge taken over the 3 ns
# after the edge less the 3 ns before it
SETTLE_NS = 30.0
SLOT_NS = 6.0


def cap_schedule():
    """(source, kind, time_ns) of every edge, in order."""
    events = [("bl0", "closed"), ("bl0", "restore")]
    for pin in PINS:
        if pin in ("sel0", "sel0_b"):
            continue
        events += [(pin, "leave"), (pin, "return")]
    events += [("sel0", "leave"), ("sel0_b", "leave"), ("bl0", "open"), ("bl0", "restore"),
               ("sel0", "return"), ("sel0_b", "return")]
    return [(source, kind, SETTLE_NS + SLOT_NS * k) for k, (source, kind) in enumerate(events)]


def cap_deck():
    vdd = "{vdd}"
    schedule = cap_schedule()
    changes = {}
    for source, kind, time in schedule:
        if source == "bl0":
            level = vdd if kind == "restore" else f"{{vdd-{CAP_STEP_V}}}"
            changes.setdefault("bl0", []).append((time, level))
        else:
            high = source in IDLE_HIGH
            leaving = kind == "leave"
            changes.setdefault(source, []).append((time, "0" if high == leaving else vdd))

    body = slice_supplies()
    for line in LINES:
        body += pwl_source(line, line, vdd, changes.get(line, []))

    # Precharge the data lines and latch nodes before the first slot
    body += pwl_source("pre_b", "pre_b", "0", [(2.0, vdd)] + changes["pre_b"])
    for pin in PINS:
        if pin != "pre_b":
            body += pwl_source(pin, pin, vdd if pin in IDLE_HIGH else "0", changes.get(pin, []))
    body += held("wl_off", "wl_off", "0")
    body += slice_instance(OTHER_ROWS)

    stop = schedule[-1][2] + SLOT_NS
    sources = " ".join(f"i(v_{name})" for name in (*LINES, *PINS))
    body += transient("cap", sources, stop)
    return deck("sram32x8 model: slice capacitances by charge", body)


def window_charge(t, i, start, stop):
    """Integral of i over [start, stop] of a piecewise-linear waveform."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"charge window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def step_charge(t, i, edge):
    """Charge through a source over 3 ns after an edge, less the 3 ns before it."""
    half = SLOT_NS / 2 * 1e-9
    lead = 0.05e-9
    return window_charge(t, i, edge - lead, edge - lead + half) - \
        window_charge(t, i, edge - lead - half, edge - lead)


def cap_figures(data, vdd):
    """C of the bit line, its neighbours, the sense path and the slice's pins, in fF."""
    t = measure.column(data, "time")
    current = {name: measure.column(data, f"i(v_{name})") for name in (*LINES, *PINS)}
    edges = {}
    for source, kind, time in cap_schedule():
        edges.setdefault(source, {})[kind] = time * 1e-9

    # A source that lowers its line takes the charge in, and one that holds a
    # coupled line gives its share out
    figures = {}
    closed = {name: step_charge(t, current[name], edges["bl0"]["closed"]) / CAP_STEP_V * 1e15
              for name in LINES}
    figures["c_total_ff"] = closed["bl0"]
    neighbours = {name: -closed[name] for name in NEIGHBOURS}
    figures["c_bl_ff"] = figures["c_total_ff"] - sum(neighbours.values())
    figures["c_blbl_ff"] = max(neighbours["flank_l"], neighbours["blb0"])
    opened = step_charge(t, current["bl0"], edges["bl0"]["open"]) / CAP_STEP_V * 1e15
    figures["c_sa_ff"] = opened - figures["c_total_ff"]

    # A rising pin takes charge from its source, so its current is negative
    for pin in PINS:
        values = []
        for kind, time in edges[pin].items():
            rising = (pin in IDLE_HIGH) != (kind == "leave")
            charge = step_charge(t, current[pin], time)
            values.append((-charge if rising else charge) / vdd * 1e15)
        figures[f"c_pin_{pin}_ff"] = sum(values) / len(values)

    for name, value in figures.items():
        if not value > 0:
            raise MeasureError(f"{name} is {value:.4g}, not a positive capacitance")
    return figures


# Cell read current: write a 0 into row 15, column 0, through the bit lines,
# then read it with bl0 held at vdd
RCELL_WRITE_NS = (3.0, 4.0, 6.0, 7.0)
RCELL_READ_NS = 9.0
RCELL_SAMPLE_NS = 11.5
RCELL_LEAK_NS = 8.9


def rcell_deck():
    vdd = "{vdd}"
    bl_low, wl_on, wl_off, bl_high = RCELL_WRITE_NS
    body = slice_supplies()
    body += pwl_source("bl0", "bl0", vdd, [(bl_low, "0"), (bl_high, vdd)])
    for line in LINES[1:]:
        body += held(line, line, vdd)
    body += pwl_source("pre_b", "pre_b", "0", [(2.0, vdd)])
    body += pwl_source("wl15", "wl15", "0", [(wl_on, vdd), (wl_off, "0"), (RCELL_READ_NS, vdd)])
    for pin in PINS[1:]:
        if pin != "pre_b":
            body += held(pin, pin, vdd if pin in IDLE_HIGH else "0")
    body += held("wl_off", "wl_off", "0")
    body += slice_instance(OTHER_ROWS)
    names = "v(vdd) v(bl0) i(v_bl0) v(wl15) v(xslice.xcell0_15_q)"
    body += transient("rcell", names, RCELL_SAMPLE_NS + 0.5)
    return deck("sram32x8 model: cell read resistance", body)


def rcell_figures(data, vdd):
    t = measure.column(data, "time")
    stored = measure.value_at(t, measure.column(data, "v(xslice.xcell0_15_q)"), RCELL_READ_NS * 1e-9)
    if stored > vdd / 2:
        raise MeasureError(f"the write left {stored:.3f} V on the cell's bl0 node, not a 0")
    line = measure.value_at(t, measure.column(data, "v(bl0)"), RCELL_SAMPLE_NS * 1e-9)
    current = measure.column(data, "i(v_bl0)")
    # The cell draws current out of the source, which ngspice counts as negative
    drawn = measure.value_at(t, current, RCELL_LEAK_NS * 1e-9) - \
        measure.value_at(t, current, RCELL_SAMPLE_NS * 1e-9)
    if not drawn > 0:
        raise MeasureError(f"the cell draws {drawn:.4g} A from bl0")
    return {"r_cell_static_kohm": line / drawn / 1e3}


# Read discharge: write a 0 into row 15, column 0, through the write driver, then read
# it with the mux open and the word line's own edge from the front end
DISCHARGE_WRITE_NS = (2.5, 3.0, 6.0, 6.5)
DISCHARGE_PRECHARGE_NS = (7.0, 11.0)
DISCHARGE_READ_NS = 12.0
DISCHARGE_STOP_NS = 16.0
# Share of vdd on the data lines at which the discharge is fitted, near the default
# code's differential
SIGNAL_SHARE = 0.125


def discharge_deck(wl_rise_ns):
    vdd = "{vdd}"
    wen_on, wl_on, wl_off, wen_off = DISCHARGE_WRITE_NS
    precharge_on, precharge_off = DISCHARGE_PRECHARGE_NS
    # A linear ramp covers its 10 to 90 % rise in 0.8 of its length
    ramp_ns = wl_rise_ns / 0.8
    body = slice_supplies()
    body += held("flank_l", "flank_l", vdd)
    body += held("flank_r", "flank_r", vdd)
    body += pwl_source("pre_b", "pre_b", "0",
                       [(2.0, vdd), (precharge_on, "0"), (precharge_off, vdd)])
    body += pwl_source("wen", "wen", "0", [(wen_on, vdd), (wen_off, "0")])
    body += [f"v_wl15 src_wl15 0 pwl(0 0 {wl_on:g}n 0 {wl_on + EDGE_NS:g}n {vdd} "
             f"{wl_off:g}n {vdd} {wl_off + EDGE_NS:g}n 0 {DISCHARGE_READ_NS:g}n 0 "
             f"{DISCHARGE_READ_NS + ramp_ns:.4g}n {vdd})",
             f"r_wl15 src_wl15 wl15 {SOURCE_OHMS}"]
    body += held("sel0", "sel0", vdd)
    body += held("sel0_b", "sel0_b", "0")
    body += held("sel1", "sel1", "0")
    body += held("sel1_b", "sel1_b", vdd)
    for pin in ("din", "sae", "margin"):
        body += held(pin, pin, "0")
    body += held("wl_off", "wl_off", "0")
    body += slice_instance(OTHER_ROWS)
    names = "v(vdd) v(wl15) v(xslice.dl) v(xslice.dlb) v(xslice.xcell0_15_q)"
    body += transient("discharge", names, DISCHARGE_STOP_NS)
    return deck("sram32x8 model: read discharge on the data lines", body)


def discharge_resistance(t, wl, dl, dlb, vdd, c_line_ff, start):
    """Read resistance, kohm, of the RC discharge that brings V(dlb) - V(dl) to
    SIGNAL_SHARE of vdd in the time it takes from the word line's half swing."""
    wl_half = measure.first_crossing(t, wl, vdd / 2, True, start, t[-1],
                                     "the read's word-line rise")
    reached = measure.first_crossing(t, dlb - dl, SIGNAL_SHARE * vdd, True, wl_half, t[-1],
                                     "the read's data-line differential")
    tau = (reached - wl_half) / -math.log(1.0 - SIGNAL_SHARE)
    return tau / (c_line_ff * 1e-15) / 1e3


def discharge_figures(data, vdd, c_line_ff):
    t = measure.column(data, "time")
    stored = measure.value_at(t, measure.column(data, "v(xslice.xcell0_15_q)"),
                              (DISCHARGE_READ_NS - 0.1) * 1e-9)
    if stored > vdd / 2:
        raise MeasureError(f"the write left {stored:.3f} V on the cell's bl0 node, not a 0")
    r = discharge_resistance(t, measure.column(data, "v(wl15)"), measure.column(data, "v(xslice.dl)"),
                             measure.column(data, "v(xslice.dlb)"), vdd, c_line_ff,
                             (DISCHARGE_READ_NS - 0.1) * 1e-9)
    return {"r_cell_kohm": r}


# Thresholds by bisection, as benches/margin.sp, with margin low and high
THRESHOLD_CASES = (("low", 0, 0), ("one", 1, 1), ("zero", 1, 0))
# Known answers with equal data lines and margin high: (name, din, q expected)
SIGN_CASES = (("one", 1, 0), ("zero", 0, 1))


def threshold_deck():
    vdd = "{vdd}"
    body = [".param dv=0", ".param margin_on=0", ".param din_on=0", *slice_supplies()]
    body += pwl_source("pre_b", "pre_b", "0", [(2.0, vdd)])
    body += held("sel0", "sel0", vdd)
    body += held("sel0_b", "sel0_b", "0")
    body += held("sel1", "sel1", "0")
    body += held("sel1_b", "sel1_b", vdd)
    body += held("wen", "wen", "0")
    body += held("din", "din", "{din_on*vdd}")
    body += held("margin", "margin", "{margin_on*vdd}")
    body += pwl_source("sae", "sae", "0", [(3.2, vdd)])
    body += held("wl_off", "wl_off", "0")
    body += pwl_source("bl0", "bl0", vdd, [(2.2, "{vdd-max(0,-dv)}")])
    body += pwl_source("blb0", "blb0", vdd, [(2.2, "{vdd-max(0,dv)}")])
    for line in ("bl1", "blb1", "flank_l", "flank_r"):
        body += held(line, line, vdd)
    body += slice_instance(ALL_ROWS)

    lines = [".control", "save v(q) v(vdd)"]
    for name, margin_on, din_on in THRESHOLD_CASES:
        lines += [f"alterparam margin_on = {margin_on}", f"alterparam din_on = {din_on}",
                  f"set low = {-BISECTION_SPAN_V}", f"set high = {BISECTION_SPAN_V}",
                  f"repeat {BISECTION_STEPS}",
                  "  let middle = ($low + $high) / 2",
                  "  set middle = \"$&middle\"",
                  "  alterparam dv = $middle",
                  "  reset",
                  f"  tran 10p 4.6n 0 {MAX_STEP_PS}p",
                  "  meas tran q_end find v(q) at=4.5n",
                  "  meas tran supply find v(vdd) at=4.5n",
                  "  if q_end > supply / 2",
                  "    set high = $middle",
                  "  else",
                  "    set low = $middle",
                  "  end",
                  f"  echo \"bisection {name} $middle $&q_end $&supply\"",
                  "end"]

    # Read equal data lines against each bit
    for name, din_on, _ in SIGN_CASES:
        lines += ["alterparam margin_on = 1", f"alterparam din_on = {din_on}", "alterparam dv = 0",
                  "reset", f"tran 10p 4.6n 0 {MAX_STEP_PS}p",
                  "meas tran q_end find v(q) at=4.5n",
                  "meas tran supply find v(vdd) at=4.5n",
                  f"echo \"sign {name} $&q_end $&supply\""]
    lines += ["rusage", ".endc"]
    return deck("sram32x8 model: amplifier thresholds by bisection", body + lines)


def bisection_threshold(steps, span=BISECTION_SPAN_V):
    """Threshold in mV from the (dv, q, supply) of each bisection step, which must
    follow the interval that the earlier steps leave."""
    if not steps:
        raise MeasureError("no bisection step")
    low, high = -span, span
    for dv, q, supply in steps:
        # ngspice keeps the midpoint as a string of six digits
        middle = (low + high) / 2
        if abs(dv - middle) > 1e-5:
            raise MeasureError(f"a step took {dv} V where the bisection stood at {middle} V")
        if q > supply / 2:
            high = dv
        else:
            low = dv
    if len(steps) != BISECTION_STEPS:
        raise MeasureError(f"{len(steps)} bisection steps, not {BISECTION_STEPS}")
    if low <= -span or high >= span:
        raise MeasureError("the threshold lies at the end of the searched span")
    return 1000 * (low + high) / 2


def sign_bit(words):
    """The bit that q holds in a 'sign NAME q supply' line, which must be a clean level."""
    try:
        q, supply = (float(word) for word in words[2:])
    except ValueError:
        raise MeasureError("unparsed sign line: " + " ".join(words)) from None
    if not (math.isfinite(q) and supply > 0):
        raise MeasureError("unparsed sign line: " + " ".join(words))
    if q > 0.9 * supply:
        return 1
    if q < 0.1 * supply:
        return 0
    raise MeasureError(f"sign case {words[1]}: q at {q:.3f} V of {supply:.3f} V is no logic level")


def check_sign(bits):
    """Fail unless margin opposes the bit on din in every known-answer case."""
    for name, din, expected in SIGN_CASES:
        if name not in bits:
            raise MeasureError(f"no sign line for case {name}")
        if bits[name] != expected:
            raise MeasureError(
                f"margin helps the bit instead of opposing it: with margin high, din = {din} and "
                f"equal data lines, q read {bits[name]}, not {expected}. The leg beside the dlb "
                "input must be on when din is 1, and the leg beside the dl input when din is 0")


def threshold_figures(log):
    steps = {name: [] for name, _, _ in THRESHOLD_CASES}
    bits = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["bisection"]:
            if len(words) != 5 or words[1] not in steps:
                raise MeasureError(f"unparsed bisection line: {line.strip()}")
            try:
                steps[words[1]].append(tuple(float(word) for word in words[2:]))
            except ValueError:
                raise MeasureError(f"unparsed bisection line: {line.strip()}") from None
        elif words[:1] == ["sign"]:
            names = [name for name, _, _ in SIGN_CASES]
            if len(words) != 4 or words[1] not in names:
                raise MeasureError(f"unparsed sign line: {line.strip()}")
            if words[1] in bits:
                raise MeasureError(f"sign case {words[1]} printed twice")
            bits[words[1]] = sign_bit(words)
    check_sign(bits)
    figures = {"offset_mv": bisection_threshold(steps["low"]),
               "offset_one_mv": bisection_threshold(steps["one"]),
               "offset_zero_mv": bisection_threshold(steps["zero"])}

    # The model opposes the bit on d, so its thresholds must straddle the plain one
    if not figures["offset_zero_mv"] < figures["offset_mv"] < figures["offset_one_mv"]:
        raise MeasureError("thresholds out of order for the model: zero {offset_zero_mv:.1f}, "
                           "low {offset_mv:.1f}, one {offset_one_mv:.1f} mV".format(**figures))
    return figures


# Resolve and output delays: one read per 10 ns period, sae from the delay line
RESOLVE_PERIOD_NS = 10.0
RESOLVE_PRE_B_NS = (2.0, 8.0)
RESOLVE_LINES_NS = (2.2, 7.2)
RESOLVE_START_NS = (3.0, 7.0)


def resolve_reads():
    """Signed bit-line differential of each read. The first read sets q, and each
    later one toggles it."""
    small, large = RESOLVE_DV
    return (-small, small, -small, large, -large)


def resolve_deck(c_sae_others_ff, wires):
    vdd = "{vdd}"
    reads = resolve_reads()
    pre_b, bl0, blb0, start = [], [], [], []
    for k, dv in enumerate(reads):
        t0 = k * RESOLVE_PERIOD_NS
        pre_b += [(t0 + RESOLVE_PRE_B_NS[0], vdd), (t0 + RESOLVE_PRE_B_NS[1], "0")]
        start += [(t0 + RESOLVE_START_NS[0], vdd), (t0 + RESOLVE_START_NS[1], "0")]
        low = f"{{vdd-{abs(dv):g}}}"
        side = bl0 if dv < 0 else blb0
        side += [(t0 + RESOLVE_LINES_NS[0], low), (t0 + RESOLVE_LINES_NS[1], vdd)]
    body = slice_supplies()
    body += pwl_source("pre_b", "pre_b", "0", pre_b)
    body += pwl_source("start", "start", "0", start)
    body += pwl_source("bl0", "bl0", vdd, bl0)
    body += pwl_source("blb0", "blb0", vdd, blb0)
    for line in ("bl1", "blb1", "flank_l", "flank_r"):
        body += held(line, line, vdd)
    body += held("sel0", "sel0", vdd)
    body += held("sel0_b", "sel0_b", "0")
    body += held("sel1", "sel1", "0")
    body += held("sel1_b", "sel1_b", vdd)
    body += held("wen", "wen", "0")
    body += held("din", "din", "0")
    body += held("margin", "margin", "0")
    body += held("wl_off", "wl_off", "0")
    for bit in range(3):
        level = vdd if (DEFAULT_TRIM >> bit) & 1 else "0"
        body += held(f"trim{bit}", f"trim{bit}", level)
    body.append("xsae start trim0 trim1 trim2 pre_b sae kill vdd 0 sae_delay")
    body.append(f"c_sae_slices sae 0 {c_sae_others_ff + wires.get('sae', 0.0):.6g}f")
    body += slice_instance(ALL_ROWS)
    names = "v(vdd) v(sae) v(q) v(start)"
    stop = len(reads) * RESOLVE_PERIOD_NS
    body += transient("resolve", names, stop)
    return deck("sram32x8 model: amplifier resolve and output delays", body)


def resolve_delays(data, vdd):
    """{|dv| in V: [(signed dv, sae to q in s) of each toggling read]}."""
    t = measure.column(data, "time")
    sae = measure.column(data, "v(sae)")
    q = measure.column(data, "v(q)")
    reads = resolve_reads()
    delays = {}
    period = RESOLVE_PERIOD_NS * 1e-9
    for k in range(1, len(reads)):
        start, end = k * period, (k + 1) * period
        fire = measure.first_crossing(t, sae, vdd / 2, True, start, end, f"sae in read {k}")
        rising = reads[k] > 0
        if (reads[k] > 0) == (reads[k - 1] > 0):
            raise MeasureError(f"read {k} does not toggle q")
        out = measure.first_crossing(t, q, vdd / 2, rising, fire, end, f"q in read {k}")
        delays.setdefault(abs(reads[k]), []).append((reads[k], out - fire))
    return delays


def fit_resolve(delays, vdd, offset_mv):
    """TAU_RESOLVE and T_OUT in ns from the slower edge at each of two differentials,
    with q at TAU ln((VDD/2)/|dv - threshold|) + T_OUT after sae."""
    if len(delays) != 2:
        raise MeasureError(f"the fit needs two differentials, got {len(delays)}")
    points = []
    for edges in delays.values():
        signed, delay = max(edges, key=lambda edge: edge[1])
        net_mv = abs(1000 * signed - offset_mv)
        if net_mv <= 0:
            raise MeasureError("a differential sits on the threshold")
        points.append((math.log(500 * vdd / net_mv), delay * 1e9))
    (x0, y0), (x1, y1) = sorted(points)
    if x1 - x0 < 0.1:
        raise MeasureError("the two differentials are too close for a fit")
    tau = (y1 - y0) / (x1 - x0)
    if not tau > 0:
        raise MeasureError(f"the resolve time falls as the differential shrinks ({tau:.4g} ns)")
    out = y0 - tau * x0
    return {"tau_resolve_ns": tau, "t_out_ns": out,
            "t_q_small_ns": y1, "t_q_large_ns": y0}


# Front end: control, predecoder and delay line, the slices stood in by their pin
# capacitance
def frontend_sequence():
    # Take the word line's edge from a write of row 15, which kill never ends
    cycles = [stimulus.Cycle("idle"), stimulus.Cycle("write", 31, 0xFF)]
    for n, code in enumerate(stimulus.TRIM_ORDER):
        word = 31 if n % 2 == 0 else 30
        cycles.append(stimulus.Cycle("read", word, 0xFF if word == 31 else 0x00, trim=code))
    return stimulus.Sequence(cycles)


def wire_loads(path=MACRO):
    """The macro's cw_* wire estimates on its global nets, in fF."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    loads = {}
    for node, value in re.findall(r"(?im)^cw_\w+\s+(\w+)\s+vss\s+([0-9.]+)f\s*$", text):
        loads[node.lower()] = loads.get(node.lower(), 0.0) + float(value)
    if not loads:
        raise BenchError(f"{path} has no cw_* wire load")
    return loads


def frontend_loads(pins, wires):
    """Capacitor of each front-end output in fF: eight slices' pins and the wire."""
    loads = {}
    for row in range(16):
        loads[f"wl{row}"] = SLICES * pins["wl15"]
    for pin in ("sae", "pre_b", "sel0", "sel0_b", "sel1", "sel1_b", "wen", "margin"):
        loads[pin] = SLICES * pins[pin] + wires.get(pin, 0.0)
    for bit in range(SLICES):
        loads[f"din{bit}"] = pins["din"]
    return loads


def frontend_deck(loads):
    cycles = frontend_sequence()
    body = ["vdd vdd 0 {vdd}"]
    body += stimulus.source_lines("clk", stimulus.clock_points(len(cycles), cycles.period_ns))
    for pin in stimulus.pin_levels(cycles[0]):
        levels = [stimulus.pin_levels(c)[pin] for c in cycles]
        body += stimulus.source_lines(pin, stimulus.pwl_points(levels, cycles.period_ns))
    rows = " ".join(f"wl{row}" for row in range(16))
    body += ["xctl clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 margin row0 row1 row2 row3"
             " sel0 sel0_b sel1 sel1_b wen din0 din1 din2 din3 din4 din5 din6 din7 pre_b wl_en_b start"
             " vdd 0 control",
             f"xdec row0 row1 row2 row3 wl_en_b kill {rows} vdd 0 predecoder",
             "xsae start trim0 trim1 trim2 pre_b sae kill vdd 0 sae_delay"]
    body += [f"c_load_{node} {node} 0 {value:.6g}f" for node, value in sorted(loads.items())]
    names = "v(clk) v(vdd) v(wl15) v(sae) v(pre_b) v(start)"
    stop = len(cycles) * cycles.period_ns
    body += transient("frontend", names, stop)
    return deck("sram32x8 model: control, predecoder and delay line", body)


def frontend_figures(data, cycles, vdd):
    t = measure.column(data, "time")
    times = {}
    t50 = None
    wl_rise = None
    for k, cycle in enumerate(cycles):
        if cycle.kind == "idle":
            continue
        edge = measure.clock_edge(data, cycles, k, vdd)
        _, end = measure.period_window(cycles, k)
        if cycle.kind == "write":
            if cycle.word >> 1 != 15 or t50 is not None:
                raise MeasureError("the front end takes its word line from one write of row 15")
            wl_wave = measure.column(data, "v(wl15)")
            t50 = (measure.first_crossing(t, wl_wave, vdd / 2, True, edge, end,
                                          f"wl15 in period {k}") - edge) * 1e9
            low = measure.first_crossing(t, wl_wave, 0.1 * vdd, True, edge, end,
                                         f"wl15 at 10 % in period {k}")
            high = measure.first_crossing(t, wl_wave, 0.9 * vdd, True, edge, end,
                                          f"wl15 at 90 % in period {k}")
            wl_rise = (high - low) * 1e9
            continue
        sae = measure.first_crossing(t, measure.column(data, "v(sae)"), vdd / 2, True, edge, end,
                                     f"sae in period {k}")
        if cycle.trim in times:
            raise MeasureError(f"code {cycle.trim} is read twice")
        times[cycle.trim] = (sae - edge) * 1e9
    if t50 is None:
        raise MeasureError("no write of row 15 for the word line's edge")
    if sorted(times) != list(range(8)):
        raise MeasureError(f"codes read: {sorted(times)}, not 0 to 7")
    figures = {"t50_ns": t50, "wl_rise_ns": wl_rise}
    figures.update({f"t_sae{code}_ns": times[code] for code in range(8)})
    return figures


# Runs

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ngspice skips a line that it cannot read with no more than a warning, so any warning fails
FATAL = re.compile(r"(?i)^\s*(error|fatal|warning)\b|\bfailed\b|singular matrix|timestep too small|"
                   r"aborted|no such command|not a valid .* line|undefined parameter|unable to open|"
                   r"too (few|many) parameters")

# A failed first method of the operating point is harmless once a later one completes
GMIN_RETRY = re.compile(r"(?i)^\s*warning: dynamic gmin stepping failed\s*$")
OP_FOUND = re.compile(r"(?i)^\s*note: (true gmin|source) stepping completed\s*$")


def fatal_lines(log):
    """Lines of an ngspice log that void the run."""
    lines = [line.strip() for line in log.splitlines()]
    bad = []
    for k, line in enumerate(lines):
        if GMIN_RETRY.match(line) and any(OP_FOUND.match(later) for later in lines[k + 1:]):
            continue
        if FATAL.search(line):
            bad.append(line)
    return bad


def run_spice(folder, name, text):
    """Run one deck in folder and return its log, failing on any error."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    before = child_cpu()
    code = spice_run.run(folder, f"{name}.sp", log_path)
    spent = child_cpu() - before
    with open(log_path) as handle:
        log = handle.read()
    print(f"cpu: {name} deck {spent:.1f} s, user and system time of ngspice", flush=True)
    if code != 0:
        raise BenchError(f"ngspice ended with code {code} on {name}.sp; see {log_path}")
    bad = fatal_lines(log)
    if bad:
        raise BenchError(f"{name}.sp: {bad[0]}; see {log_path}")
    return log, spent


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])


def block_parameters(folder, vdd):
    """Every model parameter from the block decks at this corner."""
    spent = 0.0
    wires = wire_loads()

    print("block: slice capacitances", flush=True)
    _, cpu = run_spice(folder, "cap", cap_deck())
    spent += cpu
    caps = cap_figures(measure.load(os.path.join(folder, "cap.dat")), vdd)
    pins = {pin: caps[f"c_pin_{pin}_ff"] for pin in PINS}

    print("block: cell read resistance", flush=True)
    _, cpu = run_spice(folder, "rcell", rcell_deck())
    spent += cpu
    rcell = rcell_figures(measure.load(os.path.join(folder, "rcell.dat")), vdd)

    print("block: amplifier thresholds", flush=True)
    log, cpu = run_spice(folder, "threshold", threshold_deck())
    spent += cpu
    thresholds = threshold_figures(log)

    print("block: resolve and output delays", flush=True)
    _, cpu = run_spice(folder, "resolve", resolve_deck((SLICES - 1) * pins["sae"], wires))
    spent += cpu
    delays = resolve_delays(measure.load(os.path.join(folder, "resolve.dat")), vdd)
    resolve = fit_resolve(delays, vdd, thresholds["offset_mv"])

    print("block: control, predecoder and delay line", flush=True)
    _, cpu = run_spice(folder, "frontend", frontend_deck(frontend_loads(pins, wires)))
    spent += cpu
    frontend = frontend_figures(measure.load(os.path.join(folder, "frontend.dat")),
                                frontend_sequence(), vdd)

    print("block: read discharge with the word line's own edge", flush=True)
    _, cpu = run_spice(folder, "discharge", discharge_deck(frontend["wl_rise_ns"]))
    spent += cpu
    discharge = discharge_figures(measure.load(os.path.join(folder, "discharge.dat")), vdd,
                                  caps["c_bl_ff"] + caps["c_sa_ff"])

    print(f"cpu: block decks {spent:.1f} s in all", flush=True)
    return {**caps, **rcell, **thresholds, **resolve, **frontend, **discharge, "cpu_s": spent}


def model_parameters(figures, vdd):
    """The model's parameters, by name, from the block figures."""
    parameters = {
        "VDD_V": vdd,
        "R_CELL_KOHM": figures["r_cell_kohm"],
        "C_BL_FF": figures["c_bl_ff"],
        "C_BLBL_FF": figures["c_blbl_ff"],
        "C_SA_FF": figures["c_sa_ff"],
        "T50_NS": figures["t50_ns"],
        "OFFSET_MV": figures["offset_mv"],
        "OFFSET_ONE_MV": figures["offset_one_mv"],
        "OFFSET_ZERO_MV": figures["offset_zero_mv"],
        "TAU_RESOLVE_NS": figures["tau_resolve_ns"],
        "T_OUT_NS": figures["t_out_ns"],
    }
    parameters.update({f"T_SAE{code}_NS": figures[f"t_sae{code}_ns"] for code in range(8)})
    return parameters


# Model runs in Icarus

def run_icarus(folder, bench, top, parameters):
    """Compile the model with one bench and its parameters, run it and return its output."""
    for tool in ("iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise BenchError(f"missing tool: {tool}")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    command += [f"-P{top}.{name}={verilog_number(value)}" for name, value in parameters.items()]
    command += [MODEL, bench]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        raise BenchError(f"iverilog failed on {os.path.basename(bench)}: {built.stderr.strip()}")

    # vvp reports a bad parameter on stderr and still exits 0, so every parameter is echoed and checked
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{top}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "error" in ran.stderr.lower():
        raise BenchError(f"vvp failed on {top}: {(ran.stdout + ran.stderr).strip()[-400:]}")
    check_echo(ran.stdout, parameters)
    return ran.stdout


def verilog_number(value):
    if isinstance(value, (bool, np.bool_)):
        raise BenchError(f"a model parameter is a truth value ({value})")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    number = float(value)
    if not math.isfinite(number):
        raise BenchError(f"a model parameter is {number}")
    return repr(number)


def check_echo(text, parameters):
    """Fail unless the bench reports every parameter with the value it was given."""
    echoed = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["param"] and len(words) == 3:
            try:
                echoed[words[1]] = float(words[2])
            except ValueError:
                raise MeasureError(f"unparsed parameter line: {line.strip()}") from None
    for name, value in parameters.items():
        if name not in echoed:
            raise MeasureError(f"the bench did not echo {name}")
        if abs(echoed[name] - float(value)) > 1e-6 * max(1.0, abs(float(value))):
            raise MeasureError(f"{name} reached the bench as {echoed[name]}, not {value}")


def bench_results(text, names):
    """{name: value} of the bench's 'result NAME VALUE' lines; every name must appear once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["result"]:
            continue
        if len(words) != 3:
            raise MeasureError(f"unparsed result line: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"unparsed result line: {line.strip()}") from None
        if words[1] in found:
            raise MeasureError(f"result {words[1]} printed twice")
        if not math.isfinite(value):
            raise MeasureError(f"result {words[1]} is {words[2]}")
        found[words[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("the bench printed no result for " + ", ".join(missing))
    return found


def access_error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise MeasureError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# Transistor macro access, assembled as signoff assembles benches/access.sp

def deck_body(path):
    """A deck's lines without its title, includes and end."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word in (".include", ".end", ".lib"):
            continue
        kept.append(line)
    return kept


def macro_access_deck():
    benches = os.path.join(ROOT, "benches")
    body = deck_body(MACRO)[1:]
    body += deck_body(os.path.join(benches, "macro.inc"))[1:]
    body += deck_body(os.path.join(benches, "stim", "access.inc"))
    body += deck_body(os.path.join(benches, "access.sp"))[1:]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join(["sram32x8 access: reads of row 15 toggling every q",
                      f".include {header}", f".include {netlist}", *body, ".end", ""])


def transistor_access(folder):
    print("macro: access on transistors", flush=True)
    _, cpu = run_spice(folder, "access", macro_access_deck())
    return measure.measure("access", folder), cpu


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_model(folder, vdd):
    figures = block_parameters(folder, vdd)
    parameters = model_parameters(figures, vdd)

    print("model: access in Icarus", flush=True)
    text = run_icarus(os.path.join(folder, "icarus"), ACCESS_BENCH, "model_access_tb", parameters)
    model = bench_results(text, ("access_ns", "edges", "errors", "vmax", "dv_usable_mv"))
    if model["errors"] != 0 or model["edges"] != 16:
        raise MeasureError(f"the model read {model['errors']:g} bits wrong and timed "
                           f"{model['edges']:g} of 16 edges")

    access, cpu = transistor_access(os.path.join(folder, "macro"))
    transistors = access["t_access_ns"]
    print(f"cpu: block decks and macro access {figures['cpu_s'] + cpu:.1f} s in all", flush=True)

    result = {"access_error_pct": access_error_pct(model["access_ns"], transistors),
              "model_access_ns": model["access_ns"], "transistor_access_ns": transistors,
              "wl_fall_after_sae_ns": access["wl_fall_after_sae_ns"],
              "sae_to_q_ns": access["sae_to_q_ns"],
              "vmax": model["vmax"], "dv_usable_mv": model["dv_usable_mv"]}
    for name in ("c_bl_ff", "c_blbl_ff", "c_total_ff", "c_sa_ff", "r_cell_kohm",
                 "r_cell_static_kohm", "t50_ns", "wl_rise_ns",
                 *(f"t_sae{code}_ns" for code in range(8)), "offset_mv", "offset_one_mv",
                 "offset_zero_mv", "tau_resolve_ns", "t_out_ns"):
        result[name] = figures[name]
    result.update({name: value for name, value in figures.items() if name.startswith("c_pin_")})
    print_figures(result)


def run_march(folder, vdd):
    figures = block_parameters(folder, vdd)
    parameters = model_parameters(figures, vdd)
    print("model: March C- in Icarus", flush=True)
    text = run_icarus(os.path.join(folder, "icarus"), MARCH_BENCH, "march_tb", parameters)
    found = bench_results(text, ("errors", "reads"))
    if found["reads"] != 5 * 32:
        raise MeasureError(f"March C- made {found['reads']:g} reads, not 160")
    print_figures({"errors": found["errors"], "t_sae4_ns": figures["t_sae4_ns"],
                   "t50_ns": figures["t50_ns"]})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("model", "march"))
    args = parser.parse_args(argv)
    try:
        folder, vdd = environment()
        corner = os.environ["SIGNOFF_CORNER"]
        print(f"{args.command} at {corner}, {vdd:g} V", flush=True)
        (run_model if args.command == "model" else run_march)(folder, vdd)
    except (BenchError, MeasureError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
