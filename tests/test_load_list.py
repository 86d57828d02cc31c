"""Known-answer tests of the periphery load list."""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)

import load_list  # noqa: E402
import test_energy_map  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8

# An inverter in the control drives out into a wire and the gate of an NMOS in the
# predecoder, which drives its own node
CELLS = {
    "sram32x8": (["a", "vdd", "vss"], [
        "xctl a out vdd vss inv",
        "xdec out far vdd vss pull",
        "cw_out out vss 10f",
    ]),
    "inv": (["in", "out", "vdd", "vss"], [
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]),
    "pull": (["in", "out", "vdd", "vss"], [
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=0 as=0 pd=0 ps=0",
    ]),
}


def flat():
    return load_list.flatten(CELLS, "sram32x8", "xmem", ["a", "vdd", "0"])


def waves(swings):
    """out rises and falls swings times in each of two 10 ns windows."""
    t = np.linspace(0, 20e-9, 4001)
    out = np.zeros_like(t)
    for k in range(2):
        for n in range(swings):
            start = k * 10e-9 + n * 4e-9 / swings + 1e-9
            out = np.where((t >= start) & (t < start + 2e-9 / swings), VDD, out)
    return {"time": t, "xmem.out": out, "xmem.far": np.zeros_like(t), "a": VDD - out,
            "vdd": np.full_like(t, VDD)}


def test_known_load_and_energy():
    devices, caps = flat()
    rows = load_list.load_list(devices, caps, waves(1), [(0, 10e-9), (10e-9, 20e-9)], VDD)
    row = next(r for r in rows if r[1] == "xmem.out")
    assert row[0] == "control"
    # 10 um of predecoder NMOS gate, two junctions, 10 fF of wire
    assert row[2] == pytest.approx(10 * (0.40 + 7.4 * 0.15), rel=1e-6)
    junction = 0.58 * 0.59 + 4.58 * 0.087 + 0.29 * 1.02 + 2.58 * 0.055
    assert row[3] == pytest.approx(junction, rel=1e-6)
    assert row[4] == pytest.approx(10.0, rel=1e-6)
    # One rise and one fall a read: C vdd squared
    assert row[5] == pytest.approx(2.0, abs=0.01)
    assert row[6] == pytest.approx((row[2] + row[3] + row[4]) * VDD ** 2, rel=0.01)


def test_energy_follows_the_swings():
    devices, caps = flat()
    once = load_list.load_list(devices, caps, waves(1), [(0, 10e-9), (10e-9, 20e-9)], VDD)
    twice = load_list.load_list(devices, caps, waves(2), [(0, 10e-9), (10e-9, 20e-9)], VDD)
    energy = {r[1]: r[6] for r in once}
    assert {r[1]: r[6] for r in twice}["xmem.out"] == pytest.approx(2 * energy["xmem.out"],
                                                                    rel=0.01)


def test_nets_go_to_the_block_that_drives_them():
    devices, caps = flat()
    rows = load_list.load_list(devices, caps, waves(1), [(0, 10e-9), (10e-9, 20e-9)], VDD)
    assert {r[1]: r[0] for r in rows} == {"xmem.out": "control", "xmem.far": "predecoder"}


def test_missing_waveform_fails():
    devices, caps = flat()
    data = waves(1)
    del data["xmem.far"]
    with pytest.raises(MeasureError, match="far"):
        load_list.load_list(devices, caps, data, [(0, 10e-9), (10e-9, 20e-9)], VDD)


@pytest.mark.parametrize("line", [
    "xn out in vss vss sky130_fd_pr__nfet_01v8 w=one l=0.15",
    "xn out in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15",
])
def test_garbled_device_fails(line):
    cells = dict(CELLS)
    cells["pull"] = (["in", "out", "vdd", "vss"], [line])
    with pytest.raises(MeasureError):
        load_list.flatten(cells, "sram32x8", "xmem", ["a", "vdd", "0"])


def test_missing_cell_fails():
    cells = {k: v for k, v in CELLS.items() if k != "inv"}
    with pytest.raises(MeasureError, match="inv"):
        load_list.flatten(cells, "sram32x8", "xmem", ["a", "vdd", "0"])


