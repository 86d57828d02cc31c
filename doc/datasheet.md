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
| Read access, clock edge to `q` | at most 1.87 ns (ss, -40 C), at least 0.83 ns (ff, -40 C); every corner and temperature in Timing |
| Clock period | 7 ns tested for writes, reads and the test mode, 10 ns for access and energy |
| Read energy at tt | 4.77 pJ per 8-bit read, the `.ci/run` of commit fb82d65 (the specification's limit of 3.0 pJ is not met) |
| Sense-enable trim | 8 codes, 0 fastest, 4 default, 7 slowest |
| Drawn core | one output bit's slice, 11.81 um x 55.90 um (array and sense periphery), 20.6 um2 a bit |

Every figure in this datasheet is from transistor-level simulation of the whole macro
in ngspice, with the drawn slice extracted from its layout (capacitance only) and the
control block, predecoder and delay line as schematics with estimated wire loads,
unless it says it comes from the model or from the controller's logic. The run that
made each figure is named with it. The `.ci/run` of commit fb82d65 is the latest CI run of the sign-off
configuration on a clean clone, and the results table comes from it. The access,
trim, model and offset figures and the plots come from `signoff sim` runs of the same
netlist at commit a226fbf, whose circuits and benches are fb82d65's (the netlists
differ in two comments): the access bench at every corner and both temperatures (run
`build/doc/access`), the trim, diff and model benches at every corner (run
`build/doc/macro`) and the offset bench's 50 samples (run `build/doc/slice`). Each
figure that the CI run also judged is the same in both runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | A rising edge starts an access when `ce` is high |
| ce | in | Chip enable, latched at the rising edge |
| we | in | Write when high, read when low, latched at the rising edge |
| a[4:0] | in | Word address, latched. a[4:1] selects the row and a[0] the column of each pair |
| d[7:0] | in | Write data, latched. In a read with `margin` high, the bit that each amplifier is stressed against |
| trim[2:0] | in | Sense-enable code, 0 fastest, 7 slowest, 4 default. Not latched |
| margin | in | Sense-margin test. Not latched. Hold it low in normal use |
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
  changes within the access time. The word line ends at the row drivers as `sae`
  fires, which limits the bit-line swing.
- **Write** (`ce` and `we` high): the write drivers pull one line of each selected pair
  low, and the word line stays high until `clk` falls. `q` keeps the last read.
- **Idle** (`ce` low): nothing changes, and `q` keeps the last read.

`q` is unknown after power-up until the first read.

The macro holds no feedback amplifier and no self-biased block, so no stability or
start-up figure applies. The sense amplifier is a clocked latch, and the delay line's
current-starved stages have their starving gates at the rails or at the trim pins'
levels, with no bias generator.

```
                falling                rising                 falling
clk          """"""\______________________/""""""""""""""""""""""\___________________
a d ce we    XXXXXXX=========================XXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXXX
                                          |0.5 ns hold
trim margin  XXXXXXX=============================================XXXXXXXXXXXXXXXXXXXX
pre_b (int)  """"""\______________________/""""""""""""""""""""""\___________________
                         precharge            access
q (read)     ============================================X===========================
                                          |<- t_access ->|
```

Set each access's `a`, `d`, `ce` and `we` by the falling edge before its rising edge,
and hold them at least 0.5 ns after the rising edge. Every CI bench changes them at the
falling edge, half a period ahead of the capture edge. `make hold` runs the write and
read bench with every input changed 0.5 ns after the rising edge instead, and read no
error at ss, ff and fs on an earlier netlist (commit a32e03a, before the input-gated
amplifier). Neither that hold time nor a shorter setup or hold time is characterised
on this netlist. `trim` and `margin` are not latched and act
during the access, so change them only at falling edges or while `ce` is low. The
test-mode controller passes `a_in`, `d_in`, `we_in`, `ce_in` and `trim_in` straight
through in normal mode, so the same rules apply at its inputs.

Load each `q` with gate inputs only. Between reads a weak keeper holds `q`, so a
resistive or leaky load can pull it. The benches load each `q` with 20 fF and the D
input of a `sky130_fd_sc_hd__dfxtp_1`.

### Timing

Access is the time from the rising edge of `clk` at 50 % to the last `q` at 50 %,
the worst of 16 edges over reads of row 15 that toggle every `q` both ways, at the
default code and a 10 ns period. The table comes from the access bench at every
corner and both temperatures (`signoff sim signoff/sram32x8.toml access --corner
tt,ss,ff,sf,fs --at temp=-40,85`, run `build/doc/access`). Its ss figures are the
access rows of the `.ci/run` of commit fb82d65.

