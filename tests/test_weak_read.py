"""Known-answer tests of the weak-read finder, without ngspice."""

import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import weak_read  # noqa: E402

# Extracted slice, flat, with cell 0_13's devices among other cells' devices
SLICE = """\
* slice, extracted by Magic
.subckt slice wl12 wl13 pre_b q flank_l flank_r bl0 blb0 bl1 blb1 vdd vss
X0 vss xcell0_13_q xcell0_13_qb vss sky130_fd_pr__nfet_01v8 ad=0.112 pd=0.99 as=0.2 ps=1.4 w=0.64 l=0.15
X1 xcell0_13_q wl13 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.99 as=0.05 ps=0.7 w=0.42 l=0.15
X2 blb0 wl13 xcell0_13_qb vss sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.7 as=0.2 ps=1.4 w=0.42 l=0.15
X3 xcell0_13_q xcell0_13_qb vss vss sky130_fd_pr__nfet_01v8
+ ad=0.1 pd=0.99 as=0.3 ps=1.8 w=0.64 l=0.15
X4 vdd xcell0_13_qb xcell0_13_q vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.6 as=0.1 ps=1.3 w=0.42 l=0.15
X5 xcell0_12_q wl12 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.99 as=0.05 ps=0.7 w=0.42 l=0.15
X6 blb0 wl12 xcell0_12_qb vss sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.7 as=0.2 ps=1.4 w=0.42 l=0.15
.ends
.subckt sram32x8 wl12 wl13 pre_b q0 q1 vdd vss
xs0 wl12 wl13 pre_b q0 vdd bl0_1 bl0_0 blb0_0 bl1_0 blb1_0 vdd vss slice
xs1 wl12 wl13 pre_b q1 bl1_0 vdd bl0_1 blb0_1 bl1_1 blb1_1 vdd vss slice
.ends sram32x8
"""


def write_sample(folder, index, text, corner="sf"):
    path = folder / "spec" / "diff" / f"{corner}_sample_{index}"
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)
    return path


def figures_text(dv):
    return f"dv_mv = {dv}\ndv0_mv = {dv}\ndv1_mv = 200\n"


def test_worst_sample_either_order():
    print("worst sample, low value first and last")
    assert weak_read.worst_sample({1: 81.3, 2: 150.0, 3: 184.7}) == (1, 81.3)
    assert weak_read.worst_sample({1: 184.7, 2: 150.0, 3: 81.3}) == (3, 81.3)


def test_worst_sample_from_logs(tmp_path):
    print("worst sample read from the logs of a run folder")
    for index, dv in ((1, 140.2), (2, 95.5), (3, 130.0)):
        write_sample(tmp_path, index, figures_text(dv))
    folders = weak_read.sample_folders(tmp_path)
    values = {index: weak_read.sample_dv(folder) for index, folder in folders.items()}
    assert weak_read.worst_sample(values) == (2, 95.5)


def test_missing_sample_fails(tmp_path):
    print("a gap in the sample numbers fails")
    write_sample(tmp_path, 1, figures_text(140))
    write_sample(tmp_path, 3, figures_text(130))
    with pytest.raises(weak_read.WeakReadError, match="missing"):
        weak_read.sample_folders(tmp_path)


def test_no_sample_fails(tmp_path):
    print("a run with no sample fails")
    (tmp_path / "spec" / "diff" / "sf").mkdir(parents=True)
    with pytest.raises(weak_read.WeakReadError, match="no mismatch sample"):
        weak_read.sample_folders(tmp_path)


def test_missing_figure_fails(tmp_path):
    print("a sample whose log lacks dv_mv fails")
    folder = write_sample(tmp_path, 1, "measure diff: no rise of sae in period 5\n")
    with pytest.raises(weak_read.WeakReadError, match="no figure dv_mv"):
        weak_read.sample_dv(folder)


def test_missing_log_fails(tmp_path):
    print("a sample with no post-processing log fails")
    folder = tmp_path / "spec" / "diff" / "sf_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(figures_text(90))
    with pytest.raises(weak_read.WeakReadError, match="missing file"):
        weak_read.sample_dv(folder)


@pytest.mark.parametrize("text", ["dv_mv = 12.x\n", "dv_mv = nan\n", "dv_mv = 90\ndv_mv = 91\n"])
def test_garbled_figure_fails(tmp_path, text):
    print(f"a garbled log fails: {text.strip()!r}")
    folder = write_sample(tmp_path, 1, text)
    with pytest.raises(weak_read.WeakReadError):
        weak_read.sample_dv(folder)


def test_reproduction_within_tolerance():
    print("a rerun within 1 mV passes")
    weak_read.check_reproduced(81.3, 82.2)
    weak_read.check_reproduced(81.3, 80.4)