def test_ripple_on_a_held_net_is_not_counted():
    devices, caps = flat()
    data = waves(1)
    t = data["time"]
    # 30 mV of ripple on far, and one 0.5 V excursion in the second window only
    data["xmem.far"] = 0.03 * np.sin(2 * np.pi * t / 1e-9) + np.where(
        (t > 14e-9) & (t < 16e-9), 0.5, 0.0)
    rows = load_list.load_list(devices, caps, data, [(0, 10e-9), (10e-9, 20e-9)], VDD)
    far = next(r for r in rows if r[1] == "xmem.far")
    assert far[5] == pytest.approx(2 * 0.5 / 2 / VDD, abs=0.05)


def test_filtered_travel_known_answer():
    assert load_list.filtered_travel([0, 1.8, 0, 1.8, 0]) == pytest.approx(7.2)
    assert load_list.filtered_travel([0, 0.05, 0, 0.05, 0]) == 0
    assert load_list.filtered_travel([1.8, 1.75, 1.8, 0.9, 1.8]) == pytest.approx(1.8)


# Two slices under a control inverter on pre_b. Each slice precharges bl0 with a
# PMOS, holds one cell node on it, and drives q from it. q carries 20 fF and a
# flop's input outside the macro.
SLICE_CELLS = {
    "sram32x8": (["a", "q0", "q1", "vdd", "vss"], [
        "xctl a pre_b vdd vss inv",
        "xs0 pre_b q0 bl0_0 vdd vss slice",
        "xs1 pre_b q1 bl0_1 vdd vss slice",
    ]),
    "slice": (["pre_b", "q", "bl0", "vdd", "vss"], [
        "xpre bl0 pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0",
        "xaccess bl0 pre_b xcell0_0_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 "
        "pd=0 ps=0",
        "xdrive q bl0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0 pd=0 ps=0",
        "cbl bl0 vss 10f",
    ]),
    "inv": CELLS["inv"],
    "flop": (["d", "vgnd", "vpwr"], [
        "x5 vpwr d inner vpwr sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u",
        "x21 vgnd d inner vgnd sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
    ]),
}
TOP = [
    "xmem a q0 q1 vdd 0 sram32x8",
    "cq0 q0 0 20f",
    "cq1 q1 0 20f",
    "xff0 q0 0 vload flop",
    "xff1 q1 0 vload flop",
    ".control",
    "run",
    "cwd",
    ".endc",
]
NODES = ["a", "q0", "q1", "vdd", "0"]
WINDOWS = [(0, 10e-9), (10e-9, 20e-9)]


def droop(t, depth):
    """vdd with a drop of depth in the middle of each 10 ns window."""
    phase = np.mod(t, 10e-9)
    return VDD - depth * ((phase > 3e-9) & (phase < 6e-9))


def slice_waves():
    """bl0 droops 0.3 V a read in slice 0 and 0.6 V in slice 1. q0 rises in the first
    read and falls in the second, q1 the other way round."""
    t = np.linspace(0, 20e-9, 4001)
    first = np.where((t > 5e-9) & (t < 15e-9), VDD, 0.0)
    pre_b = np.where(np.mod(t, 10e-9) < 2e-9, 0.0, VDD)
    return {"time": t, "xmem.pre_b": pre_b, "a": VDD - pre_b,
            "xmem.bl0_0": droop(t, 0.3), "xmem.bl0_1": droop(t, 0.6),
            "xmem.xs0.xcell0_0_q": 0.03 * (1 - droop(t, 1.0) / VDD),
            "xmem.xs1.xcell0_0_q": np.zeros_like(t),
            "q0": first, "q1": VDD - first, "vdd": np.full_like(t, VDD)}


def slice_flat():
    devices, caps = load_list.flatten(SLICE_CELLS, "sram32x8", "xmem", NODES)
    more_devices, more_caps = load_list.outside(SLICE_CELLS, TOP)
    return devices + more_devices, caps + more_caps


def slice_table(data=None):
    devices, caps = slice_flat()
    rows = load_list.load_list(devices, caps, data or slice_waves(), WINDOWS, VDD)
    return rows, load_list.slice_rows(rows, SLICE_CELLS, NODES, count=2)


def test_slices_are_their_own_blocks():
    rows, _ = slice_table()
    blocks = {r[1]: r[0] for r in rows}
    assert blocks["xmem.pre_b"] == "control"
    assert blocks["xmem.bl0_0"] == "slice0"
    assert blocks["xmem.bl0_1"] == "slice1"
    assert blocks["q1"] == "slice1"


