#!/usr/bin/env python3
"""Load list of the control, the predecoder and the delay line."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import energy_map  # noqa: E402
import stimulus  # noqa: E402
from energy_split import join_lines  # noqa: E402
from measure import MeasureError  # noqa: E402

# Charge per volt of a 0 to 1.8 V swing at tt, from a deck of kit devices. Gates
# were taken at an inverter's input, so the Miller share of the overlap is in.
GATE_OVERLAP = {"n": 0.40, "p": 0.30}     # fF per um of width
GATE_AREA = {"n": 7.4, "p": 5.6}          # fF per um2 of channel
JUNCTION_AREA = {"n": 1.02, "p": 0.59}    # fF per um2
JUNCTION_EDGE = {"n": 0.055, "p": 0.087}  # fF per um

BLOCKS = {"xmem.xctl": "control", "xmem.xdec": "predecoder", "xmem.xsae": "delay"}
RAILS = ("vdd", "0", "gnd", "vload")

# Ripple coupled onto a net that its driver holds draws nothing from that driver's
# supply, so moves smaller than this between turning points are not counted
DEADBAND = 0.1


def filtered_travel(v, band=DEADBAND):
    """Sum of the moves between turning points of v that are at least band apart."""
    start = peak = v[0]
    rising = None
    total = 0.0
    for x in v[1:]:
        if rising is None:
            if abs(x - start) >= band:
                rising, peak = x > start, x
        elif rising:
            if x > peak:
                peak = x
            elif peak - x >= band:
                total += peak - start
                start, peak, rising = peak, x, False
        else:
            if x < peak:
                peak = x
            elif x - peak >= band:
                total += start - peak
                start, peak, rising = peak, x, True
    if rising is not None:
        total += abs(peak - start)
    return total


def travel(t, v, windows):
    """filtered_travel of v summed over the windows, the ends interpolated."""
    total = 0.0
    for start, stop in windows:
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
        inside = (t > start) & (t < stop)
        values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
        total += filtered_travel(values.tolist())
    return total


def device_kind(model):
    model = model.lower()
    if "nfet" in model:
        return "n"
    if "pfet" in model:
        return "p"
    return None


def microns(value):
    """A length or area in um (or um2), from metres or from the kit's scaled units."""
    number = energy_map.spice_number(value)
    return number * 1e6 if number < 1e-3 else number


