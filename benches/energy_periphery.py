#!/usr/bin/env python3
"""Read energy of the control block, the predecoder and the delay line, split by group."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import energy_split  # noqa: E402
import measure  # noqa: E402
import spice_run  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

GROUPS = {
    "control": [
        ("clock", r"x[pn]_clk_"),
        ("latches", r"xlatch_"),
        ("latch_gate", r"x[pn]_(latch|data_shut)_"),
        ("decode", r"x(we_q_b|read|write|read_b)$"),
        ("wl_en", r"x[pn]_wl_en_b_"),
        ("wl_en_late", r"x[pn]_wl_en_late"),
        ("pre_b", r"x[pn]_(pre_b|precharge_\d)$"),
        ("wen", r"x[pn]_wen"),
        ("start", r"x[pn]_start"),
        ("select", r"x(a0_q_b|sel\d(_b)?)$"),
    ],
    "predecoder": [
        ("row_inverters", r"x[pn]_row\d_b$"),
        ("lower", r"x[pn]_lower"),
        ("upper", r"x[pn]_upper"),
        ("row_gates", r"x[pn]_wl\d+_b_"),
        ("drivers", r"x[pn]_wl\d+$"),
        ("kill", r"x[pn]_(wl\d+_kill|row_supply)$"),
    ],
    "sae_delay": [
        ("trim_inverters", r"xtrim"),
        ("stages", r"xseg"),
        ("muxes", r"x(pass|bypass)"),
        ("output", r"x(reset|driver)_"),
    ],
}

# Stand-in for the array's load on pre_b: the six gates of a slice's two
# precharge blocks
SLICE_LOADS = """xpre_gate{b}_{k} pre_gate{b}_{k} pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
"""


def deck_text(run):
    """The periphery deck, its header and kit cells taken from an energy run."""
    with open(os.path.join(run, "run.sp")) as handle:
        header = handle.read().split(".include cells.spice")[0]
    rows = " ".join(f"wl{i}" for i in range(16))
    lines = [header,
             ".include periphery_blocks.spice",
             ".include cells.spice",
             "vdd vdd 0 {vdd}",
             "v_control vdd vdd_control 0",
             "v_predecoder vdd vdd_predecoder 0",
             "v_delay vdd vdd_delay 0",
             "xctl clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 margin row0 row1 row2 row3"
             " sel0 sel0_b sel1 sel1_b wen din0 din1 din2 din3 din4 din5 din6 din7 pre_b wl_en_b start"
             " vdd_control 0 control",
             f"xdec row0 row1 row2 row3 wl_en_b kill {rows} vdd_predecoder 0 predecoder",
             "xsae start trim0 trim1 trim2 pre_b sae kill vdd_delay 0 sae_delay"]

    # Load each word line with its 16 cells
    for row in range(16):
        lines += [f"xcell{row}_{k} vdd vdd wl{row} vdd 0 bitcell" for k in range(16)]
        lines.append(f"cw_wl{row} wl{row} 0 4f")

    # Load sae, pre_b, the selects and din as the slices do
    for bit in range(8):
        lines.append(f"xsenseamp{bit} dl{bit} dlb{bit} sae margin din{bit} q{bit} vdd 0 senseamp")
        lines += [f"cdl{bit} dl{bit} 0 25f", f"cdlb{bit} dlb{bit} 0 25f", f"cq{bit} q{bit} 0 22f"]
        lines += [SLICE_LOADS.format(b=bit, k=k).strip() for k in range(6)]
        lines += [f"csel{bit}_{name} {name} 0 2f" for name in ("sel0", "sel0_b", "sel1", "sel1_b")]
        lines.append(f"cdin{bit} din{bit} 0 1f")
    lines += [f"cw_{name} {name} 0 6f" for name in
              ("pre_b", "sel0", "sel0_b", "sel1", "sel1_b", "wen", "sae", "margin")]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of an energy run at tt, holding run.sp and cells.spice")
    args = parser.parse_args(argv)

    # Split the three blocks, ahead of cells.spice so that these copies are used
    energy_split.GROUPS = GROUPS
    blocks, names = [], {}
    for block in ("control", "predecoder", "sae_delay"):
        with open(os.path.join(ROOT, "ip", f"{block}.sp")) as handle:
            lines, found = energy_split.split_deck(energy_split.join_lines(handle.read()))
        blocks += lines
        names.update(found)

    # Add the cell and the amplifier, which an extracted slice's cells leave out
    for block in ("bitcell", "senseamp"):
        with open(os.path.join(ROOT, "ip", f"{block}.sp")) as handle:
            blocks += energy_split.join_lines(handle.read())
    with open(os.path.join(args.run, "periphery_blocks.spice"), "w") as handle:
        handle.write("\n".join(blocks) + "\n")

    # Write the deck around the energy stimulus
    probes = ["vdd", "v_control", "v_predecoder", "v_delay"]
    probes += [f"v.xctl.v_{g}" for g in names["control"]]
    probes += [f"v.xdec.v_{g}" for g in names["predecoder"]]
    probes += [f"v.xsae.v_{g}" for g in names["sae_delay"]]
    currents = " ".join(f"i({p})" for p in probes)
    with open(os.path.join(ROOT, "benches", "stim", "energy.inc")) as handle:
        stim = handle.read()
    lines = deck_text(args.run) + [stim, f".save v(clk) v(vdd) {currents}", ".control",
                                   "set wr_singlescale", "set wr_vecnames", "run",
                                   f"wrdata periphery.dat v(clk) v(vdd) {currents}",
                                   ".endc", ".end"]
    with open(os.path.join(args.run, "periphery.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # Run it on one thread
    if spice_run.run(args.run, "periphery.sp", os.path.join(args.run, "periphery.log")):
        print(f"ngspice failed, see {args.run}/periphery.log", file=sys.stderr)
        return 1

    # Integrate each source over the reads after the first
    data = measure.load(os.path.join(args.run, "periphery.dat"))
    for probe in probes:
        print(f"{probe:28s} {energy_split.read_energy_pj(data, probe):7.3f} pJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
