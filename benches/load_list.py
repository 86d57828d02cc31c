#!/usr/bin/env python3
"""Load list of the whole macro, net by net."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import energy_map  # noqa: E402
import energy_split  # noqa: E402
import measure  # noqa: E402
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
SLICE = re.compile(r"xmem\.xs(\d+)(\.|$)")
SLICES = energy_map.SLICES

# Slice nets by group, matched on the slice's own name of the net
GROUPS = [
    ("bit lines", r"(bl|blb)[01]$"),
    ("cells", r"xcell"),
    ("data lines", r"(dl|dlb)$"),
    ("write driver", r"xwritedriver[._]"),
    ("amplifier", r"xsenseamp[._]"),
    ("q", r"q$"),
]

# The whole list must come this close to the pin's energy
TOLERANCE = 0.10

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
    return sum(filtered_travel(values.tolist()) for values in energy_map.windowed(t, v, windows))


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


def block_of(owner):
    """The block of a device named owner, slice K as sliceK, or None."""
    match = SLICE.match(owner)
    if match:
        return f"slice{match.group(1)}"
    return next((b for p, b in BLOCKS.items() if owner == p or owner.startswith(p + ".")), None)


def owners(devices):
    """{net: block} for every net that a device of a block drives."""
    found = {}
    for owner, _, drain, _, source, *_ in devices:
        block = block_of(owner)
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
    """Subcircuits of the run's deck and cells, the macro's nodes in the deck, and the
    deck's own lines outside every subcircuit."""
    lines = []
    for name in ("cells.spice", "run.sp"):
        with open(os.path.join(run, name)) as handle:
            lines += join_lines(handle.read())
    cells = energy_map.subcircuits(lines)
    top = energy_map.top_level(lines)
    nodes = energy_map.instance_nodes(top, energy_map.MACRO_INSTANCE, energy_map.MACRO_CELL)
    return cells, nodes, top


def outside(cells, top):
    """(devices, capacitors) of the deck's instances and capacitors beside the macro,
    which load its pins (the q loads)."""
    devices, caps = [], []
    control = False
    for line in top:
        tokens = line.lower().split()
        if not tokens:
            continue

        # Skip the control block's commands
        if tokens[0] in (".control", ".endc"):
            control = tokens[0] == ".control"
            continue
        if control:
            continue
        if tokens[0].startswith("c"):
            caps += energy_map.capacitors([line])
        elif tokens[0].startswith("x") and tokens[0] != energy_map.MACRO_INSTANCE:
            positional = [t for t in tokens[1:] if "=" not in t]
            if len(positional) < 2:
                raise MeasureError(f"unparsed instance: {line.strip()}")
            found = flatten(cells, positional[-1], tokens[0], positional[:-1])
            devices += found[0]
            caps += found[1]
    return devices, caps


def slice_ports(cells, nodes, index):
    """{node: port name} of the nets that slice index takes through its ports."""
    macro_ports, body = cells[energy_map.MACRO_CELL]
    if energy_map.SLICE_CELL not in cells:
        raise MeasureError(f"no subcircuit {energy_map.SLICE_CELL}")
    ports = cells[energy_map.SLICE_CELL][0]
    inside = energy_map.instance_nodes(body, f"xs{index}", energy_map.SLICE_CELL)
    if len(inside) != len(ports) or len(nodes) != len(macro_ports):
        raise MeasureError(f"xs{index} has {len(inside)} nodes for {len(ports)} slice ports")
    pins = dict(zip(macro_ports, nodes))
    found = {}
    for port, net in zip(ports, inside):
        node = pins.get(net, f"{energy_map.MACRO_INSTANCE}.{net}")
        if node not in RAILS:
            found.setdefault(node, port)
    return found


def group_of(name):
    for group, pattern in GROUPS:
        if re.match(pattern, name):
            return group
    return "other"


