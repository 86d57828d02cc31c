#!/usr/bin/env python3
"""Wire energy of the extracted slice, net by net."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice_run  # noqa: E402
import stimulus  # noqa: E402
from energy_split import join_lines  # noqa: E402
from measure import MeasureError  # noqa: E402

MACRO_INSTANCE = "xmem"
MACRO_CELL = "sram32x8"
SLICE_CELL = "slice"
SLICES = 8
RAIL_PORTS = ("vdd", "vss")
GROUND = ("0", "gnd")
DECK = "energy_map.sp"
RAW = "all.raw"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


# Netlist text

def spice_number(token):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                         token.lower())
    if not match:
        raise MeasureError(f"unparsed value {token!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt in lines."""
    found = {}
    current = None
    for line in lines:
        tokens = line.lower().split()
        if not tokens:
            continue
        if tokens[0] == ".subckt":
            current = tokens[1]
            if current in found and current in (SLICE_CELL, MACRO_CELL):
                raise MeasureError(f"subcircuit {current} is defined twice")
            ports = [t for t in tokens[2:] if "=" not in t]
            found[current] = (ports, [])
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def top_level(lines):
    """Lines outside every .subckt."""
    kept = []
    depth = 0
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            kept.append(line)
    return kept


def instance_nodes(lines, name, cell):
    """Nodes of instance name of cell among lines."""
    for line in lines:
        tokens = line.lower().split()
        if tokens and tokens[0] == name:
            nodes = [t for t in tokens[1:] if "=" not in t]
            if nodes[-1] != cell:
                raise MeasureError(f"{name} is an instance of {nodes[-1]}, not {cell}")
            return nodes[:-1]
    raise MeasureError(f"no instance {name} of {cell}")


def capacitors(lines):
    """(name, node, node, farads) of every capacitor among lines."""
    found = []
    for line in lines:
        tokens = line.lower().split()
        if not tokens or not tokens[0].startswith("c"):
            continue
        if len(tokens) < 4:
            raise MeasureError(f"unparsed capacitor: {line.strip()}")
        value = tokens[3].split("=", 1)[1] if tokens[3].startswith("c=") else tokens[3]
        farads = spice_number(value)
        if not farads >= 0:
            raise MeasureError(f"capacitor {tokens[0]} is {farads:g} F")
        found.append((tokens[0], tokens[1], tokens[2], farads))
    return found


def slice_map(deck_lines, cell_lines, index):
    """The slice's capacitors, and {slice net: macro node} for slice index in the deck."""
    cells = subcircuits(cell_lines)
    for name, cell in subcircuits(deck_lines).items():
        if name in cells and name in (SLICE_CELL, MACRO_CELL):
            raise MeasureError(f"subcircuit {name} is in both the deck and its cells")
        cells.setdefault(name, cell)
    for cell in (SLICE_CELL, MACRO_CELL):
        if cell not in cells:
            raise MeasureError(f"no subcircuit {cell}")
    slice_ports, slice_body = cells[SLICE_CELL]
    if not set(RAIL_PORTS) <= set(slice_ports):
        raise MeasureError(f"the slice has no {' or '.join(RAIL_PORTS)} port")
    macro_ports, macro_body = cells[MACRO_CELL]
    caps = capacitors(slice_body)
    if not caps:
        raise MeasureError("the slice holds no capacitor; is it the extracted slice?")

    # Take port nets through the slice instance and the macro's own pins
    top = instance_nodes(top_level(deck_lines), MACRO_INSTANCE, MACRO_CELL)
    inside = instance_nodes(macro_body, f"xs{index}", SLICE_CELL)
    if len(top) != len(macro_ports) or len(inside) != len(slice_ports):
        raise MeasureError("an instance's node count differs from its subcircuit's ports")
    pins = dict(zip(macro_ports, top))
    names = {}
    for port, net in zip(slice_ports, inside):
        names[port] = pins[net] if net in pins else f"{MACRO_INSTANCE}.{net}"
    for _, a, b, _ in caps:
        for net in (a, b):
            names.setdefault(net, f"{MACRO_INSTANCE}.xs{index}.{net}")
    rails = {names[port] for port in RAIL_PORTS}
    return caps, names, rails


