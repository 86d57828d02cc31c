#!/usr/bin/env python3
"""Read energy split by block and sub-block, from a finished energy run's deck."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402
import stimulus  # noqa: E402

# Supply groups of each subcircuit, by instance name. Instances that match no
# group stay on the subcircuit's own vdd and show as its remainder. Groups
# inside control and sae_delay are left out because their sources stalled the
# operating point for minutes.
GROUPS = {
    "sram32x8": [
        ("control", r"xctl$"),
        ("predecoder", r"xdec$"),
        ("delay", r"xsae$"),
        ("slices", r"xs\d+$"),
    ],
    "slice": [
        ("cells", r"xcell"),
        ("lines", r"x(precharge\d|colmux)$"),
        ("write", r"xwritedriver$"),
    ],
    "senseamp": [
        ("latch_precharge", r"xpre_"),
        ("latch", r"x(latch|tail|in|leg|margin|dummy)"),
        ("sensing", r"x(zero|one|sae)_"),
        ("set_reset", r"x(set|reset)_"),
        ("hold", r"xhold"),
        ("q_driver", r"xdrive_"),
    ],
}


def node_count(tokens):
    """Number of node tokens after the instance name of an x line."""
    for k, token in enumerate(tokens[1:], 1):
        if "=" in token:
            return k - 2
    return len(tokens) - 2


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_deck(lines):
    """The deck with each group's devices on its own zero-volt source."""
    out = []
    current = None
    names = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            current = tokens[1]
            names[current] = []
            out.append(line)
            for group, _ in GROUPS.get(current, []):
                out.append(f"v_{group} vdd vdd_{group} 0")
                names[current].append(group)
            continue
        if tokens and tokens[0].lower() == ".ends":
            current = None
        if current in GROUPS and tokens and tokens[0].lower().startswith("x"):
            for group, pattern in GROUPS[current]:
                if re.match(pattern, tokens[0]):
                    count = node_count(tokens)
                    tokens[1:1 + count] = [f"vdd_{group}" if t == "vdd" else t
                                           for t in tokens[1:1 + count]]
                    # Keep the edge slices' flank lines on the true supply
                    if current == "sram32x8":
                        tokens[1:1 + count - 2] = ["vdd" if t == f"vdd_{group}" else t
                                                   for t in tokens[1:1 + count - 2]]
                    line = " ".join(tokens)
                    break
        out.append(line)
    return out, names


def probes(names):
    """Branch names of every group source in the macro instance xmem."""
    found = [("total", "vdd")]
    found += [(f"block.{g}", f"v.xmem.v_{g}") for g in names["sram32x8"]]
    for bit in range(8):
        found += [(f"slice.{g}.{bit}", f"v.xmem.xs{bit}.v_{g}") for g in names["slice"]]
        found += [(f"senseamp.{g}.{bit}", f"v.xmem.xs{bit}.xsenseamp.v_{g}")
                  for g in names["senseamp"]]
    return found


def read_energy_pj(data, branch):
    """Mean energy through one source over the energy bench's reads after the first."""
    cycles = stimulus.SEQUENCES["energy"]()
    t = data["time"]
    power = measure.supply(data) * data[f"i({branch})"]
    # The pin's source delivers negative current, a group source positive
    if branch == "vdd":
        power = -power
    reads = measure.read_cycles(cycles)[1:]
    total = 0.0
    for k, _ in reads:
        rise, end = measure.period_window(cycles, k)
        grid = np.linspace(rise, end, 4001)
        total += float(np.trapezoid(np.interp(grid, t, power), grid))
    return total / len(reads) * 1e12


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of an energy run at tt, holding run.sp and cells.spice")
    parser.add_argument("--gear", action="store_true", help="integrate with method=gear")
    args = parser.parse_args(argv)

    # Rewrite the energy deck and its cells with one source a group
    with open(os.path.join(args.run, "cells.spice")) as handle:
        cells, names = split_deck(join_lines(handle.read()))
    with open(os.path.join(args.run, "split_cells.spice"), "w") as handle:
        handle.write("\n".join(cells) + "\n")
    with open(os.path.join(args.run, "run.sp")) as handle:
        lines, more = split_deck(join_lines(handle.read()))
    names.update({k: v for k, v in more.items() if k not in names})
    # An extracted slice is flat, so only the macro's blocks can be probed
    if not any(line.lower().startswith("xsenseamp") for line in cells):
        names["slice"], names["senseamp"] = [], []
    found = probes(names)
    currents = " ".join(f"i({branch})" for _, branch in found)
    deck = []
    for line in lines:
        if line.startswith(".include cells.spice"):
            line = ".include split_cells.spice"
        elif line.startswith(".save"):
            line = f".save v(clk) v(vdd) {currents}"
        elif line.startswith("wrdata"):
            line = f"wrdata split.dat v(clk) v(vdd) {currents}"
        elif line.startswith("let i_vdd"):
            continue
        elif line.startswith(".options trtol") and args.gear:
            line += " method=gear"
        deck.append(line)
    name = "split_gear.sp" if args.gear else "split.sp"
    with open(os.path.join(args.run, name), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    # Run the split deck on one thread, as signoff runs its decks
    log = os.path.join(args.run, name.replace(".sp", ".log"))
    if spice_run.run(args.run, name, log):
        print(f"ngspice failed, see {log}", file=sys.stderr)
        return 1

    # Integrate each group over the reads after the first
    data = measure.load(os.path.join(args.run, "split.dat"))
    energy = {}
    for label, branch in found:
        key = ".".join(label.split(".")[:2])
        energy[key] = energy.get(key, 0.0) + read_energy_pj(data, branch)
    for key, value in energy.items():
        print(f"{key:28s} {value:7.3f} pJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
