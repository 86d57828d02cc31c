#!/usr/bin/env python3
"""Bench sequences of the macro and their pin waveforms."""

import argparse
import os
import sys

PERIOD_NS = 10.0
FUNC_PERIOD_NS = 7.0
# The testmode deck's own clock source must keep this period
TESTMODE_PERIOD_NS = 7.0
EDGE_NS = 0.1
SOURCE_OHMS = 500
# Step control of each bench, (maximum step in ps, trtol), chosen by the
# convergence runs against a 10 ps maximum step (doc/benches.md)
STEP_CONTROL = {
    "func": (200, 7),
    "access": (200, 0.2),
    "diff": (1000, 0.2),
    "trim": (1000, 0.2),
    "energy": (200, 1),
    "func_hold": (200, 2),
    "band": (1000, 0.2),
}
# A bench listed here keeps its STEP_CONTROL trtol only while the clock is high in
# a read, from READ_LEAD_NS before the rising edge, and runs its idle cycles, writes
# and precharges at the looser trtol given here
LOOSE_TRTOL = {
    "diff": 7,
    "trim": 7,
    "band": 7,
}
READ_LEAD_NS = 0.2
DEFAULT_TRIM = 4
STRIPE_ROWS_EVEN = (14, 15)
STRIPE_ROWS_INVERSE = (12, 13)
# Input launch after the rising edge in the hold variant of func
HOLD_LAUNCH_NS = 0.5


class Cycle:
    """One clock period: inputs set at its start, captured at its rising edge."""

    def __init__(self, kind, word=0, data=0, trim=DEFAULT_TRIM, margin=0):
        if kind not in ("read", "write", "idle"):
            raise ValueError(f"unknown cycle kind {kind!r}")
        if not 0 <= word < 32 or not 0 <= data < 256 or not 0 <= trim < 8:
            raise ValueError(f"cycle out of range: word {word}, data {data}, trim {trim}")
        self.kind = kind
        self.word = word
        self.data = data
        self.trim = trim
        self.margin = margin


class Sequence(list):
    """Cycles of one bench at one clock period, clk rising at half period. The inputs
    change at the falling edge that starts each cycle, or launch_ns after the rising
    edge before it."""

    def __init__(self, cycles, period_ns=PERIOD_NS, launch_ns=None):
        super().__init__(cycles)
        self.period_ns = period_ns
        self.launch_ns = launch_ns


def checkerboard(word):
    # Bit i of word w sits in row w[4:1], column 2i + w[0], so a physical
    # checkerboard makes each word all zeros or all ones
    row = word >> 1
    return 0xFF if (row + (word & 1)) % 2 else 0x00


def func_sequence():
    # Write checkerboard, read each word and write its inverse, then read all
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", w, checkerboard(w)) for w in range(32)]
    for w in range(32):
        cycles.append(Cycle("read", w, checkerboard(w)))
        cycles.append(Cycle("write", w, checkerboard(w) ^ 0xFF))
    cycles += [Cycle("read", w, checkerboard(w) ^ 0xFF) for w in range(32)]
    # A 7 ns period keeps func's CPU time within reach of CI
    return Sequence(cycles, FUNC_PERIOD_NS)


def func_hold_sequence():
    # Change each input 0.5 ns after the rising edge, as logic on that edge would
    cycles = func_sequence()
    return Sequence(cycles, cycles.period_ns, HOLD_LAUNCH_NS)


def access_sequence():
    # Row 15 holds 0x00 and 0xFF, so each read toggles every q
    cycles = [Cycle("idle"), Cycle("write", 30, 0x00), Cycle("write", 31, 0xFF)]
    cycles += [Cycle("read", 30, 0x00), Cycle("read", 31, 0xFF), Cycle("read", 30, 0x00)]
    return Sequence(cycles)


def stripe_words():
    words = {}
    for row in STRIPE_ROWS_EVEN:
        words[2 * row] = 0x00
        words[2 * row + 1] = 0xFF
    for row in STRIPE_ROWS_INVERSE:
        words[2 * row] = 0xFF
        words[2 * row + 1] = 0x00
    return words


def diff_sequence():
    # Column stripe in rows 12 to 15, then one read of each row
    words = stripe_words()
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", w, d) for w, d in sorted(words.items())]
    for row in STRIPE_ROWS_INVERSE + STRIPE_ROWS_EVEN:
        cycles.append(Cycle("read", 2 * row, words[2 * row]))
    return Sequence(cycles)


TRIM_ORDER = (7, 6, 5, 4, 3, 2, 1, 0)


def trim_sequence():
    # Row 15 as in the access bench, one read per code from code 7 down
    cycles = [Cycle("idle"), Cycle("write", 30, 0x00), Cycle("write", 31, 0xFF)]
    for n, code in enumerate(TRIM_ORDER):
        word = 31 if n % 2 == 0 else 30
        cycles.append(Cycle("read", word, 0xFF if word == 31 else 0x00, trim=code))
    return Sequence(cycles)


# Words of the band reads: both columns of row 12 (1s, then 0s) and of row 15 (0s, then 1s)
BAND_WORDS = (24, 25, 30, 31)