# ngspice binary raw files

def read_raw(path):
    """{name: samples} of a real, binary ngspice raw file, with v(...) names bare."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section")
    try:
        header = blob[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: the header is not text") from None

    # Read the header's counts and variable list
    fields = {}
    variables = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(variables):
                raise MeasureError(f"{path}: unparsed variable line {line!r}")
            variables.append(words[1].lower())
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if count != len(variables) or count < 2 or points < 2:
        raise MeasureError(f"{path}: {len(variables)} variables listed, {count} counted, "
                           f"{points} points")
    if variables[0] != "time":
        raise MeasureError(f"{path}: the first variable is {variables[0]}, not time")

    # Cut the samples into columns
    body = blob[marker + len(b"Binary:\n"):]
    size = count * points * 8
    if len(body) < size:
        raise MeasureError(f"{path}: truncated, {len(body)} of {size} bytes of samples")
    table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    waves = {}
    for k, name in enumerate(variables):
        match = re.fullmatch(r"v\((.+)\)", name)
        waves[match.group(1) if match else name] = table[:, k]
    return waves


# Energy

def read_windows(cycles):
    """(start, stop) of the reads that energy_figures averages."""
    reads = measure.read_cycles(cycles)[1:]
    if not reads:
        raise MeasureError("energy needs a read after the first")
    return [measure.period_window(cycles, k) for k, _ in reads]


def windowed(t, v, windows):
    """v inside each window, the ends interpolated."""
    for start, stop in windows:
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
        inside = (t > start) & (t < stop)
        yield np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))


def travel(t, v, windows):
    """Sum of |dv| over the windows, the ends interpolated."""
    return sum(float(np.sum(np.abs(np.diff(values)))) for values in windowed(t, v, windows))


def wave(waves, node):
    if node in GROUND:
        return np.zeros_like(waves["time"])
    if node not in waves:
        raise MeasureError(f"no waveform for {node}")
    return waves[node]


def net_table(caps, names, rails, waves, windows, vdd):
    """Rows (net, node, farads, joules a read) sorted by energy, and the farads and
    joules a read of every capacitor once, with those between two rails apart."""
    missing = sorted({names.get(net, net) for _, a, b, _ in caps for net in (a, b)
                      if names.get(net, net) not in waves and names.get(net, net) not in GROUND})
    if missing:
        raise MeasureError("no waveform for " + ", ".join(missing[:20])
                           + (f" and {len(missing) - 20} more" if len(missing) > 20 else ""))
    t = waves["time"]
    wire = {}
    energy = {}
    label = {}
    totals = {"farads": 0.0, "joules": 0.0, "rail_farads": 0.0, "rail_joules": 0.0}
    for _, a, b, farads in caps:
        node_a, node_b = names.get(a, a), names.get(b, b)
        joules = farads * vdd * travel(t, wave(waves, node_a) - wave(waves, node_b), windows) \
            / 2 / len(windows)
        ends = [(net, node) for net, node in ((a, node_a), (b, node_b)) if node not in rails]
        if ends:
            totals["farads"] += farads
            totals["joules"] += joules
        else:
            totals["rail_farads"] += farads
            totals["rail_joules"] += joules
        for net, node in ends:
            label.setdefault(node, net)
            wire[node] = wire.get(node, 0.0) + farads
            energy[node] = energy.get(node, 0.0) + joules / len(ends)
    rows = [(label[node], node, wire[node], energy[node]) for node in wire]
    rows.sort(key=lambda row: (-row[3], row[0]))
    return rows, totals


# Deck variant

def locate(folder):
    """The folder of the finished run that holds run.sp and cells.spice."""
    for candidate in (folder, os.path.join(folder, "spec", "energy", "tt")):
        if os.path.isfile(os.path.join(candidate, "run.sp")):
            if not os.path.isfile(os.path.join(candidate, "cells.spice")):
                raise MeasureError(f"{candidate} has run.sp but no cells.spice")
            return candidate
    raise MeasureError(f"no run.sp in {folder} or in its spec/energy/tt")


def variant(lines):
    """The energy deck with every node kept and written to the raw file."""
    out = []
    ran = False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".save":
            continue
        if word == "wrdata":
            continue
        out.append(line)
        if word == "run":
            out += ["set filetype=binary", f"write {RAW}"]
            ran = True
    if not ran:
        raise MeasureError("the deck's control block has no 'run' line")
    return out


def simulate(run):
    with open(os.path.join(run, "run.sp")) as handle:
        deck = variant(join_lines(handle.read()))
    with open(os.path.join(run, DECK), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    log = os.path.join(run, DECK.replace(".sp", ".log"))
    raw = os.path.join(run, RAW)
    if os.path.exists(raw):
        os.remove(raw)
    if spice_run.run(run, DECK, log):
        raise MeasureError(f"ngspice failed, see {log}")


def supply_energy(waves, cycles):
    """Mean energy from the vdd pin over the measured reads, joules."""
    try:
        power = -waves["vdd"] * waves["i(vdd)"]
    except KeyError as error:
        raise MeasureError(f"no waveform for {error}") from None
    return measure.mean_read_energy(waves["time"], power, cycles)


def report(rows, totals, pin_energy, run, index, title):
    print(f"energy map of slice {index} in {run} ({title.lstrip('* ')})")
    print(f"{'net':32s} {'node':38s} {'wire fF':>8s} {'fJ a read':>10s}")
    for net, node, farads, joules in rows:
        print(f"{net:32s} {node:38s} {farads * 1e15:8.2f} {joules * 1e15:10.2f}")

    # Count each capacitor once in the totals
    blank = ""
    print(f"{'between rails':32s} {blank:38s} {totals['rail_farads'] * 1e15:8.2f} "
          f"{totals['rail_joules'] * 1e15:10.2f}")
    slice_joules = totals["joules"] + totals["rail_joules"]
    print(f"{'slice total':32s} {blank:38s} {totals['farads'] * 1e15:8.1f} {slice_joules * 1e15:10.1f}")
    print(f"{'eight slices':32s} {blank:38s} {blank:8s} {slice_joules * SLICES * 1e15:10.1f}")
    print(f"pin energy a read in this run: {pin_energy * 1e12:.3f} pJ")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a finished energy run at tt")
    parser.add_argument("--reuse", action="store_true", help=f"read an existing {RAW}, no rerun")
    parser.add_argument("--slice", type=int, default=0, choices=range(SLICES))
    args = parser.parse_args(argv)
    try:
        run = locate(args.run)

        # Keep every node in a variant of the run's own deck
        if not args.reuse:
            simulate(run)
        print(f"reading {os.path.join(run, RAW)}", flush=True)
        waves = read_raw(os.path.join(run, RAW))

        # Map the slice's capacitors onto the macro's nodes
        with open(os.path.join(run, "run.sp")) as handle:
            deck_lines = join_lines(handle.read())
        with open(os.path.join(run, "cells.spice")) as handle:
            cell_lines = join_lines(handle.read())
        caps, names, rails = slice_map(deck_lines, cell_lines, args.slice)
        print(f"{len(caps)} capacitors on {len(names)} nets of slice {args.slice}", flush=True)

        cycles = stimulus.SEQUENCES["energy"]()
        vdd = float(np.median(wave(waves, "vdd")))
        rows, totals = net_table(caps, names, rails, waves, read_windows(cycles), vdd)
        report(rows, totals, supply_energy(waves, cycles), run, args.slice, deck_lines[0])
    except MeasureError as error:
        print(f"energy_map: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
