# sram32x8

sram32x8 is a synchronous single-port SRAM macro of 32 words by 8 bits for a sky130
microcontroller. Its array holds 16 word lines by 16 columns of the project's own 6T
cells, and a 2:1 column mux gives the 8-bit word. It runs from 1.62 to 1.98 V over
-40 to 85 C, and its main figure is read access from the rising clock edge to valid
data at `q`. A production test mode sets the sense-enable time under worst-case
bit-line coupling through a 3-bit trim.

```
            clk ce we a[4:0] d[7:0] margin                 trim[2:0]
                        |                                       |
   +--------------------v--------------------+  start   +-------v---------------------+
   | control: input latches, clock, pre_b,   |--------->| sense-enable delay line     |
   | wl_en_b, column select, wen, din        |--pre_b-->| current-starved segments    |
   |                                         |<---sae---| 1, 2 and 4 steps, bypassable|
   +---+------------------+------------------+          +---+---+---------------------+
       | row[3:0] wl_en_b | pre_b sel wen din margin    kill |   | sae
   +---v-----------+  +---v---------------------------------|---v-------------------------+
   | NAND predec.  |<-|-------------------------------------+                             |
   | + WL drivers  |==| slice 0 .. slice 7 (one per bit)                                  |
   | wl[15:0]      |  | 2 columns x 16 cells, precharge/equalize, TG mux, NMOS write      |
   +---------------+  | driver, latch-type sense amplifier, q driver and keeper           |
                      +-----------------------------------------+-------------------------+
                                                                 q[7:0]
```

## Results

The rows are run by `signoff run signoff/sram32x8.toml` and `signoff run
signoff/slice.toml` in CI at the corners tt (1.80 V, 27 C), ss (1.62 V, -40 C, and
85 C for access), ff (1.98 V, 85 C), sf (1.62 V, -40 C) and fs (1.98 V, -40 C). Every
figure below is from the `.ci/run` of commit fb82d65 on a clean clone, unless it says
otherwise. That run ended SIGNOFF PASS for the slice and SIGNOFF OPEN for the macro,
whose one open row is read energy, with all four planted faults caught. Transistor
figures are from the whole macro with the drawn slice extracted from `layout/slice.py`
(capacitance only) and the control, predecoder and delay line as schematics with
estimated `cw_*` wire loads.

The sense amplifier is an input-gated latch: `dl` and `dlb` drive the gates of an NMOS
input pair (4 x 0.5 um each, a common centroid with dummies) over a tail fired by
`sae`, and the cross-coupled latch sits on the pair's drains, so a write never reaches
the latch. The data lines precharge through the 1.6 um mux, and the two margin legs sit
beside the inputs. The slice is drawn by hand in pitch-matched rows, 11.81 x 55.90 um
(20.6 um2 a bit), with a 29.66 um periphery under its 22 um array. It has zero DRC
errors in the kit's KLayout deck and in Magic's full rules, and its LVS matches
(`doc/slice_layout.png`). Antenna and density rules are not run on it. A read's word
line ends at the row drivers at `sae`: `kill` is set from the delay line two stages
ahead of the `sae` driver.

| Row | Limit | Worst | Worst at | Source | Status |
|---|---|---|---|---|---|
| Write and read, checkerboard and inverse, 32 words | 0 bit errors | 0 at every corner | - | transistors | met |
| Read access, 1.62 V slow, -40 and 85 C | at most 4.0 ns (stretch 2.5) | 1.871 ns | ss, -40 C | transistors | met, stretch met |
| Usable differential at sense enable, stripe, default code | at least 120 mV (stretch 180) | 367.1 mV | ss | transistors | met, stretch met |
| Sense-amplifier offset sigma, 50 fixed-seed samples | at most 12 mV | 9.94 mV | tt | transistors, extracted slice alone | met |
| Trim monotonic | every code later than the one below | yes at every corner | - | transistors | met |
| Slowest code against the default code | at least 1.3 | 1.365 | sf | transistors | met |
| Word line at half swing less sense enable at code 0 | at least 0 ps | 68.5 ps | ff | transistors | met |
| Energy per 8-bit read | at most 3.0 pJ | 4.77 pJ | tt | transistors | not met, listed |
| Test mode: errors at the reported code | 0 bits | 0 at every corner | - | transistors and controller RTL | met |
| Test mode: the failing code fails again | 1 (yes) | 1 at every corner | - | transistors and controller RTL | met |
| Model against transistors on access | within 10 % | 2.00 % | fs | model and transistors | met |
| March C- on the model | 0 bits | 0 at every corner | - | model | met |
| Test-mode logic bench around the model | 0 failures | 0 | - | controller RTL and model | met |
| Reset test of the controller in Icarus | 0 unknown outputs | 0 | - | controller RTL | met |
| Routed controller, slow and fast, 5 % derate | slack at least 0 ns, 0 violations | setup 0.045 ns, hold 0.184 ns, 0 violations | slow, fast | routed controller | met |

The planted faults: trim bits 1 and 2 swapped fails `trim_monotonic`, the 4-step
segment tied to bypass fails `model_march`, the controller's guard step dropped fails
`logic_bench`, and a missing contact on one latch device fails `lvs`.