@pytest.mark.parametrize("rerun", [82.5, 80.1, float("nan")])
def test_reproduction_off_fails(rerun):
    print(f"a rerun at {rerun} mV against 81.3 mV fails")
    with pytest.raises(weak_read.WeakReadError):
        weak_read.check_reproduced(81.3, rerun)


def test_cell_devices_of_extracted_slice(tmp_path):
    print("the four NFETs of an extracted cell are found by their nets")
    path = tmp_path / "cells.spice"
    path.write_text(SLICE)
    circuits = weak_read.subcircuits(path)
    assert weak_read.cell_devices(circuits, 0, 13) == {
        "access_bl": "x1", "access_blb": "x2", "down_q": "x3", "down_qb": "x0"}


def test_cell_devices_missing_fails(tmp_path):
    print("a cell with a missing pull-down fails")
    path = tmp_path / "cells.spice"
    path.write_text(SLICE)
    circuits = weak_read.subcircuits(path)
    with pytest.raises(weak_read.WeakReadError, match="down_q"):
        weak_read.cell_devices(circuits, 0, 12)


def test_slice_nets(tmp_path):
    print("the slice's bit lines map to the macro's nets")
    path = tmp_path / "cells.spice"
    path.write_text(SLICE)
    circuits = weak_read.subcircuits(path)
    nets = weak_read.slice_nets(circuits, 1)
    assert (nets["bl0"], nets["blb0"], nets["flank_l"]) == ("bl0_1", "blb0_1", "bl1_0")


def test_rerun_deck_adds_vectors():
    print("the rerun deck saves and writes the extra vectors")
    deck = ("title\n.save v(a)\n.control\nwrdata diff.dat v(a)\nrusage\n.endc\n"
            ".param vdd=1.62\n.end\n")
    text = weak_read.rerun_deck(deck, ["v(b)", "@m.x1[vth]"], ["@m.x1[delvto]"])
    lines = text.splitlines()
    at = lines.index("wrdata diff.dat v(a)")
    assert lines[at + 1:at + 4] == ["wrdata weak.dat v(b) @m.x1[vth]", "print @m.x1[delvto]",
                                    "rusage"]
    assert lines[-2:] == [".save v(b) @m.x1[vth]", ".end"]


def test_rerun_deck_without_wrdata_fails():
    print("a deck with no wrdata of the bench fails")
    with pytest.raises(weak_read.WeakReadError):
        weak_read.rerun_deck("title\n.end\n", ["v(b)"])


def test_printed_values(tmp_path):
    print("values that ngspice printed are read by name")
    log = tmp_path / "run.log"
    log.write_text("Note: no compatibility mode\n@m.x1[delvto] = -2.141941471e-01\n"
                   "@m.x2[delvto] = 3.5e-02\n")
    values = weak_read.printed_values(log, ["@m.x2[delvto]", "@m.x1[delvto]"])
    assert values == {"@m.x1[delvto]": pytest.approx(-0.2141941471),
                      "@m.x2[delvto]": pytest.approx(0.035)}


def test_printed_values_missing_fails(tmp_path):
    print("a value that ngspice did not print fails")
    log = tmp_path / "run.log"
    log.write_text("@m.x1[delvto] = -2.1e-01\nError: no such device @m.x2\n")
    with pytest.raises(weak_read.WeakReadError, match="no value"):
        weak_read.printed_values(log, ["@m.x1[delvto]", "@m.x2[delvto]"])


NEIGHBOUR = {"access_bl": 0.600, "access_blb": 0.610, "down_q": 0.550, "down_qb": 0.560}


def test_name_device_access():
    print("a raised access device on the falling line is named")
    weak = dict(NEIGHBOUR, access_blb=0.700, down_qb=0.575, access_bl=0.800)
    role, shift = weak_read.name_device("blb", weak, NEIGHBOUR)
    assert role == "access_blb"
    assert shift == pytest.approx(0.090)


def test_name_device_pull_down():
    print("a raised pull-down on the falling side is named, whichever side falls")
    weak = dict(NEIGHBOUR, access_bl=0.615, down_q=0.640)
    assert weak_read.name_device("bl", weak, NEIGHBOUR)[0] == "down_q"
    weak = dict(NEIGHBOUR, access_blb=0.625, down_qb=0.640)
    assert weak_read.name_device("blb", weak, NEIGHBOUR)[0] == "down_qb"


def test_name_device_none():
    print("no device is named when neither device on the falling side is raised")
    weak = dict(NEIGHBOUR, access_blb=0.590, down_qb=0.560, access_bl=0.900)
    assert weak_read.name_device("blb", weak, NEIGHBOUR) is None


def test_falling_side():
    print("the line that lost more falls, in either order")
    assert weak_read.falling_side({"bl": 0.02, "blb": 0.32}) == "blb"
    assert weak_read.falling_side({"bl": 0.32, "blb": 0.02}) == "bl"