def test_bit_line_costs_vdd_times_its_droop():
    _, table = slice_table()
    row = next(r for r in table if r[1] == "bl0")
    assert row[0] == "bit lines"
    # 10 fF of wire and 2 um of driver PMOS gate
    assert row[4] == pytest.approx(10.0, rel=1e-6)
    assert row[2] == pytest.approx(2 * (0.30 + 5.6 * 0.15), rel=1e-6)
    load = row[2] + row[3] + row[4]
    assert row[6] == pytest.approx(load * VDD * 0.3, rel=0.01)
    assert row[6] < load * VDD ** 2 / 5

    # Slice 1 droops twice as far, so the two slices take three times slice 0
    assert row[7] == pytest.approx(3 * row[6], rel=0.01)


def test_q_carries_its_load_and_the_flop_input():
    _, table = slice_table()
    row = next(r for r in table if r[1] == "q")
    assert row[0] == "q"
    assert row[4] == pytest.approx(20.0, rel=1e-6)
    assert row[2] == pytest.approx(0.42 * (0.30 + 5.6 * 0.15) + 0.42 * (0.40 + 7.4 * 0.15),
                                   rel=1e-6)
    assert row[3] == pytest.approx(0.58 * 0.59, rel=1e-6)

    # One edge a read, charged once a rise
    assert row[5] == pytest.approx(1.0, abs=0.01)
    assert row[6] == pytest.approx((row[2] + row[3] + row[4]) * VDD ** 2 / 2, rel=0.01)
    assert row[7] == pytest.approx(2 * row[6], rel=0.01)


def test_cell_ripple_is_not_counted():
    _, table = slice_table()
    row = next(r for r in table if r[1] == "xcell0_0_q")
    assert row[0] == "cells"
    assert row[5] == 0 and row[6] == 0


def test_missing_slice_waveform_fails():
    data = slice_waves()
    del data["xmem.bl0_1"]
    with pytest.raises(MeasureError, match="bl0_1"):
        slice_table(data)


def test_missing_q_load_waveform_fails():
    data = slice_waves()
    del data["q0"]
    with pytest.raises(MeasureError, match="q0"):
        slice_table(data)


@pytest.mark.parametrize("line", [
    "xpre bl0 pre_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
    "xpre bl0 pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1u l=0.15 ad=wide",
    "cbl bl0 vss",
    "cbl bl0 vss ten",
])
def test_garbled_slice_line_fails(line):
    cells = dict(SLICE_CELLS)
    cells["slice"] = (cells["slice"][0], [line] + cells["slice"][1][1:])
    with pytest.raises(MeasureError):
        load_list.flatten(cells, "sram32x8", "xmem", NODES)


@pytest.mark.parametrize("line", ["cq0 q0 0", "xff0 q0 0 vload nothing", "xff0 flop"])
def test_garbled_q_load_fails(line):
    with pytest.raises(MeasureError):
        load_list.outside(SLICE_CELLS, TOP + [line])


def test_within_ten_percent_both_ways():
    assert load_list.within(105.0, 100.0)
    assert load_list.within(95.0, 100.0)
    assert not load_list.within(111.0, 100.0)
    assert not load_list.within(89.0, 100.0)
    assert load_list.within(100.0, 109.0)
    assert not load_list.within(100.0, 112.0)
    with pytest.raises(MeasureError):
        load_list.within(100.0, 0.0)


def test_split_shares_known_answer(tmp_path):
    t = np.linspace(0, 90e-9, 9001)
    currents = {"control": 1e-5, "predecoder": 2e-5, "delay": 3e-5, "slices": 4e-5}
    names = ["time", "v(vdd)"] + [f"i(v.xmem.v_{b})" for b in currents]
    with open(tmp_path / "split.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for x in t:
            handle.write(" ".join(f"{v:.6e}" for v in [x, VDD, *currents.values()]) + "\n")
    shares = load_list.split_shares(str(tmp_path))
    for block, current in currents.items():
        # One 10 ns period a read, in fJ
        assert shares[block] == pytest.approx(VDD * current * 10e-9 * 1e15, rel=1e-3)


def test_split_shares_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="energy_split"):
        load_list.split_shares(str(tmp_path))
    with open(tmp_path / "split.dat", "w") as handle:
        handle.write("time v(vdd) i(v.xmem.v_control)\n0 1.8 0\n1e-7 1.8 0\n")
    with pytest.raises(MeasureError, match="predecoder"):
        load_list.split_shares(str(tmp_path))