The test mode reports code 4 and fails at code 2 at every corner, and the failing code
fails again. The margin legs put the built-in offset between the stripe differentials
of codes 2 and 3 at every corner, at least 31 mV from each (`make band`, table in
`doc/benches.md`). Code 0 fires 68 to 177 ps before the word line's half swing at
every corner (trim bench), and code 4's worst stripe read in the band runs
(`build/v_band1` and `build/v_band2`) is 380.6 mV (sf) to 490.9 mV (ff). `make mismatch`
(diff at sf, 10 fixed-seed samples, run `build/mismatch`) gave 222.2 to 324.5 mV, and
`make weak-read` names its weakest read: an access device whose threshold lies
134 mV above its neighbour's. Access at ss is 1.871 ns at -40 C and 1.778 ns at 85 C, with `sae` to `q`
0.61 ns against its 0.40 ns budget.

Read energy is 4.77 pJ at tt against 3.0 pJ (best figure 4.50 pJ, before the
input-gated amplifier). The load lists in `doc/benches.md` give every net of every
block within 1.1 % of the pin's figure: control 0.99, predecoder and word line 0.35,
delay line with `sae` and `kill` 0.75, slices 2.74 pJ (run `build/run/energy_final`). The
input pair's channel charge at `sae`, which the offset limit's gate area sets, draws
about 0.40 pJ from the data and bit lines. The row stays in `signoff/pending` with its
16 recorded attempts and that analysis. Every row at every corner is in
`doc/datasheet_results.md` and the bench settings and CPU times in
`doc/benches.md`. Not rerun on the final netlist: `make crossings`, `make hold` and
the step-control pairs, so `doc/crossings.md` still gives the figures of the first
drawn slice.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`,
which CI prints. The release check was not run. The datasheet, `doc/datasheet.md`, is
the user guide.

## Using the macro

| Pin | Direction | Function |
|---|---|---|
| clk | in | A rising edge starts an access when ce is high |
| ce | in | Chip enable, taken at the rising edge |
| we | in | Write when high, read when low, taken at the rising edge |
| a[4:0] | in | Word address. a[4:1] selects the row and a[0] the column of each pair |
| d[7:0] | in | Write data. In a read with `margin` high, the bit that each amplifier is stressed against |
| trim[2:0] | in | Sense-enable code, 0 fastest, 7 slowest, 4 default |
| margin | in | Sense-margin test. When high in a read, each amplifier reads against a built-in offset that opposes the bit on its `d` pin, 90 to 102 mV at tt, 63 to 140 mV over the corners (threshold decks of the `model` bench) |
| q[7:0] | out | Read data, changed only by a read's sense enable and held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

Address, data, `ce` and `we` are taken by latches that are transparent while `clk` is
low and close at the rising edge. `trim` and `margin` are not latched. Set each
access's inputs by the falling edge before its rising edge and hold them at least 0.5
ns after it, and change `trim` and `margin` only at falling edges or while `ce` is
low. `q` is valid the access time after the rising edge of a read and holds through
writes and idle cycles. Between reads a weak keeper holds `q`, so load it with gate
inputs only (the benches use 20 fF and a kit flop's D input), never with a resistive
or leaky load. The test-mode controller in `rtl/sram32x8_tmctl.sv` sits between the
microcontroller and these pins. In normal mode it passes them through and holds
`margin` low. `doc/datasheet.md` has the timing diagram and the rest.

## Building and checking

The project needs `signoff`, the sign-off command installed on the design machines.
It is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.
It also needs ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module
and the sky130 kit under `$PDK_ROOT`, all part of the machine image, and Python 3 with
the packages in `requirements.txt`. A whole run takes about 2.2 GB of memory for each
macro simulation, so `make test` caps signoff's parallel runs at 8 (`JOBS`).

| Command | What it does |
|---|---|
| `make` | Writes and reads the macro at tt and prints the errors and the access time |
| `make test` | Runs the measurement tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sim BENCH=access CORNER=ss` | Runs one bench at one corner |
| `make stim` | Writes the bench stimulus in `benches/stim/` from `benches/stimulus.py` |
| `make gds` | Draws the slice into `build/gds/slice.gds` from `layout/slice.py` |
| `make crossings` | Runs access and diff, and the slice's margin and capacitance benches, at the crossings of the ranges (outside CI) |
| `make mismatch` | Runs diff with 10 fixed-seed mismatch samples at sf (outside CI) |
| `make weak-read` | Reruns the worst sample of `make mismatch` with its own seed and names the device that weakens its read (outside CI) |
| `make band` | Reads every trim code in both data values and both columns at every corner, and tabulates the test mode's margins against the built-in offset (outside CI) |
| `make hold` | Runs func at ss, ff and fs with every input changed 0.5 ns after the rising edge (outside CI) |
| `make step-reference CORNER=tt` | Runs trim, diff and access at a 10 ps maximum step beside the committed settings and compares them by the convergence rule (outside CI) |
| `make datasheet-runs` | Runs access at tt, ff, sf and fs at -40 and 85 C for the datasheet (outside CI) |
| `make plots` | Draws the datasheet's plots from a finished `make signoff` and `make datasheet-runs` |

`.ci/run` installs what the checks use and runs `make test`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the macro `sram32x8.sp` |
| `layout/` | `slice.py`, which draws the slice with klayout.db, and `render.py`, which makes `doc/slice_layout.png` |
| `benches/` | ngspice decks, their stimulus and `measure.py`, which reads the waveforms each deck writes |
| `rtl/` | The test-mode controller and the macro's timed real-number model |
| `flow/` | The controller's OpenROAD flow set-up, constraints and run script |
| `scripts/` | The cosim build and the datasheet's plot and table generators |
| `signoff/` | The locked limits, the configuration and the list of open items |
| `tests/` | Known-answer tests of the measurements and the planted faults |
| `doc/` | The design review, bench settings and CPU times, crossings, failure notes and the layout plot |
