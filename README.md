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
figure below is from the `.ci/run` of commit d775d3f, which ended SIGNOFF PASS for the slice and
SIGNOFF OPEN (the energy row alone is open) for the macro. Transistor figures are from the whole macro with the drawn
slice extracted from `layout/slice.py` (capacitance only) and the control, predecoder
and delay line as schematics with estimated `cw_*` wire loads. The margin is the
distance from the worst figure to its limit.

The drawn slice has zero DRC errors in the kit's KLayout deck and in Magic's full
rules, and its LVS matches (`doc/slice_layout.png`). Antenna and density rules are not
run on it. Every planted fault is caught: trim bits 1 and 2 swapped (fails
`trim_monotonic`), the 4-step segment's mux tied to bypass (fails `model_march`), the
controller's guard step dropped (fails `logic_bench`) and a missing contact on one
latch device (fails `lvs`).

| Row | Limit | Worst | Worst at | Margin | Source | Status |
|---|---|---|---|---|---|---|
| Write and read, checkerboard and inverse, 32 words | 0 bit errors | 0 at every corner | - | - | transistors | met |
| Read access, 1.62 V slow, -40 and 85 C | at most 4.0 ns (stretch 2.5) | 1.881 ns | ss, -40 C | 2.12 ns (0.62 ns to the stretch goal) | transistors | met, stretch met |
| Usable differential at sense enable, stripe, default code | at least 120 mV (stretch 180) | 204.0 mV | sf | 84 mV (24 mV over the stretch goal) | transistors | met, stretch met |
| Sense-amplifier offset sigma, 50 fixed-seed samples | at most 12 mV | 8.65 mV | tt (the only corner run) | 3.35 mV | transistors, extracted slice alone | met |
| Trim monotonic | every code later than the one below | yes at every corner | - | - | transistors | met |
| Slowest code against the default code | at least 1.3 | 1.337 | sf | 0.037 | transistors | met |
| Word line at half swing less sense enable at code 0 | at least 0 ps | 56.6 ps | fs | 56.6 ps | transistors | met |
| Energy per 8-bit read | at most 3.0 pJ | 6.80 pJ | tt | 3.80 pJ over | transistors | not met, listed |
| Test mode: errors at the reported code | 0 bits | 0 at every corner | - | - | transistors and controller RTL | met |
| Test mode: the failing code fails again | 1 (yes) | 1 at every corner | - | - | transistors and controller RTL | met |
| Model against transistors on access | within 10 % | 0.25 % | ss | 9.75 % | model and transistors | met |
| March C- on the model | 0 bits | 0 at every corner | - | - | model | met |
| Test-mode logic bench around the model | 0 failures | 0 | - | - | controller RTL and model | met |
| Reset test of the controller in Icarus | 0 unknown outputs | 0 | - | - | controller RTL | met |
| Routed controller, slow and fast, 5 % derate | slack at least 0 ns, 0 routing violations | setup 0.045 ns, hold 0.184 ns, 0 violations | slow (setup), fast (hold) | 0.045 ns | routed controller | met |

The trim places code 4 where a row-15 read leaves 216 mV (sf) to 256 mV (ff) on the
data lines, with code 0 at 1.2 mV at most. Access at ss is 1.881 ns at -40 C and
1.761 ns at 85 C. The test mode reports code 4, the default, and fails at code 2
at every corner, and the reported code reads the stripe with no error. Every row at
every corner is in `doc/datasheet_results.md`, the crossings in `doc/crossings.md`,
and the bench settings and CPU times in `doc/benches.md`.

A fixed-seed mismatch run of the stripe read at sf, 10 samples outside CI (`make
mismatch`), gave a worst usable differential of 137.7 mV against the 120 mV limit, with
a sigma of 16.3 mV over the samples. The extracted bit line holds 13.0 fF to ground and
0.88 fF to its larger neighbour at tt (`signoff sim signoff/slice.toml cap`).

Read energy is 6.80 pJ at tt against 3.0 pJ. The schematic macro took 4.06 pJ, the
macro with the drawn slice extracted 6.24 pJ, and 6.80 pJ once the row drivers were
sized for the drawn word line. The drawn amplifier's wiring, 5 to 13 fF on each node,
is the main difference. The row stays in `signoff/pending` with its three attempts.
Rows that are not met, and parts that are not built, are listed in `signoff/pending`,
which CI prints.

`signoff run --release signoff/slice.toml` ended SIGNOFF PASS (run by hand on the
netlists of this CI run). The release check of `signoff/sram32x8.toml` was not run,
because the binding energy row is still open.

The datasheet, `doc/datasheet.md`, is the user guide: pins, timing, the trim, the test
mode, the model, and the results of every row at every corner with the source of each
figure (`doc/datasheet_results.md`).

## Using the macro

| Pin | Direction | Function |
|---|---|---|
| clk | in | A rising edge starts an access when ce is high |
| ce | in | Chip enable, taken at the rising edge |
| we | in | Write when high, read when low, taken at the rising edge |
| a[4:0] | in | Word address. a[4:1] selects the row and a[0] the column of each pair |
| d[7:0] | in | Write data. In a read with `margin` high, the bit that each amplifier is stressed against |
| trim[2:0] | in | Sense-enable code, 0 fastest, 7 slowest, 4 default |
| margin | in | Sense-margin test. When high in a read, each amplifier reads against a built-in offset that opposes the bit on its `d` pin, 70 to 76 mV at tt, 48 to 101 mV over the corners (threshold decks of the `model` bench) |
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
| `make hold` | Runs func at ss, ff and fs with every input changed 0.5 ns after the rising edge (outside CI) |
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
