"""Known-answer tests of the energy map of the extracted slice."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import energy_map  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
C = 10e-15

# Macro and slice text in the shape that signoff assembles
SLICE = """* slice, extracted by Magic
.subckt slice wl0 pre_b q flank_l flank_r bl0 vdd vss
X0 bl0 wl0 xcell0_0_q vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 bl0 vss 10f
Cw1 bl0 pre_b 2e-15
Cw2 xsenseamp_latch q 4e-15
Cw3 xsenseamp_latch flank_r 1e-15
Cw4 flank_l bl0 3e-15
Cw5 vdd vss 50e-15
.ends
"""

DECK = """* run at tt
.include cells.spice
.subckt sram32x8 clk margin q0 q1 vdd vss
xs0 wl0 pre_b q0 vdd bl0_1
+ bl0_0 vdd vss slice
xs1 wl0 pre_b q1 bl0_0 vdd bl0_1 vdd vss slice
.ends sram32x8
vdd vdd 0 {vdd}
xmem clk margin q0 q1 vdd 0 sram32x8
.save v(clk) v(vdd)
+ i(vdd)
.control
set wr_singlescale
run
let i_vdd = -i(vdd)
wrdata energy.dat v(clk) v(vdd)
+ i_vdd
rusage
.endc
.end
"""

NODES = ("xmem.bl0_0", "xmem.pre_b", "q0", "xmem.xs0.xsenseamp_latch", "xmem.bl0_1", "vdd")


def write_raw(path, columns, points=None, cut=0):
    """A real binary raw file in ngspice's layout; points overrides the stated count
    and cut drops bytes from the end."""
    names = list(columns)
    table = np.column_stack([columns[n] for n in names])
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    for k, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{k}\t{name}\t{kind}")
    blob = ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(blob[:len(blob) - cut] if cut else blob)


def energy_time(step=10e-12):
    cycles = stimulus.energy_sequence()
    return cycles, np.arange(0, len(cycles) * cycles.period_ns * 1e-9 + step / 2, step)


def swing(t, cycles, count=1, invert=False):
    """count full swings 0 -> vdd -> 0 inside every period, or the inverse."""
    period = cycles.period_ns * 1e-9
    phase = (t / period + 0.25) % 1.0
    v = VDD * (1 - np.abs(((phase * count) % 1.0) * 2 - 1))
    return VDD - v if invert else v


def table_of(caps, waves, rails=("vdd", "0")):
    cycles = stimulus.energy_sequence()
    names = {}
    for _, a, b, _ in caps:
        for net in (a, b):
            names.setdefault(net, net)
    rows, totals = energy_map.net_table(caps, names, set(rails), waves,
                                        energy_map.read_windows(cycles), VDD)
    return {row[0]: row for row in rows}, rows, totals


# Energy of known swings

def test_ground_capacitor_takes_cv2_per_cycle():
    print("energy map: C to ground, one and two full swings a read")
    cycles, t = energy_time()
    for count in (1, 2):
        waves = {"time": t, "a": swing(t, cycles, count), "vdd": np.full_like(t, VDD)}
        rows, _, _ = table_of([("c1", "a", "0", C)], waves)
        assert rows["a"][2] == pytest.approx(C)
        assert rows["a"][3] == pytest.approx(count * C * VDD ** 2, rel=1e-3)
        # To vdd it is the same
        rows, _, _ = table_of([("c1", "vdd", "a", C)], waves)
        assert rows["a"][3] == pytest.approx(count * C * VDD ** 2, rel=1e-3)


def test_coupling_capacitor_together_and_apart():
    print("energy map: coupling C, nets together, apart and one still")
    cycles, t = energy_time()
    up = swing(t, cycles)
    waves = {"time": t, "a": up, "b": up.copy(), "c": swing(t, cycles, invert=True),
             "d": np.full_like(t, 0.7)}
    rows, _, _ = table_of([("c1", "a", "b", C)], waves)
    assert rows["a"][3] == pytest.approx(0, abs=1e-22) and rows["b"][3] == pytest.approx(0, abs=1e-22)

    # Apart, V(a) - V(c) travels 4 vdd a read, so C vdd^2 to each net
    rows, _, _ = table_of([("c1", "a", "c", C)], waves)
    assert rows["a"][3] == pytest.approx(C * VDD ** 2, rel=1e-3)
    assert rows["c"][3] == pytest.approx(C * VDD ** 2, rel=1e-3)
    assert rows["a"][2] == rows["c"][2] == pytest.approx(C)

    # One net still, C vdd^2 shared half each
    rows, _, _ = table_of([("c1", "a", "d", C)], waves)
    assert rows["a"][3] == pytest.approx(C * VDD ** 2 / 2, rel=1e-3)
    assert rows["d"][3] == pytest.approx(C * VDD ** 2 / 2, rel=1e-3)


def test_only_measured_reads_count():
    print("energy map: swings in a write and in the warm-up read are left out")
    cycles, t = energy_time()
    first_read = measure.read_cycles(cycles)[0][0]
    v = np.zeros_like(t)
    for k in (1, first_read):
        rise, _ = measure.period_window(cycles, k)
        v = np.where((t > rise + 1e-9) & (t < rise + 3e-9), VDD, v)
    rows, _, _ = table_of([("c1", "a", "0", C)], {"time": t, "a": v})
    assert rows["a"][3] == pytest.approx(0, abs=1e-22)


def test_rows_sort_by_energy_in_either_order():
    print("energy map: unequal nets sorted largest first, caps in both orders")
    cycles, t = energy_time()
    waves = {"time": t, "small": swing(t, cycles), "large": swing(t, cycles, 2),
             "big_wire": np.full_like(t, VDD / 2)}
    caps = [("c1", "small", "0", C), ("c2", "large", "0", C), ("c3", "big_wire", "0", 50 * C)]
    for order in (caps, caps[::-1]):
        _, rows, _ = table_of(order, waves)
        assert [row[0] for row in rows] == ["large", "small", "big_wire"]
        assert rows[0][3] == pytest.approx(2 * rows[1][3], rel=1e-3)


def test_capacitors_on_one_net_add_up():
    cycles, t = energy_time()
    waves = {"time": t, "a": swing(t, cycles), "b": np.zeros_like(t), "vdd": np.full_like(t, VDD)}
    rows, _, totals = table_of([("c1", "a", "0", C), ("c2", "a", "b", 2 * C),
                                ("c3", "vdd", "0", 5 * C)], waves)
    assert rows["a"][2] == pytest.approx(3 * C)
    assert rows["a"][3] == pytest.approx(C * VDD ** 2 + C * VDD ** 2, rel=1e-3)
    assert rows["b"][3] == pytest.approx(C * VDD ** 2, rel=1e-3)
    # Totals count each capacitor once
    assert totals["farads"] == pytest.approx(3 * C)
    assert totals["joules"] == pytest.approx(3 * C * VDD ** 2, rel=1e-3)
    assert totals["rail_farads"] == pytest.approx(5 * C)
    assert totals["rail_joules"] == pytest.approx(0, abs=1e-22)
    assert "vdd" not in rows and "0" not in rows


def test_missing_node_fails():
    cycles, t = energy_time()
    with pytest.raises(MeasureError, match="no waveform for b"):
        table_of([("c1", "a", "b", C)], {"time": t, "a": swing(t, cycles)})


# Slice and macro netlists

def test_slice_map_names_own_nets_and_ports():
    print("energy map: slice nets mapped onto the macro")
    deck = energy_map.join_lines(DECK)
    cells = energy_map.join_lines(SLICE)
    caps, names, rails = energy_map.slice_map(deck, cells, 0)
    assert len(caps) == 6
    assert caps[0] == ("cw0", "bl0", "vss", pytest.approx(10e-15))
    assert names["xsenseamp_latch"] == "xmem.xs0.xsenseamp_latch"
    assert names["bl0"] == "xmem.bl0_0"
    assert names["pre_b"] == "xmem.pre_b"
    assert names["q"] == "q0"
    assert names["flank_l"] == "vdd"
    assert names["flank_r"] == "xmem.bl0_1"
    assert names["vss"] == "0"
    assert rails == {"vdd", "0"}
    _, names, _ = energy_map.slice_map(deck, cells, 1)
    assert names["q"] == "q1" and names["flank_l"] == "xmem.bl0_0"
    assert names["xsenseamp_latch"] == "xmem.xs1.xsenseamp_latch"


def test_slice_map_fails_without_an_instance_or_capacitors():
    deck = energy_map.join_lines(DECK)
    with pytest.raises(MeasureError, match="xs2"):
        energy_map.slice_map(deck, energy_map.join_lines(SLICE), 2)
    bare = "\n".join(line for line in SLICE.splitlines() if not line.startswith("Cw"))
    with pytest.raises(MeasureError, match="no capacitor"):
        energy_map.slice_map(deck, energy_map.join_lines(bare), 0)
    with pytest.raises(MeasureError, match="twice"):
        energy_map.slice_map(deck, energy_map.join_lines(SLICE + SLICE), 0)
    with pytest.raises(MeasureError, match="both"):
        energy_map.slice_map(energy_map.join_lines(DECK + SLICE), energy_map.join_lines(SLICE), 0)


@pytest.mark.parametrize("token, value", [("1.5e-15", 1.5e-15), ("10f", 1e-14), ("2.2p", 2.2e-12),
                                          ("3meg", 3e6), ("4fF", 4e-15), ("c=0.5f", None)])
def test_spice_numbers(token, value):
    if value is None:
        caps = energy_map.capacitors([f"c1 a b {token}"])
        assert caps[0][3] == pytest.approx(0.5e-15)
    else:
        assert energy_map.spice_number(token) == pytest.approx(value)


@pytest.mark.parametrize("line", ["Cw0 a b", "Cw0 a b ten", "Cw0 a b -1f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(MeasureError):
        energy_map.capacitors([line])


def test_variant_keeps_every_node():
    lines = energy_map.variant(energy_map.join_lines(DECK))
    assert not any(line.startswith((".save", "wrdata", "+")) for line in lines)
    at = lines.index("run")
    assert lines[at + 1:at + 3] == ["set filetype=binary", "write all.raw"]
    with pytest.raises(MeasureError, match="run"):
        energy_map.variant([line for line in DECK.splitlines() if line != "run"])


# Raw files

def raw_columns():
    cycles, t = energy_time(50e-12)
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, -1e-3)}
    for node in NODES[:-1]:
        columns[f"v({node})"] = swing(t, cycles)
    columns["v(xmem.xs0.x0.internal)"] = np.zeros_like(t)
    return columns


def test_raw_round_trip(tmp_path):
    print("energy map: raw file written and read back")
    columns = raw_columns()
    write_raw(tmp_path / "all.raw", columns)
    waves = energy_map.read_raw(tmp_path / "all.raw")
    assert set(waves) == {"time", "vdd", "i(vdd)", *NODES[:-1], "xmem.xs0.x0.internal"}
    assert np.array_equal(waves["xmem.pre_b"], columns["v(xmem.pre_b)"])
    assert np.array_equal(waves["i(vdd)"], columns["i(vdd)"])


@pytest.mark.parametrize("fault", ["cut", "points", "no_binary", "count", "order", "nan", "time"])
def test_garbled_raw_fails(tmp_path, fault):
    print(f"energy map: raw file with fault {fault}")
    columns = raw_columns()
    path = tmp_path / "all.raw"
    if fault == "cut":
        write_raw(path, columns, cut=8)
    elif fault == "points":
        write_raw(path, columns, points=len(columns["time"]) + 1)
    elif fault == "nan":
        columns["v(q0)"] = columns["v(q0)"].copy()
        columns["v(q0)"][5] = np.nan
        write_raw(path, columns)
    elif fault == "time":
        columns["time"] = columns["time"][::-1].copy()
        write_raw(path, columns)
    else:
        write_raw(path, columns)
        text = path.read_bytes()
        if fault == "no_binary":
            text = text.replace(b"Binary:", b"Values:")
        elif fault == "count":
            text = text.replace(b"No. Variables: ", b"No. Variables: 1")
        else:
            text = text.replace(b"\t1\tv(vdd)", b"\t9\tv(vdd)")
        path.write_bytes(text)
    with pytest.raises(MeasureError):
        energy_map.read_raw(path)


def test_empty_or_missing_raw_fails(tmp_path):
    (tmp_path / "all.raw").write_bytes(b"")
    for path in (tmp_path / "all.raw", tmp_path / "none.raw"):
        with pytest.raises(MeasureError):
            energy_map.read_raw(path)


# Whole script on a finished run

def run_folder(tmp_path, columns):
    folder = tmp_path / "spec" / "energy" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(SLICE)
    write_raw(folder / "all.raw", columns)
    return folder


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "energy_map.py"), str(folder),
                           "--reuse"], capture_output=True, text=True)


def test_script_prints_each_net_and_the_totals(tmp_path):
    print("energy map: the script on a finished run, raw file reused")
    folder = run_folder(tmp_path, raw_columns())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split() for line in result.stdout.splitlines() if line.strip()}

    # bl0 swings against vss, pre_b (together) and flank_l on vdd: 13 fF of C vdd^2
    # less 2 fF that moves with it
    bl0 = lines["bl0"]
    assert float(bl0[2]) == pytest.approx(15.0)
    assert float(bl0[3]) == pytest.approx(13e-15 * VDD ** 2 * 1e15, rel=1e-3)
    assert float(lines["pre_b"][3]) == pytest.approx(0, abs=0.01)
    assert float(lines["slice"][-1]) == pytest.approx(13 * VDD ** 2, rel=1e-3)
    assert float(lines["slice"][-2]) == pytest.approx(20.0)
    assert float(lines["between"][-2]) == pytest.approx(50.0)
    assert float(lines["eight"][-1]) == pytest.approx(8 * 13 * VDD ** 2, rel=1e-3)
    assert float(lines["pin"][-2]) == pytest.approx(1.8e-3 * 10e-9 * 1e12, rel=1e-3)

    # Sorted by energy, largest first
    order = [line.split()[0] for line in result.stdout.splitlines()[4:9]]
    assert order == ["bl0", "flank_r", "pre_b", "q", "xsenseamp_latch"]
    assert os.path.exists(folder / "all.raw")


def test_script_fails_on_a_missing_node(tmp_path):
    columns = raw_columns()
    del columns["v(xmem.xs0.xsenseamp_latch)"]
    run_folder(tmp_path, columns)
    result = run_script(tmp_path)
    assert result.returncode != 0 and "xmem.xs0.xsenseamp_latch" in result.stderr


def test_script_fails_on_a_truncated_raw_file(tmp_path):
    folder = run_folder(tmp_path, raw_columns())
    blob = (folder / "all.raw").read_bytes()
    (folder / "all.raw").write_bytes(blob[:len(blob) // 2])
    result = run_script(tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr


def test_script_fails_without_a_run(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0 and "run.sp" in result.stderr
