#!/usr/bin/env python3
"""Weak read of a diff mismatch run."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
import stimulus  # noqa: E402

BENCH = "diff"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
TOLERANCE_MV = 1.0
NFET = "sky130_fd_pr__nfet_01v8"
ROLES = ("access_bl", "access_blb", "down_q", "down_qb")
QUANTITIES = ("vth", "id")
# delvto holds the device's own draw (mismatch and corner), apart from its bias
DRAW = "delvto"


class WeakReadError(Exception):
    pass


def read_figures(path):
    """{name: value} of the lines 'name = number' in a log; a repeated or unreadable
    value fails."""
    if not os.path.isfile(path):
        raise WeakReadError(f"missing file {path}")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match[1], match[2]
            try:
                value = float(text)
            except ValueError:
                raise WeakReadError(f"{path}: {name} = {text} is not a number") from None
            if not math.isfinite(value):
                raise WeakReadError(f"{path}: {name} = {text} is not finite")
            if name in figures:
                raise WeakReadError(f"{path}: {name} is printed twice")
            figures[name] = value
    return figures


def sample_folders(run):
    """{index: folder} of the samples of the diff bench in a signoff --out folder. The
    indices must run from 1 with no gap, and come from one corner."""
    bench = os.path.join(run, "spec", BENCH)
    if not os.path.isdir(bench):
        raise WeakReadError(f"no folder {bench}")
    folders = {}
    corners = set()
    for name in sorted(os.listdir(bench)):
        match = SAMPLE.match(name)
        if match:
            corners.add(match["corner"])
            folders[int(match["index"])] = os.path.join(bench, name)
    if not folders:
        raise WeakReadError(f"{bench} holds no mismatch sample")
    if len(corners) > 1:
        raise WeakReadError(f"{bench} holds samples of corners {sorted(corners)}")
    missing = sorted(set(range(1, max(folders) + 1)) - set(folders))
    if missing:
        raise WeakReadError(f"{bench}: samples {missing} are missing")
    return folders


def sample_dv(folder):
    """dv_mv that measure.py printed for one sample, in the post-processing log."""
    path = os.path.join(folder, "post.log")
    figures = read_figures(path)
    if "dv_mv" not in figures:
        raise WeakReadError(f"{path}: no figure dv_mv")
    return figures["dv_mv"]


def worst_sample(values):
    """(index, dv_mv) of the sample with the smallest dv_mv."""
    if not values:
        raise WeakReadError("no sample to choose from")
    index = min(values, key=lambda key: (values[key], key))
    return index, values[index]


def check_reproduced(recorded_mv, rerun_mv, tolerance_mv=TOLERANCE_MV):
    if not (math.isfinite(recorded_mv) and math.isfinite(rerun_mv)):
        raise WeakReadError(f"dv_mv of {recorded_mv} and {rerun_mv} cannot be compared")
    if abs(rerun_mv - recorded_mv) > tolerance_mv:
        raise WeakReadError(f"the rerun gives dv_mv = {rerun_mv:.2f}, the sample printed "
                            f"{recorded_mv:.2f}, more than {tolerance_mv:g} mV apart, so the "
                            "rerun is not the same sample")


def spice_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
    return lines


def subcircuits(*paths):
    """{name: [(ports, [instance lines]) of each definition]} of netlists, names in
    lower case."""
    circuits = {}
    current = None
    lines = [(path, line) for path in paths for line in spice_lines(path)]
    for path, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword.startswith(".ends"):
            if current is None:
                raise WeakReadError(f"{path}: .ends without .subckt")
            circuits.setdefault(current[0], []).append(current[1:])
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append([word.lower() for word in words])
    return circuits


def circuit(circuits, name):
    """(ports, instances) of a subcircuit that is defined exactly once."""
    found = circuits.get(name, [])
    if len(found) != 1:
        raise WeakReadError(f"subcircuit {name} is defined {len(found)} times")
    return found[0]


def instance_nodes(words):
    """(name, nodes, subcircuit) of an instance line; the subcircuit is the last word
    before the parameters."""
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1]


def slice_nets(circuits, slice_index):
    """{port of the slice: net of the macro} for slice xs<k>."""
    ports = circuit(circuits, "slice")[0]
    for words in circuit(circuits, "sram32x8")[1]:
        name, nodes, cell = instance_nodes(words)
        if name == f"xs{slice_index}" and cell == "slice":
            if len(nodes) != len(ports):
                raise WeakReadError(f"xs{slice_index} has {len(nodes)} nodes, the slice "
                                    f"{len(ports)} ports")
            return dict(zip(ports, nodes))
    raise WeakReadError(f"sram32x8 has no slice xs{slice_index}")


def cell_devices(circuits, column, row):
    """{role: instance name inside the slice} of the four NFETs of cell (column, row).
    An extracted slice is flat, so its devices are found by their nets."""
    cell = f"xcell{column}_{row}"
    instances = circuit(circuits, "slice")[1]

    # Take the schematic's names where the cell is an instance
    for words in instances:
        if words[0] == cell:
            return {role: f"{cell}.x{role}" for role in ROLES}

    # Find each device of the extracted slice by its drain, gate and source
    q, qb = f"{cell}_q", f"{cell}_qb"
    wanted = {
        "access_bl": (f"wl{row}", {f"bl{column}", q}),
        "access_blb": (f"wl{row}", {f"blb{column}", qb}),
        "down_q": (qb, {q, "vss"}),
        "down_qb": (q, {qb, "vss"}),
    }
    found = {role: [] for role in ROLES}
    for words in instances:
        name, nodes, model = instance_nodes(words)
        if model != NFET or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        for role, (want_gate, channel) in wanted.items():
            if gate == want_gate and {drain, source} == channel:
                found[role].append(name)
    for role, names in found.items():
        if len(names) != 1:
            raise WeakReadError(f"{cell}: {len(names)} devices match {role}: {names}")
    return {role: names[0] for role, names in found.items()}


def device_vector(slice_index, instance, quantity):
    return f"@m.xmem.xs{slice_index}.{instance}.m{NFET}[{quantity}]"


def rerun_deck(text, vectors, printed=(), output="weak.dat"):
    """The sample's deck, saving vectors as well and writing them to output after the
    bench's own wrdata, then printing the printed quantities."""
    lines = text.splitlines()
    at = [k for k, line in enumerate(lines) if line.lower().startswith(f"wrdata {BENCH}.dat")]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(at) != 1 or not ends:
        raise WeakReadError(f"the deck has {len(at)} 'wrdata {BENCH}.dat' lines and "
                            f"{len(ends)} .end lines, so the extra vectors have no place")
    listed = " ".join(vectors)
    lines[at[0] + 1:at[0] + 1] = [f"wrdata {output} {listed}"] + [f"print {name}"
                                                                   for name in printed]
    end = max(k for k, line in enumerate(lines) if line.strip().lower() == ".end")
    lines.insert(end, f".save {listed}")
    return "\n".join(lines) + "\n"