def slice_rows(rows, cells, nodes, count=SLICES):
    """Rows (group, slice net, gate, junction, wire, transitions, fJ of slice 0, fJ of
    every slice) of the slices' nets, by the slice's own net names."""
    local = {}
    for index in range(count):
        ports = slice_ports(cells, nodes, index)
        prefix = f"{energy_map.MACRO_INSTANCE}.xs{index}."
        for block, net, gate, junction, wire, transitions, energy in rows:
            if block != f"slice{index}":
                continue
            name = net[len(prefix):] if net.startswith(prefix) else ports.get(net)
            if name is None:
                raise MeasureError(f"slice {index} drives {net}, which is none of its ports")
            entry = local.setdefault(name, {"first": None, "total": 0.0})
            entry["total"] += energy
            if index == 0:
                entry["first"] = (gate, junction, wire, transitions, energy)
    found = []
    for name, entry in local.items():
        if entry["first"] is None:
            raise MeasureError(f"slice 0 does not drive {name}, which another slice does")
        found.append((group_of(name), name, *entry["first"], entry["total"]))
    order = [group for group, _ in GROUPS] + ["other"]
    found.sort(key=lambda row: (order.index(row[0]), -row[7], row[1]))
    return found


def split_shares(run):
    """{block: pJ a read} from the split deck's results in run."""
    path = os.path.join(run, "split.dat")
    if not os.path.isfile(path):
        raise MeasureError(f"no split.dat in {run}; run benches/energy_split.py {run} first")
    data = measure.load(path)
    shares = {}
    for block in ("control", "predecoder", "delay", "slices"):
        column = f"v.{energy_map.MACRO_INSTANCE}.v_{block}"
        if f"i({column})" not in data:
            raise MeasureError(f"{path} has no column i({column})")
        shares[block] = energy_split.read_energy_pj(data, column) * 1e3
    return shares


def within(listed, pin, tolerance=TOLERANCE):
    """True if listed is within tolerance of pin, both positive."""
    if not pin > 0 or not listed > 0:
        raise MeasureError(f"cannot compare {listed:g} fJ with {pin:g} fJ at the pin")
    return abs(listed / pin - 1) <= tolerance


def print_block(block, chosen, count):
    for row in chosen[:count]:
        print(f"{row[0]:11s} {row[1]:24s} {row[2]:8.2f} {row[3]:8.2f} {row[4]:8.2f} "
              f"{row[5]:6.2f} {row[6]:7.1f}")
    rest = chosen[count:]
    if rest:
        print(f"{block:11s} {f'{len(rest)} more nets':24s} {sum(r[2] for r in rest):8.2f} "
              f"{sum(r[3] for r in rest):8.2f} {sum(r[4] for r in rest):8.2f} {'':6s} "
              f"{sum(r[6] for r in rest):7.1f}")
    print(f"{block:11s} {'total':24s} {sum(r[2] for r in chosen):8.2f} "
          f"{sum(r[3] for r in chosen):8.2f} {sum(r[4] for r in chosen):8.2f} {'':6s} "
          f"{sum(r[6] for r in chosen):7.1f}")


