"""Tests of the energy split's deck rewriting."""

import os
import sys

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import energy_split  # noqa: E402

SENSEAMP = """.subckt senseamp dl dlb pre_b sae wen margin q vdd vss
xdrive_p q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xdrive_n q zero vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xother a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends senseamp"""

MACRO = """.subckt sram32x8 clk vdd vss
xs0 wl0 pre_b q0 vdd bl0_1 vdd vss slice
+ 
xsae start pre_b sae kill vdd vss sae_delay
.ends sram32x8"""


def test_node_count():
    assert energy_split.node_count("xa d g s b model w=1 l=0.15".split()) == 4
    assert energy_split.node_count("xs0 a b c vdd vss slice".split()) == 5


def test_join_lines():
    assert energy_split.join_lines("xa b\n+ c d\nxe f") == ["xa b c d", "xe f"]


def test_group_moves_supply_and_adds_source():
    lines, names = energy_split.split_deck(SENSEAMP.splitlines())
    assert "v_q_driver vdd vdd_q_driver 0" in lines
    drive = next(line for line in lines if line.startswith("xdrive_p"))
    assert drive.split()[3:5] == ["vdd_q_driver", "vdd_q_driver"]
    # A device in no group stays on the true supply
    other = next(line for line in lines if line.startswith("xother"))
    assert other.split()[1:5] == ["a", "vdd", "vdd", "vdd"]
    assert "q_driver" in names["senseamp"]


def test_macro_keeps_flank_on_true_supply():
    lines, _ = energy_split.split_deck(energy_split.join_lines(MACRO))
    slice_line = next(line for line in lines if line.startswith("xs0"))
    tokens = slice_line.split()
    assert tokens[4] == "vdd"
    assert tokens[-3] == "vdd_slices"
    delay = next(line for line in lines if line.startswith("xsae"))
    assert delay.split()[5] == "vdd_delay"


def test_probes_name_every_slice():
    _, names = energy_split.split_deck(
        energy_split.join_lines(MACRO + "\n" + SENSEAMP + "\n.subckt slice a vdd vss\n.ends"))
    labels = [label for label, _ in energy_split.probes(names)]
    assert labels[0] == "total"
    assert sum(label.startswith("senseamp.q_driver.") for label in labels) == 8


def test_read_energy_of_a_known_current():
    import numpy as np
    import stimulus

    cycles = stimulus.SEQUENCES["energy"]()
    t = np.linspace(0, len(cycles) * cycles.period_ns * 1e-9, 20001)
    # 1 mA drawn from the pin (negative branch current) and 0.5 mA through a group
    data = {"time": t, "v(vdd)": np.full_like(t, 1.8),
            "i(vdd)": np.full_like(t, -1e-3), "i(v_group)": np.full_like(t, 0.5e-3)}
    period = cycles.period_ns * 1e-9
    assert abs(energy_split.read_energy_pj(data, "vdd") - 1.8 * 1e-3 * period * 1e12) < 1e-3
    assert abs(energy_split.read_energy_pj(data, "v_group") - 0.9e-3 * period * 1e12) < 1e-3
