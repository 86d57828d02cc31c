# sram32x8 datasheet

sram32x8 is a synchronous single-port SRAM of 32 words by 8 bits for sky130
microcontrollers. It is built from the project's own 6T cells in 16 rows by 16
columns, with a 2:1 column mux that gives the 8-bit word. It runs from 1.62 to 1.98 V
over -40 to 85 C. A read returns data at `q` within 1.9 ns of the rising clock edge
at the slowest corner. A 3-bit trim on pins sets the sense-enable time, and a
test-mode controller finds the right code on each die under worst-case bit-line
coupling.

| Item | Value |
|---|---|
| Organisation | 32 words x 8 bits, 16 rows x 16 columns, 2:1 column mux |
| Supply | 1.62 to 1.98 V, one supply `vdd` |
| Temperature | -40 to 85 C |
| Read access, clock edge to `q` | 0.84 ns (ff, -40 C) to 1.88 ns (ss, -40 C) |
| Clock period | 7 ns tested for every operation, 10 ns for access |
| Read energy at tt | 6.80 pJ per 8-bit read (the specification's limit of 3.0 pJ is not met) |
| Sense-enable trim | 8 codes, 0 fastest, 4 default, 7 slowest |
| Drawn core | one output bit's slice, 11.81 um x 89.3 um (array and sense periphery) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | A rising edge starts an access when `ce` is high |
| ce | in | Chip enable, taken at the rising edge |
| we | in | Write when high, read when low, taken at the rising edge |
| a[4:0] | in | Word address. a[4:1] selects the row and a[0] the column of each pair |
| d[7:0] | in | Write data. In a read with `margin` high, the bit that each amplifier is stressed against |
| trim[2:0] | in | Sense-enable code, 0 fastest, 7 slowest, 4 default. Not latched: hold it steady |
| margin | in | Sense-margin test. Hold it low in normal use |
| q[7:0] | out | Read data, changed only by a read and held until the next read |
| vdd, vss | supply | 1.62 to 1.98 V |

Bit i of a word lives in slice i, in column 2i when a[0] is 0 and column 2i+1 when
a[0] is 1.

## Operation

The macro works on the rising edge of `clk`. While `clk` is low, the bit lines, the
data lines and the sense amplifiers are precharged to `vdd`, and the input latches
are transparent, so the row address is decoded ahead of the edge. At the rising edge
the latches close and the access runs.

- **Read** (`ce` high, `we` low): the selected word line rises, the sense-enable delay
  line fires `sae` after the time that `trim` sets, each amplifier resolves, and `q`
  changes within the access time. `sae` also ends the word line, which limits the
  bit-line swing.
- **Write** (`ce` and `we` high): the write drivers pull one line of each selected pair
  low, and the word line stays high until `clk` falls. `q` keeps the last read.
- **Idle** (`ce` low): nothing changes, and `q` keeps the last read.

`q` is unknown after power-up until the first read.

```
                 falling edge       rising edge        falling edge       rising edge
clk         """""\__________________/""""""""""""""""""\__________________/"""""""
a d ce we   XXXXXX|<-- new inputs, held until the rising edge -->|XXXXXXXXXXXXXXXXX
                  |                  |                  |
pre_b (int) ______/""""""""""""""""""\__________________/"""""""""""""""""""""""""
                  |   precharge      |    access         |
q (read)    ---------- last read -------------X======== new data =================
                                     |<- t_access ->|
```

Change the inputs at or after the falling edge and hold them until the rising edge.
Every bench changes them at the falling edge, half a period ahead of the capture
edge, and holds them for the clock's high phase. Shorter setup and hold times are
not characterised. `trim` feeds the delay line directly, so change it only while
`ce` is low or between accesses.

Load each `q` with gate inputs only. Between reads a weak keeper holds `q`, so a
resistive or leaky load can pull it. The benches load each `q` with 20 fF and the D
input of a `sky130_fd_sc_hd__dfxtp_1`.

### Timing

Access is the time from the rising edge of `clk` at 50 % to the last `q` at 50 %,
the worst of 16 edges over reads that toggle every `q` both ways, at the default code.

| Corner | Process | vdd (V) | Access at -40 C (ns) | Access at 85 C (ns) |
|---|---|---|---|---|
| tt | tt | 1.80 | 1.186 | 1.200 |
| ss | ss | 1.62 | 1.881 | 1.761 |
| ff | ff | 1.98 | 0.842 | 0.888 |
| sf | sf | 1.62 | 1.641 | 1.463 |
| fs | fs | 1.98 | 0.970 | 1.047 |

The clock's high phase must hold the read at code 7 and the amplifier's resolve, and
its low phase the precharge. At ss the read at code 7 needs about 2.7 ns and the
precharge about 2 ns, so a period of 7 ns (3.5 ns a phase) is the shortest tested.

![Read access at each corner and both temperatures](datasheet_access.png)

![One read at ss, -40 C](datasheet_read.png)

## Sense-enable trim

`trim` sets the time from the clock edge to `sae` as base + code x step, monotonic by
construction. Code 4 is placed so that a read of the worst data pattern (a column
stripe, where each sensed pair has a falling neighbour line on one side) leaves 200 to
300 mV on the data lines at every corner. Codes 0 to 2 leave too little signal for a
reliable read, and codes 5 to 7 cost access time and energy. Use code 4 unless the
test mode reports another.

![Sense-enable time and data-line differential against code](datasheet_trim.png)

## Test mode

The test-mode controller `rtl/sram32x8_tmctl.sv` sits between your logic and the
macro's pins. In normal mode (`tm` low) it passes `a`, `d`, `we`, `ce` and `trim`
through and holds `margin` low. With `tm` high and a rising edge on `tm_start` it
measures the sense margin of the die:

1. It writes a column stripe to rows 14 and 15 and its inverse to rows 12 and 13
   (words 24 to 31 with 0x00 and 0xFF).
2. It reads those 8 words with `margin` high at codes 7, 6 and downwards until a read
   fails. Each read puts the expected word on `d`, so every amplifier reads against a
   built-in offset of 50 to 100 mV that opposes the bit it should return.
3. It reports the lowest passing code plus one step on `code`, the failing code on
   `fail_code`, and raises `done`. It then drives `trim` with `code`.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | The macro's clock, and an asynchronous reset, active low |
| tm, tm_start | in | Test mode, and its start (a rising edge) |
| a_in, d_in, we_in, ce_in, trim_in | in | Your access, passed through in normal mode |
| q | in | The macro's `q` |
| a, d, we, ce, trim, margin | out | To the macro's pins |
| code, fail_code | out | The code to use, and the code that failed |
| done | out | The search has ended |
| none_failed | out | Code 0 passed, and code 0 is reported |
| guard_lost | out | Code 6 failed, so no guard step could be added to code 7 |
| all_failed | out | Code 7 failed |

The controller runs every register on the falling edge of `clk`, half a period from
the macro's capture edge. Release `rst_n` from logic that is synchronous to the
falling edge, since the controller has no reset synchronizer. Store `code` in your
own non-volatile trim and drive `trim_in` with it in normal mode.

At every corner, with no mismatch, the search reports code 4 and fails at code 2, and
the stripe then reads with no error at code 4 with `margin` low.

## Model

`rtl/sram32x8_model.sv` is a timed real-number model of the macro with the same pins,
for system simulation. Its bit-line differential follows the lumped RC coupling model
of "DRAM Bit-line Coupling Noise Analysis and Simulation of Process Sensitivity for
COB Scheme", Section 4. The usable differential at `sae` is Vsig - Vmax VDD, where
Vsig = VDD (1 - exp(-(t_sae - t50)/t1)), Vmax is the peak of
Vn(t) = 1/2 (exp(-t/t2) - exp(-t/t1)), t1 = R (C + Csa) and t2 = R (2 Cblbl + C + Csa).
A read returns the stored bit when that differential exceeds the amplifier's
threshold (with `margin` high, the built-in offset against the bit on `d`), and `q`
follows after the resolve and output delays. Its parameters are module parameters,
and the `model` bench derives a full set at each corner from block simulations.

## Results

Every row of the specification is judged by `signoff run` in CI at the five corners
below. The table in `doc/datasheet_results.md` gives each row's figure at every corner,
with the source of the figure, and is generated by `scripts/datasheet_table.py` from
the CI run's values. Transistor figures come from the whole macro, with the drawn
slice extracted from its layout and the control block, predecoder and delay line as
schematics with estimated wire loads. The model's figures come from the model with
its parameters simulated at the same corner.

| Corner | Process | vdd (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss | ss | 1.62 | -40 (and 85 for access) | high |
| ff | ff | 1.98 | 85 | low |
| sf | sf | 1.62 | -40 | typical |
| fs | fs | 1.98 | -40 | typical |

Every binding row is met except read energy, which is 6.80 pJ at tt against the
specification's 3.0 pJ. The drawn amplifier's wiring carries 5 to 13 fF on each node
and costs about 2.7 pJ of it, and the bit and data lines take about 1.1 pJ. The row
stays open after three recorded attempts.

The model's access agrees with the transistors' within 0.25 % at every corner, and its
usable differential at code 4 is 14 to 18 % above the data-line differential that the
trim bench measures on transistors. Use the model for timing and for the sense margin's
trend across codes, and the transistor benches for margins near a limit.

The controller is routed on sky130hd by the kit's stock OpenROAD flow at a 7 ns clock.
At the slow and fast library corners with a 5 % derate its worst setup slack is
0.045 ns and its worst hold slack 0.184 ns, with no routing violation. The macro's `q`
is taken as valid 2.5 ns after the rising edge, and the controller's outputs must
reach the macro 1.0 ns before it.

## What is not characterised

- Input setup and hold times shorter than half a period.
- Read energy other than at tt, and standby leakage.
- The whole macro's layout. Only the slice is drawn and extracted. The control block,
  the predecoder and the delay line are simulated as schematics with estimated wire
  loads.
- Mismatch beyond the amplifier's offset row (50 samples) and a 10-sample run of the
  stripe read at sf (`make mismatch`, worst usable differential 137.7 mV).