| Corner | Process | vdd (V) | Access at -40 C (ns) | Access at 85 C (ns) |
|---|---|---|---|---|
| tt | tt | 1.80 | 1.168 | 1.201 |
| ss | ss | 1.62 | 1.871 | 1.778 |
| ff | ff | 1.98 | 0.826 | 0.884 |
| sf | sf | 1.62 | 1.636 | 1.472 |
| fs | fs | 1.98 | 0.950 | 1.046 |

The clock's high phase must hold the read at code 7 and the amplifier's resolve, and
its low phase the precharge. At ss, -40 C, `sae` at code 7 comes 1.788 ns after the
clock edge (trim bench, run `build/doc/macro`). The trim bench at ss, 85 C is not
characterised on this netlist. The write and read bench (`func`) runs at a 7 ns
period, 3.5 ns a phase, with no error at every corner in the `.ci/run` of commit
fb82d65, and no shorter period is tested.

Read energy is the mean energy drawn from `vdd` over a clock period in four reads
whose data alternate between 0x55 and 0xAA, so every `q` toggles, at tt and a 10 ns
period (energy bench in the `.ci/run` of commit fb82d65).

![Read access at each corner and both temperatures (access bench, run `build/doc/access` at commit a226fbf; extracted slice)](datasheet_access.png)

![One read of 0xFF after 0x00 at ss, -40 C (access bench, run `build/doc/access` at commit a226fbf; extracted slice)](datasheet_read.png)

## Sense-enable trim

`trim` sets the time from the clock edge to `sae` as base + code x step, monotonic by
construction. Code 0 fires 68 ps (ff) to 177 ps (sf) before the selected word line's
half swing (t50). At code 4 a row-15 read leaves 390 mV (sf) to 515 mV (ff) on the data
lines, and a read of the worst data pattern (a column stripe in rows 12 to 15, in which
each sensed pair has a falling neighbour line) keeps 367 mV (ss and sf) to 460 mV
(ff) (diff bench, run `build/doc/macro`). Codes 0 and 1 leave less than 6 mV, since
the word line ends at `sae`, code 2 leaves 8 mV (ss and sf) to 87 mV (ff), and codes 5
to 7 cost access time and energy. Use code 4 unless the test mode reports another.

The table gives the time in ns from the clock edge to `sae` at each code, and the
selected word line's half swing (t50), from the trim bench at each corner's own
temperature (tt 27 C, ss, sf and fs -40 C, ff 85 C; run `build/doc/macro`).

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | t50 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.395 | 0.498 | 0.606 | 0.711 | 0.812 | 0.916 | 1.024 | 1.126 | 0.487 |
| ss | 0.597 | 0.765 | 0.922 | 1.091 | 1.293 | 1.465 | 1.624 | 1.788 | 0.763 |
| ff | 0.306 | 0.382 | 0.465 | 0.541 | 0.606 | 0.683 | 0.765 | 0.841 | 0.374 |
| sf | 0.536 | 0.682 | 0.795 | 0.941 | 1.118 | 1.267 | 1.385 | 1.525 | 0.712 |
| fs | 0.323 | 0.405 | 0.496 | 0.578 | 0.658 | 0.741 | 0.832 | 0.914 | 0.395 |

![Sense-enable time and data-line differential of a row-15 read against code (trim bench, run `build/doc/macro` at commit a226fbf; extracted slice)](datasheet_trim.png)

## Test mode

The test-mode controller `rtl/sram32x8_tmctl.sv` sits between your logic and the
macro's pins. In normal mode (`tm` low) it passes `a`, `d`, `we`, `ce` and `trim`
through and holds `margin` low. With `tm` high and a start pulse it measures the
sense margin of the die:

1. It writes a column stripe to rows 14 and 15 and its inverse to rows 12 and 13
   (words 24 to 31 with 0x00 and 0xFF).
2. It reads those 8 words with `margin` high at codes 7, 6 and downwards until a read
   fails. Each read puts the expected word on `d`, so every amplifier reads against a
   built-in offset that opposes the bit it should return.
3. It reports the lowest passing code plus one step on `code`, the failing code on
   `fail_code`, and raises `done`. It then drives `trim` with `code`.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | in | The macro's clock, and an asynchronous reset, active low |
