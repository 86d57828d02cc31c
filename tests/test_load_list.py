"""Known-answer tests of the periphery load list."""

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import load_list  # noqa: E402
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
