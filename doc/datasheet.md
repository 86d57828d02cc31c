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
| Read access, clock edge to `q` | 1.78 ns (ss, 85 C) and 1.87 ns (ss, -40 C), run `build/v_access`; the other corners are not yet rerun on the input-gated amplifier |
| Clock period | 7 ns tested for writes, reads and the test mode, 10 ns for access and energy |
| Read energy at tt | 4.77 pJ per 8-bit read, run `build/run/energy_final` (the specification's limit of 3.0 pJ is not met) |
| Sense-enable trim | 8 codes, 0 fastest, 4 default, 7 slowest |
| Drawn core | one output bit's slice, 11.81 um x 55.90 um (array and sense periphery), 20.6 um2 a bit |

Every figure in this datasheet is from transistor-level simulation of the whole macro
in ngspice, with the drawn slice extracted from its layout (capacitance only) and the
control block, predecoder and delay line as schematics with estimated wire loads,
unless it says it comes from the model or from the controller's logic. The run that
made each figure is named with it. The `.ci/run` of commit fb82d65 is the latest CI run of the sign-off
configuration on a clean clone, and the results table comes from it. Figures that
name commit 5eae92a are from the CI run before the input-gated amplifier, and `make datasheet-runs` runs the access bench at the corners that
CI leaves out.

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
falling edge, half a period ahead of the capture edge, and `make hold` runs the write
and read bench with every input changed 0.5 ns after the rising edge instead. It read
no error at ss, ff and fs (runs in `build/hold`, at commit a32e03a). Shorter setup
or hold times are not characterised. `trim` and `margin` are not latched and act
during the access, so change them only at falling edges or while `ce` is low. The
test-mode controller passes `a_in`, `d_in`, `we_in`, `ce_in` and `trim_in` straight
through in normal mode, so the same rules apply at its inputs.

Load each `q` with gate inputs only. Between reads a weak keeper holds `q`, so a
resistive or leaky load can pull it. The benches load each `q` with 20 fF and the D
input of a `sky130_fd_sc_hd__dfxtp_1`.

### Timing

Access is the time from the rising edge of `clk` at 50 % to the last `q` at 50 %,
the worst of 16 edges over reads of row 15 that toggle every `q` both ways, at the
default code and a 10 ns period. The ss figures come from the `.ci/run` of commit 5eae92a, the others from
`make datasheet-runs` on the same netlists.

| Corner | Process | vdd (V) | Access at -40 C (ns) | Access at 85 C (ns) |
|---|---|---|---|---|
| tt | tt | 1.80 | 1.011 | 1.032 |
| ss | ss | 1.62 | 1.609 | 1.526 |
| ff | ff | 1.98 | 0.717 | 0.758 |
| sf | sf | 1.62 | 1.393 | 1.252 |
| fs | fs | 1.98 | 0.831 | 0.903 |

The clock's high phase must hold the read at code 7 and the amplifier's resolve, and
its low phase the precharge. At ss, -40 C, `sae` at code 7 comes 1.57 ns after the
clock edge (trim bench in the `.ci/run` of commit 5eae92a). The write and read bench (`func`) runs at a 7 ns
period, 3.5 ns a phase, with no error at every corner, and no shorter period is
tested.

Read energy is the mean energy drawn from `vdd` over a clock period in four reads
whose data alternate between 0x55 and 0xAA, so every `q` toggles, at tt and a 10 ns
period (energy bench in the `.ci/run` of commit 5eae92a).

![Read access at each corner and both temperatures (ss from the `.ci/run` of commit 5eae92a, the others from make datasheet-runs; extracted slice)](datasheet_access.png)

![One read of 0xFF after 0x00 at ss, -40 C (access bench in the `.ci/run` of commit 5eae92a; extracted slice)](datasheet_read.png)

## Sense-enable trim

`trim` sets the time from the clock edge to `sae` as base + code x step, monotonic by
construction. Code 4 is placed so that a read leaves about 200 to 300 mV on the data
lines at every corner, and so that a read of the worst data pattern (a column stripe,
in which each sensed pair has a falling neighbour line) keeps at least 204 mV.
Codes 0 to 2 leave too little signal for a reliable read, and codes 5 to 7 cost access
time and energy. Use code 4 unless the test mode reports another.

The table gives the time from the clock edge to `sae` at each code, and the selected
word line's half swing (t50), from the trim bench in the `.ci/run` of commit 5eae92a.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | t50 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.410 | 0.505 | 0.594 | 0.686 | 0.768 | 0.861 | 0.950 | 1.042 | 0.487 |
| ss | 0.621 | 0.775 | 0.901 | 1.049 | 1.209 | 1.363 | 1.489 | 1.636 | 0.761 |
| ff | 0.312 | 0.380 | 0.450 | 0.519 | 0.571 | 0.639 | 0.709 | 0.776 | 0.375 |
| sf | 0.542 | 0.669 | 0.764 | 0.889 | 1.024 | 1.150 | 1.252 | 1.372 | 0.710 |
| fs | 0.334 | 0.411 | 0.487 | 0.562 | 0.629 | 0.704 | 0.779 | 0.854 | 0.396 |

Code 4 leaves 221 mV (sf) to 356 mV (ff) on the data lines in a row-15 read.

![Sense-enable time and data-line differential of a row-15 read against code (trim bench in the `.ci/run` of commit 5eae92a; extracted slice)](datasheet_trim.png)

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
0.045 ns and its worst hold slack 0.184 ns, with no routing violation (the `.ci/run` of commit 5eae92a). The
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
the model's access against the transistor macro's. The sets below come from the runs
`model_tt` and `model_all` at commit 461efb9 (doc/benches.md).

| Parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| VDD_V | 1.80 | 1.62 | 1.98 | 1.62 | 1.98 |
| R_CELL_KOHM | 30.13 | 50.06 | 21.73 | 40.69 | 26.65 |
| C_BL_FF | 12.73 | 13.06 | 12.40 | 12.51 | 12.93 |
| C_BLBL_FF | 0.865 | 0.865 | 0.865 | 0.877 | 0.865 |
| C_SA_FF | 35.01 | 35.00 | 34.69 | 34.08 | 34.73 |
| T50_NS | 0.487 | 0.734 | 0.381 | 0.667 | 0.396 |
| T_SAE0_NS | 0.422 | 0.634 | 0.324 | 0.559 | 0.345 |
| T_SAE1_NS | 0.504 | 0.770 | 0.383 | 0.675 | 0.412 |
| T_SAE2_NS | 0.608 | 0.926 | 0.462 | 0.788 | 0.500 |
| T_SAE3_NS | 0.691 | 1.064 | 0.520 | 0.906 | 0.566 |
| T_SAE4_NS | 0.747 | 1.167 | 0.559 | 0.997 | 0.614 |
| T_SAE5_NS | 0.829 | 1.305 | 0.618 | 1.115 | 0.681 |
| T_SAE6_NS | 0.928 | 1.447 | 0.694 | 1.213 | 0.765 |
| T_SAE7_NS | 1.009 | 1.585 | 0.752 | 1.330 | 0.831 |
| OFFSET_MV | -2.3 | 3.9 | -2.3 | 0.8 | -3.9 |
| OFFSET_ONE_MV | 69.5 | 52.3 | 94.5 | 64.8 | 61.7 |
| OFFSET_ZERO_MV | -75.8 | -47.7 | -100.8 | -66.4 | -71.1 |
| TAU_RESOLVE_NS | 0.049 | 0.058 | 0.039 | 0.049 | 0.037 |
| T_OUT_NS | 0.389 | 0.641 | 0.282 | 0.587 | 0.312 |

With these sets the model's access is within 0.25 % of the transistors' at every
corner (ss at -40 C), and its usable differential at code 4 is 14 to 18 % above the
data-line differential that the trim bench measures. Use the model for timing and for
the trend of the sense margin across codes, and the transistor benches for margins near
a limit.

## Results

Every row of the specification is judged by `signoff run` in the `.ci/run` of commit 5eae92a at the five
corners below. `doc/datasheet_results.md` gives each row's figure at every corner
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

Every binding row is met except two, both listed in `signoff/pending`. Read energy
is 4.85 pJ at tt against the specification's 3.0 pJ. The test mode's failing code
did not fail again at ff, where code 2 leaves about as much signal as the built-in
offset. In that run the model and March C- benches stopped at ff on an operating-point
warning that is now accepted once ngspice finds the point by its next method, and a
rerun at ff gave their figures (run `build/run/modelmarch_ff`).

![Amplifier offset over 50 fixed-seed mismatch samples at tt (offset bench of the extracted slice in the `.ci/run` of commit 5eae92a)](datasheet_offset.png)

![The drawn slice](slice_layout.png)

## What is not characterised

- Setup times shorter than half a period, hold times shorter than 0.5 ns, and clock
  periods below 7 ns.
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
  read at sf (`make mismatch`, worst usable differential 137.7 mV).
- The model's access at ss, 85 C.