def flatten(cells, cell, prefix, nodes):
    """(devices, capacitors) of cell with its ports on nodes, named from prefix.
    A device is (owner, kind, drain, gate, source, w, l, ad, as, pd, ps)."""
    if cell not in cells:
        raise MeasureError(f"no subcircuit {cell}")
    ports, body = cells[cell]
    if len(ports) != len(nodes):
        raise MeasureError(f"{prefix} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nodes))

    def name(node):
        if node in RAILS or node in local:
            return local.get(node, node)
        return f"{prefix}.{node}"

    devices, caps = [], []
    for line in body:
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        if tokens[0].startswith("c"):
            for cap_name, a, b, farads in energy_map.capacitors([line]):
                caps.append((f"{prefix}.{cap_name}", name(a), name(b), farads))
            continue
        if not tokens[0].startswith("x"):
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
        kind = device_kind(positional[-1])
        if kind is None:
            found = flatten(cells, positional[-1], f"{prefix}.{tokens[0]}",
                            [name(n) for n in positional[:-1]])
            devices += found[0]
            caps += found[1]
            continue
        if len(positional) != 5:
            raise MeasureError(f"unparsed device: {line.strip()}")
        try:
            sizes = [microns(params[k]) for k in ("w", "l")]
        except KeyError as error:
            raise MeasureError(f"{prefix}.{tokens[0]} has no {error}") from None
        junctions = [microns(params.get(k, "0")) for k in ("ad", "as", "pd", "ps")]
        drain, gate, source = (name(n) for n in positional[:3])
        devices.append((prefix, kind, drain, gate, source, *sizes, *junctions))
    return devices, caps


def loads(devices):
    """{net: [gate fF, junction fF]} of every device terminal off the rails."""
    table = {}
    for _, kind, drain, gate, source, w, l, ad, as_, pd, ps in devices:
        if gate not in RAILS:
            table.setdefault(gate, [0.0, 0.0])[0] += w * (GATE_OVERLAP[kind] + GATE_AREA[kind] * l)
        for node, area, edge in ((drain, ad, pd), (source, as_, ps)):
            if node not in RAILS:
                table.setdefault(node, [0.0, 0.0])[1] += (area * JUNCTION_AREA[kind]
                                                          + edge * JUNCTION_EDGE[kind])
    return table


def owners(devices):
    """{net: block} for every net that a device of one of the three blocks drives."""
    found = {}
    for owner, _, drain, _, source, *_ in devices:
        block = next((b for p, b in BLOCKS.items() if owner == p or owner.startswith(p + ".")),
                     None)
        if block is None:
            continue
        for node in (drain, source):
            if node not in RAILS:
                found.setdefault(node, block)
    return found


def load_list(devices, caps, waves, windows, vdd):
    """Rows (block, net, gate fF, junction fF, wire fF, transitions a read, fJ a read)."""
    t = waves["time"]
    reads = len(windows)
    device_loads = loads(devices)
    blocks = owners(devices)
    wire = {}
    wire_energy = {}
    for _, a, b, farads in caps:
        ends = [n for n in (a, b) if n not in RAILS]
        if not ends:
            continue
        joules = farads * vdd * travel(
            t, energy_map.wave(waves, a) - energy_map.wave(waves, b), windows) / 2 / reads
        for node in ends:
            wire[node] = wire.get(node, 0.0) + farads * 1e15
            wire_energy[node] = wire_energy.get(node, 0.0) + joules / len(ends)
    rows = []
    for net, block in blocks.items():
        gate, junction = device_loads.get(net, [0.0, 0.0])
        swing = travel(t, energy_map.wave(waves, net), windows) / reads
        joules = (gate + junction) * 1e-15 * vdd * swing / 2 + wire_energy.get(net, 0.0)
        rows.append((block, net, gate, junction, wire.get(net, 0.0), swing / vdd, joules * 1e15))
    rows.sort(key=lambda row: (row[0], -row[6], row[1]))
    return rows


def netlist(run):
    """Subcircuits of the run's deck and cells, and the macro's nodes in the deck."""
    lines = []
    for name in ("cells.spice", "run.sp"):
        with open(os.path.join(run, name)) as handle:
            lines += join_lines(handle.read())
    cells = energy_map.subcircuits(lines)
    top = energy_map.top_level(lines)
    nodes = energy_map.instance_nodes(top, energy_map.MACRO_INSTANCE, energy_map.MACRO_CELL)
    return cells, nodes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of an energy run at tt, holding run.sp and cells.spice")
    parser.add_argument("--reuse", action="store_true", help="read the run's all.raw again")
    parser.add_argument("--nets", type=int, default=12, help="nets listed a block, the rest summed")
    args = parser.parse_args(argv)
    try:
        run = energy_map.locate(args.run)
        cells, nodes = netlist(run)
        devices, caps = flatten(cells, energy_map.MACRO_CELL, energy_map.MACRO_INSTANCE, nodes)
        if not args.reuse:
            print(f"load_list: simulating {run} with every node kept", flush=True)
            energy_map.simulate(run)
        waves = energy_map.read_raw(os.path.join(run, energy_map.RAW))
        cycles = stimulus.SEQUENCES["energy"]()
        windows = energy_map.read_windows(cycles)
        vdd = float(waves["vdd"].mean())
        rows = load_list(devices, caps, waves, windows, vdd)
    except (MeasureError, OSError) as error:
        print(f"load_list: {error}", file=sys.stderr)
        return 1

    # Print each block's nets, largest first
    print(f"{'block':11s} {'net':24s} {'gate fF':>8s} {'junc fF':>8s} {'wire fF':>8s} "
          f"{'trans':>6s} {'fJ':>7s}")
    for block in sorted(set(BLOCKS.values())):
        chosen = [row for row in rows if row[0] == block]
        for row in chosen[:args.nets]:
            print(f"{row[0]:11s} {row[1]:24s} {row[2]:8.2f} {row[3]:8.2f} {row[4]:8.2f} "
                  f"{row[5]:6.2f} {row[6]:7.1f}")
        rest = chosen[args.nets:]
        if rest:
            print(f"{block:11s} {f'{len(rest)} more nets':24s} {sum(r[2] for r in rest):8.2f} "
                  f"{sum(r[3] for r in rest):8.2f} {sum(r[4] for r in rest):8.2f} {'':6s} "
                  f"{sum(r[6] for r in rest):7.1f}")
        print(f"{block:11s} {'total':24s} {sum(r[2] for r in chosen):8.2f} "
              f"{sum(r[3] for r in chosen):8.2f} {sum(r[4] for r in chosen):8.2f} {'':6s} "
              f"{sum(r[6] for r in chosen):7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