def band_sequence():
    # Column stripe in rows 12 to 15, then four reads at each code from code 7 down
    words = stripe_words()
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", w, d) for w, d in sorted(words.items())]
    for code in TRIM_ORDER:
        cycles += [Cycle("read", w, words[w], trim=code) for w in BAND_WORDS]
    return Sequence(cycles)


def energy_sequence():
    cycles = [Cycle("idle"), Cycle("write", 10, 0x55), Cycle("write", 21, 0xAA)]
    cycles += [Cycle("read", 21, 0xAA)]
    cycles += [Cycle("read", w, d) for w, d in ((10, 0x55), (21, 0xAA), (10, 0x55), (21, 0xAA))]
    cycles.append(Cycle("idle"))
    return Sequence(cycles)


SEQUENCES = {
    "func": func_sequence,
    "access": access_sequence,
    "diff": diff_sequence,
    "trim": trim_sequence,
    "energy": energy_sequence,
    "func_hold": func_hold_sequence,
    "band": band_sequence,
}


def pin_levels(cycle):
    active = cycle.kind != "idle"
    levels = {"ce": int(active), "we": int(cycle.kind == "write"), "margin": cycle.margin}
    levels.update({f"a{i}": (cycle.word >> i) & 1 for i in range(5)})
    levels.update({f"d{i}": (cycle.data >> i) & 1 for i in range(8)})
    levels.update({f"trim{i}": (cycle.trim >> i) & 1 for i in range(3)})
    return levels


def pwl_points(values, period, launch_ns=None):
    """Corner points of a pin that takes values[k] from the start of period k, or from
    launch_ns after the rising edge in period k - 1."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            start = k * period if launch_ns is None else (k - 0.5) * period + launch_ns
            points.append((start, values[k - 1]))
            points.append((start + EDGE_NS, values[k]))
    return points


def clock_points(count, period):
    points = [(0.0, 0)]
    for k in range(count):
        rise = (k + 0.5) * period
        points += [(rise, 0), (rise + EDGE_NS, 1), ((k + 1) * period, 1),
                   ((k + 1) * period + EDGE_NS, 0)]
    return points


def source_lines(pin, points):
    pairs = [f"{t:g}n {'{vdd}' if v else '0'}" for t, v in points]
    lines = [f"v_{pin} src_{pin} 0 pwl("]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines[-1] += ")"
    return lines + [f"r_{pin} src_{pin} {pin} {SOURCE_OHMS}"]


def read_phases(cycles):
    """(start, end) in ns of each read's clock-high phase, opened READ_LEAD_NS early."""
    phases = []
    for k, cycle in enumerate(cycles):
        if cycle.kind == "read":
            rise = (k + 0.5) * cycles.period_ns
            phases.append((rise - READ_LEAD_NS, (k + 1) * cycles.period_ns))
    return phases


def phase_control(cycles, trtol, loose):
    """Control lines that run the transient at trtol in the read phases and at loose
    elsewhere. ngspice applies an option changed at a stop when the run resumes."""
    stop = len(cycles) * cycles.period_ns
    switches = []
    for start, end in read_phases(cycles):
        switches.append((start, trtol))
        if end < stop:
            switches.append((end, loose))
    lines = [".control"]
    lines += [f"stop when time = {time:g}n" for time, _ in switches]
    lines.append("run")
    for _, value in switches:
        lines += [f"option trtol={value:g}", "resume"]
    return lines + [".endc"]


def stimulus_text(name, step_ps=None, trtol=None, loose=None):
    """Pin sources and transient of a bench, at its own step control unless step_ps,
    trtol and loose are given. A bench in LOOSE_TRTOL also gets the control lines that
    run its transient, so its deck has no run command of its own."""
    cycles = SEQUENCES[name]()
    step_ps = STEP_CONTROL[name][0] if step_ps is None else step_ps
    trtol = STEP_CONTROL[name][1] if trtol is None else trtol
    phased = name in LOOSE_TRTOL
    if phased and loose is None:
        loose = LOOSE_TRTOL[name]
    pins = list(pin_levels(cycles[0]))
    lines = [f"* Pin sources of the {name} bench",
             "* Generated by benches/stimulus.py; edit that file and run make stim",
             f".options trtol={loose if phased else trtol:g}",
             f".tran 10p {len(cycles) * cycles.period_ns:g}n 0 {step_ps:g}p"]
    lines += source_lines("clk", clock_points(len(cycles), cycles.period_ns))
    for pin in pins:
        levels = [pin_levels(c)[pin] for c in cycles]
        lines += source_lines(pin, pwl_points(levels, cycles.period_ns, cycles.launch_ns))
    if phased:
        lines += phase_control(cycles, trtol, loose)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(os.path.dirname(__file__), "stim"))
    parser.add_argument("--check", action="store_true", help="fail if a committed file differs")
    args = parser.parse_args(argv)
    stale = []
    for name in SEQUENCES:
        path = os.path.join(args.out, f"{name}.inc")
        text = stimulus_text(name)
        if args.check:
            try:
                with open(path) as handle:
                    same = handle.read() == text
            except FileNotFoundError:
                same = False
            if not same:
                stale.append(path)
            continue
        os.makedirs(args.out, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")
    if stale:
        print("stale stimulus: " + ", ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