| tm, tm_start | in | Test mode, and its start. A search starts when `tm_start` is seen high at a falling edge after being low at the one before |
| a_in, d_in, we_in, ce_in, trim_in | in | Your access, passed through in normal mode |
| q | in | The macro's `q` |
| a, d, we, ce, trim, margin | out | To the macro's pins |
| code, fail_code | out | The code to use, and the code that failed (0 when `none_failed` is set) |
| done | out | The search has ended |
| none_failed | out | Code 0 passed, and code 0 is reported |
| guard_lost | out | Code 6 failed, so no guard step could be added to code 7 |
| all_failed | out | Code 7 failed, and code 7 is reported |

The built-in offset is 63 to 140 mV against the bit on `d`, depending on the corner
and the bit (threshold decks of the `model` bench, runs `build/model_l29` and
`build/v_model`). It lies between the stripe differentials of codes 2 and 3 at every
corner, at least 31 mV from each (`doc/benches.md`, Test-mode band). The
controller runs every register on the falling edge of `clk`. It samples `q` at the
falling edge after each read and judges it at the next one, so one more read has
already been issued when a failure is seen, and that read is ignored. A search that
fails at code 2 ends with `done` about 53 cycles after the start pulse, and the longest
search about 75 cycles after it. Release `rst_n` from logic that is synchronous to the
falling edge, since the controller has no reset synchronizer. Store `code` in your own
non-volatile trim and drive `trim_in` with it in normal mode.

The testmode bench runs the controller through d_cosim with the transistor macro at
every corner. With no mismatch it reports code 4 and fails at code 2 at every corner,
the failing code fails again with `margin` high, and the stripe then reads with no
error at code 4 with `margin` low (run `build/v_testmode`).

The controller is routed on sky130hd by the kit's stock OpenROAD flow at a 7 ns clock.
At the slow and fast library corners with a 5 % derate its worst setup slack is
0.045 ns and its worst hold slack 0.184 ns, with no routing violation (the `.ci/run`
of commit fb82d65). The
constraints take the macro's `q` as valid 2.5 ns after the rising edge, your inputs as
launched 0.5 to 1.4 ns after the rising edge, and the controller's outputs as due at
the macro 1.0 ns before the rising edge (doc/flow.md).

## Model

`rtl/sram32x8_model.sv` is a timed real-number model of the macro with the same pins,
for system simulation. Its bit-line differential follows the lumped RC coupling model
of "DRAM Bit-line Coupling Noise Analysis and Simulation of Process Sensitivity for
COB Scheme", Section 4:

- Vsig = VDD (1 - exp(-(t_sae - t50)/t1)), and 0 before t50
- Vmax is the peak of Vn(t) = 1/2 (exp(-t/t2) - exp(-t/t1)), with t1 = R (C + Csa) and
  t2 = R (2 Cblbl + C + Csa)
- usable differential = Vsig - Vmax VDD
- a read returns the stored bit when its usable differential exceeds the amplifier's
  threshold (with `margin` high, the built-in offset against the bit on `d`), and the
  inverted bit otherwise
- `q` follows at t_sae + TAU_RESOLVE ln((VDD/2) / |differential - threshold|) + T_OUT

Every read is taken with opposite-polarity neighbours, whatever the data, so the model
is pessimistic for other patterns. A write with an unknown address, or an unknown
`ce`, makes every word unknown, and a read with an unknown address, `trim` or `margin`
gives an unknown `q`.

The parameters are module parameters. Their defaults are a round example, not a
corner. The `model` bench derives a full set at each corner from block simulations of
the extracted slice, the control block, the predecoder and the delay line, and checks
the model's access against the transistor macro's. The sets below are the ones that
the `model` bench derived at each corner's own temperature in run `build/doc/macro`
(commit a226fbf), whose `access_error_pct` at every corner is the `model_access` row
of the `.ci/run` of commit fb82d65.

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| VDD_V | 1.80 | 1.62 | 1.98 | 1.62 | 1.98 |
| R_CELL_KOHM | 40.19 | 72.30 | 25.50 | 46.74 | 36.82 |
| C_BL_FF | 11.48 | 11.61 | 11.16 | 10.80 | 11.31 |
| C_BLBL_FF | 0.751 | 0.742 | 0.750 | 0.733 | 0.733 |
| C_SA_FF | 15.99 | 16.37 | 15.79 | 16.36 | 16.13 |
| T50_NS | 0.488 | 0.768 | 0.374 | 0.715 | 0.397 |
| T_SAE0_NS | 0.404 | 0.601 | 0.314 | 0.540 | 0.328 |
| T_SAE1_NS | 0.508 | 0.769 | 0.390 | 0.686 | 0.410 |
| T_SAE2_NS | 0.616 | 0.927 | 0.473 | 0.800 | 0.501 |
| T_SAE3_NS | 0.718 | 1.093 | 0.549 | 0.943 | 0.583 |
| T_SAE4_NS | 0.819 | 1.296 | 0.613 | 1.120 | 0.663 |
| T_SAE5_NS | 0.923 | 1.465 | 0.689 | 1.267 | 0.745 |
| T_SAE6_NS | 1.031 | 1.623 | 0.772 | 1.387 | 0.836 |
| T_SAE7_NS | 1.134 | 1.790 | 0.847 | 1.529 | 0.917 |
| OFFSET_MV | 3.9 | -2.3 | 5.5 | -0.8 | 2.3 |
| OFFSET_ONE_MV | 102.3 | 63.3 | 139.8 | 86.7 | 94.5 |
| OFFSET_ZERO_MV | -89.8 | -63.3 | -124.2 | -82.0 | -83.6 |
| TAU_RESOLVE_NS | 0.021 | 0.029 | 0.018 | 0.025 | 0.016 |
| T_OUT_NS | 0.370 | 0.578 | 0.270 | 0.505 | 0.293 |

