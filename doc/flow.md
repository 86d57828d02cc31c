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
(`ABC_CLOCK_PERIOD_IN_PS = 3500`).

| Item | Value | Reason |
|---|---|---|
| Clock period | 7 ns | The period of the testmode bench |
| Input delay of `q` | 2.5 ns max, 0 min | The specification's stretch access goal. The macro has no minimum access time yet |
| Output delay of every output | 1.0 ns max, 0 min | The macro's pins must settle 1.0 ns before its rising edge and hold to the edge |
| Input delay of `tm`, `tm_start`, `a_in`, `d_in`, `we_in`, `ce_in`, `trim_in` | 1.4 ns max, 0.5 ns min | 20 % of the period, for microcontroller registers on the rising edge |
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
| slow | `sky130_fd_sc_hd__ss_n40C_1v60` | Setup. The slowest library within the macro's range (1.62 V, -40 C) |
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
`signoff sim signoff/sram32x8.toml reset --corner tt` at commit 1caf073, on this
machine with other runs beside them.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| `flow_setup` | at least 0 ns | -2.133 ns | slow (fast: 0.209 ns) | not met, listed |
| `flow_hold` | at least 0 ns | 0.252 ns | fast (slow: 0.820 ns) | met |
| `flow_routing` | 0 | 0 | - | met |
| `logic_reset` | 0 bits | 0 of 29 | - | met |

| Bench | Wall time | CPU time |
|---|---|---|
| flow | 150 s | 152 s |
| reset | 1.0 s | 1.3 s |

The routed controller holds 36 registers in 3,098 um2 of cells at 52 % utilization.

The setup miss is on the read check. `q` is valid 2.5 ns after the rising edge, and
the controller compares it with the expected word and feeds the result into the next
state of nearly every register at the following falling edge, 1.0 ns later. At the
slow corner the compare, the next-state logic and the flop's setup need about 3.1 ns.
Paths from the microcontroller's inputs (-0.45 ns) and from the set flops to `trim`
(-0.10 ns) also miss at the slow corner, because the repair stops on the endpoints
that the `q` paths dominate. Three flow attempts were made:

| Attempt | Worst setup slack |
|---|---|
| Stock flow with repair margins | -2.133 ns |
| Logic mapped for a 1 ns period | -2.133 ns |
| Unbuffered ports at 50 % utilization, mapped for 1 ns | -2.021 ns, with the `tm` input 0.65 ns worse |

No flow setting closes a gap of 2 ns, so the row stays in `signoff/pending`. Closing it
needs an RTL change, such as registering `q` at the falling edge and comparing the
registered word one cycle later, which leaves the `q` path a single flop's setup.

## Reset test

`benches/reset_tb.sv` drives every input of the controller to a fixed value and leaves
`rst_n` unknown for 2 ns, as at power-up, before asserting it. It samples all 29
output bits five times, with `tm` high (the controller's registers drive the macro's
pins) and low (the microcontroller's inputs pass through):

1. in reset, before any clock edge, with `tm` high and then low;
2. in reset, after four clock cycles;
3. four cycles after reset is released between two falling edges;
4. two cycles later with `tm` low.

A bit that is X or Z at any sample counts once. `benches/reset.py` compiles the bench
with `iverilog -g2012`, runs it with `vvp`, and prints `unknown_outputs`. It exits
non-zero if Icarus is missing, the compile or run fails, or the bench's result line is
missing or does not agree with its own bit mask. With the resets of `code` and
`test_trim` removed, the test reports 6.
