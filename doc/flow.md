# Controller flow and reset test

The test-mode controller (`rtl/sram32x8_tmctl.sv`) is placed and routed on sky130hd
by the stock OpenROAD-flow-scripts in `$FLOW_HOME`. The flow is set up in
`flow/config.mk` and constrained by `flow/constraint.sdc`, and `flow/run.py` runs it
and prints the figures of the rows `flow_setup`, `flow_hold` and `flow_routing`. The
reset test runs the same RTL in Icarus and prints the figure of `logic_reset`.

## Running

Both are command benches with no corners of their own, so each row is judged at tt:

```
signoff sim signoff/sram32x8.toml reset --corner tt --out build/run/reset
signoff sim signoff/sram32x8.toml flow --corner tt --out build/run/flow
```

You can also run `python3 flow/run.py [FOLDER]` or `python3 benches/reset.py [FOLDER]`
by hand. Without a folder they work in `$SIGNOFF_DIR`, or in `build/flow` and
`build/reset`. The flow script empties its folder first, runs every stage to
`finish` on one thread (`NUM_CORES=1`), and keeps the whole ORFS tree (`logs`,
`reports`, `results`) in that folder. Nothing is written to `$FLOW_HOME`. The flow's
`make lvs` fails as installed and is not used.

Synthesis reads the SystemVerilog through Yosys's built-in slang front end
(`SYNTH_HDL_FRONTEND = slang`).

## Constraints

Every register of the controller runs on the falling edge of `clk`, and the macro
captures its pins at the rising edge. Every path between the controller and the macro
therefore has half a period, and the logic is mapped for that budget
(`ABC_CLOCK_PERIOD_IN_PS = 3500`). `q`, `tm` and `tm_start` go straight into
registers, so their paths hold no logic. The output mux takes `tm` directly.

| Item | Value | Reason |
|---|---|---|
| Clock period | 7 ns | The period of the testmode bench |
| Input delay of `q` | 2.5 ns max, 0 min | The specification's stretch access goal. The macro has no minimum access time yet |
| Output delay of every output | 1.0 ns max, 0 min | The macro's pins must settle 1.0 ns before its rising edge and hold to the edge |
| Input delay of `tm`, `tm_start`, `a_in`, `d_in`, `we_in`, `ce_in`, `trim_in` | 1.4 ns max, 0.5 ns min | 20 % of the period, for microcontroller registers on the rising edge. The controller passes these straight to the macro, whose inputs hold for 0.5 ns after the rising edge (`make hold`) |
| `rst_n` | false path | Asynchronous reset |
| Input drive, output load | `sky130_fd_sc_hd__buf_2`, 20 fF | |
| Derate | 1.05 late, 0.95 early | On-chip variation |

Note that `rst_n` is released straight into the registers' asynchronous clears. The
controller has no reset synchronizer, so the release must come from logic that is
already synchronous to the falling edge.

## Corners and reports

The flow repairs and times two corners at once (`CORNERS = slow fast`):

| Corner | Liberty | Use |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_n40C_1v60` | Setup. The slowest library at the cold end, at 1.60 V, a little below the macro's 1.62 V, so slightly pessimistic |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95` | Hold. The fastest library within the range |

Both libraries are read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. Hold is
repaired with a margin of 0.1 ns and setup with 0.05 ns.

After the final report, the hook `flow/corner_report.tcl` writes the worst setup and
hold path of each corner on the routed design, with its extracted parasitics and the
derate, to `reports/sky130hd/tmctl/base/6_corner_checks.rpt`. The stock
`6_finish.rpt` gives only the worst over both corners. `benches/flow_report.py` takes
the worst slack of each check over the corners, and fails if a corner or check is
missing or a slack cannot be read.

Routing violations are the detailed router's DRC markers after its last pass, counted
in `reports/sky130hd/tmctl/base/5_route_drc.rpt`. The report is empty on a clean
route, so the count is checked against the router's last `Number of violations` in
`logs/sky130hd/tmctl/base/5_2_route.log`, and a disagreement fails the bench. A failed
`make` fails it too.

`tests/test_flow_report.py` and `tests/test_reset.py` hold the parsers' tests, with the
report excerpts in `tests/cases/`.

## Results

The figures below come from `signoff sim signoff/sram32x8.toml flow --corner tt` and
`signoff sim signoff/sram32x8.toml reset --corner tt` at commit c75a4d6, on this
machine with a transistor simulation beside them.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| `flow_setup` | at least 0 ns | 0.045 ns | slow (fast: 1.001 ns) | met |
| `flow_hold` | at least 0 ns | 0.184 ns | fast (slow: 0.613 ns) | met |
| `flow_routing` | 0 | 0 | - | met |
| `logic_reset` | 0 bits | 0 of 29 | - | met |

| Bench | Wall time | CPU time |
|---|---|---|
| flow | 139 s | 140 s |
| reset | 1.0 s | 1.2 s |

The routed controller holds 53 registers in 3,352 um2 of cells at 44 % utilization.

The worst setup paths at the slow corner run from the registers behind the macro's
pins through the output mux to `ce`, `we`, `a`, `d` and `trim`, with 0.05 to 0.12 ns
to spare. `q` reaches its sampling register with 0.77 ns, `tm` and `tm_start` reach
theirs with 1.82 ns, and the worst path between registers has 1.22 ns of a whole
period.

An earlier cut compared `q` combinationally into the next state of nearly every
register, and missed setup by 2.133 ns at the slow corner. No flow setting closed it
(stock flow with repair margins, logic mapped for a 1 ns period, unbuffered ports at
50 % utilization), so the read check was moved into the RTL's second stage
(`doc/benches.md`, test-mode logic bench). With `q`, `tm` and `tm_start` registered,
the flow still missed by 0.112 ns on `trim[2]`. Its register reset to code 4, and
sky130hd has no falling-edge flop with set, so synthesis took a rising-edge
`dfstp_1` behind a clock inverter with 1.33 ns from clock to `Q`. The register now
resets to code 0 and maps to a `dfrtn_1` like the other pin registers.

## Reset test

`benches/reset_tb.sv` drives every input of the controller to a fixed value and leaves
`rst_n` unknown for 2 ns, as at power-up, before asserting it. It samples all 29
output bits and the 50 bits of the controller's inner registers five times, with `tm` high (the controller's registers drive the macro's
pins) and low (the microcontroller's inputs pass through):

1. in reset, before any clock edge, with `tm` high and then low;
2. in reset, after four clock cycles;
3. four cycles after reset is released between two falling edges;
4. two cycles later with `tm` low.

A bit that is X or Z at any sample counts once. `benches/reset.py` compiles the bench
with `iverilog -g2012`, runs it with `vvp`, and prints `unknown_outputs`. It exits
non-zero if Icarus is missing, the compile or run fails, either result line is missing
or does not agree with its own bit mask, or an inner register bit is unknown. Most
inner registers, such as `q_sample` and the check stage, reach the outputs only during
a search, so they are checked by name. With the reset of `q_sample` removed, no
output is unknown but the test fails on 8 register bits.