# Whole script on a finished run of eight such slices

def run_deck():
    lines = [
        "* run at tt",
        ".include cells.spice",
        ".subckt sram32x8 " + " ".join(f"q{k}" for k in range(8)) + " vdd vss",
    ]
    lines += [f"xs{k} pre_b q{k} bl0_{k} vdd vss slice" for k in range(8)]
    lines += [".ends sram32x8", "vdd vdd 0 {vdd}",
              "xmem " + " ".join(f"q{k}" for k in range(8)) + " vdd 0 sram32x8"]
    lines += [f"cq{k} q{k} 0 20f" for k in range(8)]
    lines += [".control", "run", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_cells():
    body = SLICE_CELLS["slice"]
    return "\n".join([".subckt slice " + " ".join(body[0])] + body[1] + [".ends"]) + "\n"


def run_waves(scale):
    """Every bl0 droops 0.3 V and every q toggles once a period; the pin draws scale
    times the energy that the list should find."""
    cycles, t = test_energy_map.energy_time(step=20e-12)
    period = cycles.period_ns * 1e-9
    phase = np.mod(t, period)
    bl = VDD - 0.3 * np.interp(phase, [0, 1e-9, 1.2e-9, 3e-9, 3.2e-9, period],
                               [0, 0, 1, 1, 0, 0])
    index = np.floor((t - 2e-9) / period)
    q = VDD * np.mod(index, 2)
    bit_line = (10 + 2 * (0.30 + 5.6 * 0.15)) * VDD * 0.3
    output = (20 + 0.58 * 0.59) * VDD ** 2 / 2
    current = scale * 8 * (bit_line + output) * 1e-15 / (VDD * period)
    columns = {"time": t, "v(vdd)": np.full_like(t, VDD), "i(vdd)": np.full_like(t, -current)}
    for k in range(8):
        columns[f"v(xmem.bl0_{k})"] = bl
        columns[f"v(q{k})"] = q
        columns[f"v(xmem.xs{k}.xcell0_0_q)"] = np.zeros_like(t)
    return columns, 8 * (bit_line + output)


def run_folder(tmp_path, scale, split=True):
    folder = tmp_path / "spec" / "energy" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(run_deck())
    (folder / "cells.spice").write_text(run_cells())
    columns, listed = run_waves(scale)
    test_energy_map.write_raw(folder / "all.raw", columns)
    if split:
        with open(folder / "split.dat", "w") as handle:
            handle.write("time v(vdd) " + " ".join(
                f"i(v.xmem.v_{b})" for b in ("control", "predecoder", "delay", "slices")) + "\n")
            current = listed * 1e-15 / (VDD * 10e-9)
            for x in np.linspace(0, 90e-9, 901):
                handle.write(f"{x:.6e} {VDD} 0 0 0 {current:.6e}\n")
    return listed


def run_script(folder):
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "load_list.py"),
                           str(folder), "--reuse"], capture_output=True, text=True)


def test_script_lists_the_slices_against_the_pin(tmp_path):
    print("load list: eight slices, the pin drawing what the list finds")
    listed = run_folder(tmp_path, 1.0)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split() for line in result.stdout.splitlines()
            if line.split() and line.split()[0] in ("slices", "total", "pin")}
    assert float(rows["total"][1]) == pytest.approx(listed, rel=0.01)
    assert float(rows["slices"][2]) == pytest.approx(listed, rel=0.01)
    assert "within 10%" in result.stdout


@pytest.mark.parametrize("scale", [0.85, 1.2])
def test_script_fails_when_the_pin_differs(tmp_path, scale):
    print(f"load list: the pin drawing {scale} times the list")
    run_folder(tmp_path, scale)
    result = run_script(tmp_path)
    assert result.returncode != 0 and "more than 10%" in result.stderr


def test_script_fails_without_the_split(tmp_path):
    run_folder(tmp_path, 1.0, split=False)
    result = run_script(tmp_path)
    assert result.returncode != 0 and "energy_split" in result.stderr