With these sets the model's access at code 4 differs from the transistors' by 0.33 %
(sf) to 2.00 % (fs) (tt at 27 C, ss, sf and fs at -40 C, ff at 85 C).
Its usable differential at code 4 is 449, 357, 561, 427 and 439 mV at tt, ss, ff, sf
and fs, against 487, 419, 515, 390 and 473 mV on the data lines of the trim bench's
row-15 read, so from 15 % below it (ss) to 10 % above it (sf).

The model starts the bit-line signal at the word line's half swing at every code,
while the macro's word line ends at `sae`, so below the default code its differential
is above the macro's. Evaluated with the sets above, its equations give 90 mV (sf) to
245 mV (ff) at code 2, above the built-in offsets at every corner, where the trim
bench's row-15 read gives 8 to 87 mV. Use the model for timing at the default code. Use the
transistor benches for the sense margin and the test mode.

## Results

Every row of the specification is judged by `signoff run` in the `.ci/run` of commit
fb82d65 at the five corners below. `doc/datasheet_results.md` gives each row's figure at every corner
with its source, and is generated by `scripts/datasheet_table.py` from that run's
values (`make results`). Offset sigma is judged at tt alone, over 50 fixed-seed
mismatch samples of the extracted slice, and the access rows at ss alone, at -40 and
85 C.

| Corner | Process | vdd (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss | ss | 1.62 | -40 (and 85 for access) | high |
| ff | ff | 1.98 | 85 | low |
| sf | sf | 1.62 | -40 | typical |
| fs | fs | 1.98 | -40 | typical |

Every binding row is met except read energy, 4.77 pJ at tt against the
specification's 3.0 pJ, which is listed in `signoff/pending` with its 16 recorded
attempts and the load-list analysis of the final netlist.

![Amplifier offset over 50 fixed-seed mismatch samples at tt, sigma 9.94 mV (offset bench of the extracted slice, run `build/doc/slice` at commit a226fbf)](datasheet_offset.png)

![The drawn slice, from `layout/slice.py` at commit a226fbf](slice_layout.png)

## What is not characterised

- Setup times shorter than half a period, and clock periods below 7 ns. The 0.5 ns
  hold time is not characterised on this netlist (`make hold` was last run at commit
  a32e03a), nor are shorter hold times.
- Input pin capacitance, the drive of `q` beyond 20 fF and a flop input, and the
  least time from the clock edge to a change of `q`.
- Write energy, read energy other than at tt, and standby leakage.
- Wire resistance. The slice is extracted with capacitance only, and its wiring
  capacitance is the same at every corner, since the corners' res and cap settings
  switch only the kit's resistor and capacitor models (listed in `signoff/pending`).
- The slice's antenna rules and density rules, which the layout checks do not run.
- The whole macro's layout. Only the slice is drawn. The control block, the predecoder
  and the delay line are schematics with estimated wire loads.
- Mismatch beyond the amplifier's offset row (tt) and a 10-sample run of the stripe
  read at sf (`make mismatch`, run `build/mismatch`, usable differential 222.2 to
  324.5 mV against 367.1 mV with no mismatch).
- The model's access at ss, 85 C, and the trim times at ss, 85 C.
- The crossings of the ranges that `make crossings` runs (`doc/crossings.md` gives
  them for the first drawn slice).
