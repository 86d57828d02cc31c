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
   | wl_en (ended by sae), column select,    |<---sae---| current-starved segments    |
   | wen, din                                |          | 1, 2 and 4 steps, bypassable|
   +---+------------------+------------------+          +-------+---------------------+
       | row[3:0], wl_en  | pre_b sel wen din margin            | sae
   +---v-----------+  +---v-------------------------------------v-------------------------+
   | NAND predec.  |  | slice 0 .. slice 7 (one per bit)                                  |
   | + WL drivers  |==| 2 columns x 16 cells, precharge/equalize, TG mux, NMOS write      |
   | wl[15:0]      |  | driver, latch-type sense amplifier, output latch                  |
   +---------------+  +-----------------------------------------+-------------------------+
                                                                 q[7:0]
```

## Results

RESULTS_TABLE

Every figure above comes from the schematic netlists in `ip/` (junction areas and
estimated `cw_*` wire loads, no layout yet). None is from an extracted layout or from
the model, neither of which exists yet. Rows that are not met, and parts that are not
built, are listed in `signoff/pending`, which CI prints.

## Using the macro

| Pin | Direction | Function |
|---|---|---|
| clk | in | A rising edge starts an access when ce is high |
| ce | in | Chip enable, taken at the rising edge |
| we | in | Write when high, read when low, taken at the rising edge |
| a[4:0] | in | Word address. a[4:1] selects the row and a[0] the column of each pair |
| d[7:0] | in | Write data |
| trim[2:0] | in | Sense-enable code, 0 fastest, 7 slowest, 4 default |
| margin | in | Sense-margin test. When high, each amplifier reads against a built-in offset of about 60 mV that opposes reads of 1 |
| q[7:0] | out | Read data, changed only by a read's sense enable and held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

Address, data, `ce` and `we` are taken by latches that are transparent while `clk` is
low and close at the rising edge. Keep them stable from the falling edge to the rising
edge; they may change at the falling edge. `q` is valid the access time after the
rising edge of a read and holds through writes and idle cycles. The test-mode
controller in `rtl/sram32x8_tmctl.sv` sits between the microcontroller and these pins;
in normal mode it passes them through and holds `margin` low.

## Building and checking

The project needs `signoff`, the sign-off command installed on the design machines.
It is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.
It also needs ngspice, Verilator and the sky130 kit under `$PDK_ROOT`, all part of the
machine image, and Python 3 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | Writes and reads the macro at tt and prints the errors and the access time |
| `make test` | Runs the measurement tests, then `signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sim BENCH=access CORNER=ss` | Runs one bench at one corner |
| `make stim` | Writes the bench stimulus in `benches/stim/` from `benches/stimulus.py` |

`.ci/run` installs what the checks use and runs `make test`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, and the macro `sram32x8.sp` |
| `benches/` | ngspice decks, their stimulus and `measure.py`, which reads the waveforms each deck writes |
| `rtl/` | The test-mode controller |
| `signoff/` | The locked limits, the configuration and the list of open items |
| `tests/` | Known-answer tests of the measurements and the planted faults |
| `doc/` | The design review, bench CPU times and failure notes |