def printed_values(path, names):
    """{name: value} of the lines 'name = number' that ngspice's print wrote."""
    wanted = {name.lower(): name for name in names}
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].lower() in wanted:
                try:
                    values[wanted[words[0].lower()]] = float(words[2])
                except ValueError:
                    raise WeakReadError(f"{path}: {line.strip()} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise WeakReadError(f"{path}: ngspice printed no value of {missing}")
    return values


def run_sample(folder, scratch, spiceinit, vectors, printed):
    """Rerun a sample's own deck in a copy of its folder, with signoff's .spiceinit."""
    if not os.path.isfile(os.path.join(spiceinit, ".spiceinit")):
        raise WeakReadError(f"no .spiceinit in {spiceinit}")
    if os.path.exists(scratch):
        shutil.rmtree(scratch)
    shutil.copytree(folder, scratch, ignore=shutil.ignore_patterns("*.dat", "*.raw"))
    deck = os.path.join(scratch, "run.sp")
    with open(deck) as handle:
        text = rerun_deck(handle.read(), vectors, printed)
    with open(deck, "w") as handle:
        handle.write(text)

    # Run with signoff's .spiceinit, because without it the same seed gives another sample
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(spiceinit))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(os.path.join(scratch, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        raise WeakReadError(f"ngspice ended with code {result.returncode} in {scratch}")
    return cpu


def load_vectors(path, vectors):
    """Columns of a wrdata file by the vectors that were asked for, in their order."""
    data = measure.load(path)
    columns = list(data.values())
    if len(columns) != len(vectors) + 1:
        raise WeakReadError(f"{path} holds {len(columns) - 1} vectors, not {len(vectors)}")
    table = {"time": columns[0]}
    table.update(zip(vectors, columns[1:]))
    return table


def weakest_read(data, cycles):
    """(period, slice, dv) of the smallest signed differential over every read."""
    vdd = measure.supply(data)
    entries = []
    for k, _ in measure.read_cycles(cycles):
        for bit, (_, value) in enumerate(measure.read_differentials(data, cycles, k, vdd)):
            entries.append((value, k, bit))
    if not entries:
        raise WeakReadError("the sequence has no read")
    value, k, bit = min(entries)
    return k, bit, value


def neighbour_slice(data, cycles, k, weak):
    """Slice of the same read whose differential is the median of the others."""
    vdd = measure.supply(data)
    values = measure.read_differentials(data, cycles, k, vdd)
    others = sorted((value, bit) for bit, (_, value) in enumerate(values) if bit != weak)
    return others[(len(others) - 1) // 2][1]


def falling_side(losses):
    """'bl' or 'blb', whichever lost more by sae."""
    return "bl" if losses["bl"] > losses["blb"] else "blb"


def path_roles(side):
    """Access and pull-down devices that discharge the given line."""
    return ("access_bl", "down_q") if side == "bl" else ("access_blb", "down_qb")


def name_device(side, weak_vth, neighbour_vth):
    """(role, shift) of the discharging device whose threshold rose most above the
    neighbour's, or None if neither rose."""
    shifts = [(weak_vth[role] - neighbour_vth[role], role) for role in path_roles(side)]
    shift, role = max(shifts)
    if not shift > 0:
        return None
    return role, shift


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff --out folder of a diff mismatch run")
    parser.add_argument("--scratch", help="folder for the rerun, RUN/weak_read if not given")
    args = parser.parse_args(argv)
    scratch_root = args.scratch or os.path.join(args.run, "weak_read")

    try:
        # Pick the sample with the smallest dv_mv
        folders = sample_folders(args.run)
        values = {}
        for index, folder in sorted(folders.items()):
            values[index] = sample_dv(folder)
            print(f"weak_read: sample {index}: dv_mv = {values[index]:.2f}", file=sys.stderr)
        index, recorded = worst_sample(values)
        folder = folders[index]
        print(f"weak_read: worst sample {index} ({folder})", file=sys.stderr)

        # Find the weak read and its cells in the sample's own waveform
        cycles = stimulus.SEQUENCES[BENCH]()
        first = measure.load(os.path.join(folder, f"{BENCH}.dat"))
        k, weak, _ = weakest_read(first, cycles)
        neighbour = neighbour_slice(first, cycles, k, weak)
        word = cycles[k].word
        row, column = word >> 1, word & 1
        circuits = subcircuits(os.path.join(folder, "cells.spice"),
                               os.path.join(folder, "run.sp"))
        devices = cell_devices(circuits, column, row)
        nets = {bit: slice_nets(circuits, bit) for bit in (weak, neighbour)}

        # List the extra vectors of the rerun
        lines = {bit: {side: f"v(xmem.{nets[bit][side + str(column)]})" for side in ("bl", "blb")}
                 for bit in (weak, neighbour)}
        vectors = ["v(clk)", "v(vdd)", "v(xmem.sae)"]
        for bit in (weak, neighbour):
            vectors += list(lines[bit].values())
            vectors += [device_vector(bit, devices[role], quantity)
                        for role in ROLES for quantity in QUANTITIES]
        draws = {bit: {role: device_vector(bit, devices[role], DRAW) for role in ROLES}
                 for bit in (weak, neighbour)}
        printed = [name for bit in draws for name in draws[bit].values()]

        # Rerun the sample and check that it is the same sample
        scratch = os.path.join(scratch_root, os.path.basename(folder))
        print(f"weak_read: rerunning sample {index} in {scratch}", file=sys.stderr)
        cpu = run_sample(folder, scratch, os.path.join(args.run, "spice"), vectors, printed)
        rerun = measure.load(os.path.join(scratch, f"{BENCH}.dat"))
        rerun_mv = measure.diff_figures(rerun, cycles)["dv_mv"]
        check_reproduced(recorded, rerun_mv)
        if weakest_read(rerun, cycles)[:2] != (k, weak):
            raise WeakReadError("the rerun's weakest read is another read or slice")

        # Sample the bit lines and the devices at sae
        extra = load_vectors(os.path.join(scratch, "weak.dat"), vectors)
        vdd = measure.supply(rerun)
        sae = measure.sae_rise(rerun, cycles, k, vdd)
        at = lambda name: measure.value_at(extra["time"], extra[name], sae)
        losses = {bit: {side: vdd - at(net) for side, net in lines[bit].items()}
                  for bit in (weak, neighbour)}
        quantities = {bit: {quantity: {role: at(device_vector(bit, devices[role], quantity))
                                       for role in ROLES} for quantity in QUANTITIES}
                      for bit in (weak, neighbour)}
        differentials = measure.read_differentials(rerun, cycles, k, vdd)
        drawn = printed_values(os.path.join(scratch, "run.log"), printed)
    except (WeakReadError, measure.MeasureError, OSError) as error:
        print(f"weak_read: {error}", file=sys.stderr)
        return 1

    # Report the read, its lines and its devices
    side = falling_side(losses[weak])
    if falling_side(losses[neighbour]) != side:
        print("weak_read: the neighbour discharges the other line", file=sys.stderr)
        return 1
    print(f"sample {index}: dv_mv = {recorded:.2f} printed, {rerun_mv:.2f} in the rerun "
          f"(CPU {cpu:.0f} s)")
    print(f"read in period {k}: word {word}, row {row}, column {column}, "
          f"data 0x{cycles[k].data:02X}, at sae {sae * 1e9:.3f} ns")
    print(f"weak slice {weak}: dv = {differentials[weak][1] * 1e3:.1f} mV; neighbour slice "
          f"{neighbour}: dv = {differentials[neighbour][1] * 1e3:.1f} mV")
    print()
    print("| Line | Weak, loss at sae (V) | Neighbour, loss at sae (V) | Neighbour / weak |")
    print("|---|---|---|---|")
    for name in ("bl", "blb"):
        weak_loss, other_loss = losses[weak][name], losses[neighbour][name]
        ratio = other_loss / weak_loss if weak_loss > 0 else math.inf
        print(f"| {name}{column} | {weak_loss:.3f} | {other_loss:.3f} | {ratio:.2f} |")
    print()
    print(f"| Device of xcell{column}_{row} | Weak vth (mV) | Neighbour vth (mV) | Shift (mV) "
          "| Shift of delvto (mV) | Weak id (uA) | Neighbour id (uA) |")
    print("|---|---|---|---|---|---|---|")
    weak_vth = quantities[weak]["vth"]
    other_vth = quantities[neighbour]["vth"]
    for role in ROLES:
        print(f"| {role} ({devices[role]}) | {weak_vth[role] * 1e3:.1f} "
              f"| {other_vth[role] * 1e3:.1f} | {(weak_vth[role] - other_vth[role]) * 1e3:+.1f} "
              f"| {(drawn[draws[weak][role]] - drawn[draws[neighbour][role]]) * 1e3:+.1f} "
              f"| {abs(quantities[weak]['id'][role]) * 1e6:.1f} "
              f"| {abs(quantities[neighbour]['id'][role]) * 1e6:.1f} |")
    print()
    named = name_device(side, weak_vth, other_vth)
    if named is None:
        print(f"No device of slice {weak}'s cell on {side}{column} has a higher vth than "
              "its neighbour's, so the cell does not explain the weak read.")
    else:
        role, shift = named
        print(f"Weak device: xmem.xs{weak}.{devices[role]} ({role} of xcell{column}_{row}), "
              f"vth {shift * 1e3:+.1f} mV from slice {neighbour}'s.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