def print_slices(rows, count):
    print(f"\n{'group':13s} {'slice net':30s} {'gate fF':>8s} {'junc fF':>8s} {'wire fF':>8s} "
          f"{'trans':>6s} {'fJ s0':>7s} {f'fJ x{SLICES}':>7s} {'fJ all':>7s}")
    groups = [group for group, _ in GROUPS] + ["other"]
    for group in groups:
        chosen = [row for row in rows if row[0] == group]
        if not chosen:
            continue
        for row in chosen[:count]:
            print(f"{row[0]:13s} {row[1]:30s} {row[2]:8.2f} {row[3]:8.2f} {row[4]:8.2f} "
                  f"{row[5]:6.2f} {row[6]:7.1f} {SLICES * row[6]:7.1f} {row[7]:7.1f}")
        rest = chosen[count:]
        if rest:
            print(f"{group:13s} {f'{len(rest)} more nets':30s} {sum(r[2] for r in rest):8.2f} "
                  f"{sum(r[3] for r in rest):8.2f} {sum(r[4] for r in rest):8.2f} {'':6s} "
                  f"{sum(r[6] for r in rest):7.1f} {SLICES * sum(r[6] for r in rest):7.1f} "
                  f"{sum(r[7] for r in rest):7.1f}")
        print(f"{group:13s} {'total':30s} {sum(r[2] for r in chosen):8.2f} "
              f"{sum(r[3] for r in chosen):8.2f} {sum(r[4] for r in chosen):8.2f} {'':6s} "
              f"{sum(r[6] for r in chosen):7.1f} {SLICES * sum(r[6] for r in chosen):7.1f} "
              f"{sum(r[7] for r in chosen):7.1f}")
    print(f"{'slices':13s} {'total':30s} {'':8s} {'':8s} {'':8s} {'':6s} "
          f"{sum(r[6] for r in rows):7.1f} {SLICES * sum(r[6] for r in rows):7.1f} "
          f"{sum(r[7] for r in rows):7.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of an energy run at tt, holding run.sp and cells.spice")
    parser.add_argument("--reuse", action="store_true", help="read the run's all.raw again")
    parser.add_argument("--nets", type=int, default=12, help="nets listed a block or group, the rest summed")
    args = parser.parse_args(argv)
    try:
        run = energy_map.locate(args.run)
        cells, nodes, top = netlist(run)
        devices, caps = flatten(cells, energy_map.MACRO_CELL, energy_map.MACRO_INSTANCE, nodes)
        load_devices, load_caps = outside(cells, top)
        shares = split_shares(run)
        if not args.reuse:
            print(f"load_list: simulating {run} with every node kept", flush=True)
            energy_map.simulate(run)
        print(f"load_list: reading {os.path.join(run, energy_map.RAW)}", flush=True)
        waves = energy_map.read_raw(os.path.join(run, energy_map.RAW))
        cycles = stimulus.SEQUENCES["energy"]()
        windows = energy_map.read_windows(cycles)
        vdd = float(waves["vdd"].mean())
        print(f"load_list: {len(devices)} devices and {len(caps)} capacitors in the macro, "
              f"{len(load_devices)} devices and {len(load_caps)} capacitors beside it", flush=True)
        rows = load_list(devices + load_devices, caps + load_caps, waves, windows, vdd)
        slices = slice_rows(rows, cells, nodes)
        pin = energy_map.supply_energy(waves, cycles) * 1e15
    except (MeasureError, OSError) as error:
        print(f"load_list: {error}", file=sys.stderr)
        return 1

    # Print the periphery's nets by block, largest first
    print(f"{'block':11s} {'net':24s} {'gate fF':>8s} {'junc fF':>8s} {'wire fF':>8s} "
          f"{'trans':>6s} {'fJ':>7s}")
    for block in sorted(set(BLOCKS.values())):
        print_block(block, [row for row in rows if row[0] == block], args.nets)

    # Print the slices' nets by group
    print_slices(slices, args.nets)

    # Set each block's list against its share and the whole list against the pin
    listed = {block: sum(r[6] for r in rows if r[0] == block) for block in set(BLOCKS.values())}
    listed["slices"] = sum(r[7] for r in slices)
    total = sum(listed.values())
    print(f"\n{'block':11s} {'listed fJ':>10s} {'split fJ':>10s} {'listed/split':>13s}")
    for block, share in list(shares.items()) + [("total", sum(shares.values()))]:
        mine = total if block == "total" else listed[block]
        ratio = f"{mine / share:13.3f}" if share > 0 else f"{'-':>13s}"
        print(f"{block:11s} {mine:10.1f} {share:10.1f} {ratio}")
    print(f"pin energy a read in this run: {pin:.1f} fJ, listed/pin {total / pin:.3f}")
    try:
        if not within(total, pin):
            print(f"load_list: the list's {total:.1f} fJ is more than {TOLERANCE:.0%} from the "
                  f"pin's {pin:.1f} fJ", file=sys.stderr)
            return 1
    except MeasureError as error:
        print(f"load_list: {error}", file=sys.stderr)
        return 1
    print(f"load_list: the list is within {TOLERANCE:.0%} of the pin")
    return 0


if __name__ == "__main__":
    sys.exit(main())
