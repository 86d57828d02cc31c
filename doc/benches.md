# Benches

Every macro bench drives `clk`, `ce`, `we`, `a`, `d`, `trim` and `margin` from
piecewise-linear sources with 100 ps edges through 500 ohm. Each `q` drives 20 fF and
the D input of a `sky130_fd_sc_hd__dfxtp_1` on its own supply, so the macro's `vdd`
pin carries the macro alone. Each deck sets its own step control (below), and the
sign-off configuration runs ngspice with the KLU solver on one thread. Every macro
bench simulates the slice as extracted from `layout/slice.py` by `signoff`, and the
control, predecoder and delay line as schematics with their `cw_*` wire estimates.

`benches/stimulus.py` holds every sequence and writes the sources into
`benches/stim/`. Each deck writes the nodes it needs with `wrdata`, and
`benches/measure.py` reads them after the run and prints the figures.
`tests/test_measure.py` holds its known-answer tests.

| Bench | Period | Sequence | Figures |
|---|---|---|---|
| func | 7 ns | 32 checkerboard writes, 32 reads each followed by a write of the inverse, 32 reads | `errors` (read bits wrong, plus `q` changes in writes after the first read) |
| func_hold | 7 ns | func's sequence with every input changed 0.5 ns after the rising edge instead of at the falling edge (in `benches/hold.toml`, run by `make hold` outside CI) | `errors`, as func |
| access | 10 ns | Row 15 written 0x00 and 0xFF, then three reads | `t_access_ns` (worst of 16 `q` edges), `wl_fall_after_sae_ns`, `v_bl_min`, `sae_to_q_ns` (worst of the 16 `q` edges at half swing less the half-swing rise of `sae` in the same read) |
| diff | 10 ns | Column stripe in rows 12 to 15, one read of each row | `dv_mv`, the smallest signed `V(dl)-V(dlb)` at `sae` over 8 slices and both polarities |
| offset | - | The extracted slice, the bit-line differential bisected in 10 steps (in `signoff/slice.toml`) | `offset_mv`, one mismatch sample a run |
| cap | - | The extracted slice, `bl0` stepped by 0.2 V with every other line held (in `signoff/slice.toml`, run by `signoff sim`) | `c_bl_ff`, `c_blbl_ff`, `c_total_ff` |
| margin | - | The extracted slice, the bisection with `margin` low and high against each bit (in `benches/crossings_slice.toml`) | `offset_low_mv`, `offset_one_mv`, `offset_zero_mv` |
| trim | 10 ns | Row 15, one read per code from 7 down to 0 | `monotonic`, `slow_ratio`, `fast_margin_ps`, `t_sae<k>_ns`, `dv_code<k>_mv`, `wl_fall_after_sae_code<k>_ns` (the word line's far end falling through half swing less `sae` rising through it, in the read at code k), their largest and smallest as `wl_fall_after_sae_ns` and `wl_fall_after_sae_min_ns`, and `wl_peak_code<k>_mv` |
| energy | 10 ns | Two writes, a warm-up read, then four reads of 0x55 and 0xAA | `e_read_pj`, the mean over the four reads. `bl_swing_selected_v` and `bl_swing_unselected_v`, the largest drop below vdd of a bit line in the column that `a0` selects and in the other column, over the four reads and the 8 slices |
| model | - | Block decks at the corner, the model's access in Icarus, and the access deck on the macro (below) | `access_error_pct`, the model's parameters |
| march | - | The same block decks, then March C- on the model in Icarus | `errors` |
| testmode | 7 ns | The controller's search through d_cosim with the expected word on `d`, then the stripe at `code` with `margin` low and at `fail_code` with `margin` high; the run stops once the harness has shown its last result page | `code`, `fail_code`, the flags, `errors_at_code`, `fail_repeats`, `stripe_errors` |

A code that fires before t50 ends the word line before it reaches half swing, so for
such a code (code 0, and code 1 at some corners) the trim bench takes the word line's
end at its peak, where it turns back. `wl_peak_code<k>_mv` tells you which reads this
applies to.

`errors_at_code` is 255 unless the search ended with `done` high, all three flags low
and `code` equal to `fail_code + 2`, so a search that found no failing code, or lost
its guard step, cannot pass the row. `stripe_errors` gives the read errors at `code`
alone.

`make mismatch` writes one folder per mismatch sample of diff into `build/mismatch`
(`spec/diff/sf_sample_<n>`, each with its deck `run.sp`, the seed in its `.option` line,
`run.log` and the figures in `post.log`). When a sample reads weak, run `make weak-read`.
`scripts/weak_read.py` reruns the sample with the smallest `dv_mv` from a copy of its own
folder in `build/mismatch/weak_read`, with `SPICE_USERINIT_DIR` set to
`build/mismatch/spice`, and also saves the selected bit lines and the threshold and drain
current of the read cell's four NFETs in the weak slice and in the slice of the same read
whose differential is the median of the others. It prints the read, the slice, the loss
of each bit line at `sae` and each device's threshold beside the neighbour's, and names
the access or pull-down device on the falling line whose threshold rose most. The script
fails if the rerun's `dv_mv` is more than 1 mV from the sample's, because the rerun is
then another sample. The rerun is one macro run of about 3 CPU minutes at sf.

## Model

`rtl/sram32x8_model.sv` is the macro's timed real-number model. `benches/model.py`
gives it its parameters from block simulations at each corner and runs it in Icarus.
`signoff` runs the script once per corner as the command benches `model` and `march`,
with the extracted slice, the control, predecoder and delay line, and the kit flop in
`$SIGNOFF_NETLIST`. The script writes six small decks into the run folder, runs each
on one thread with the access bench's step control (200 ps maximum step,
`trtol=0.2`), and prints each deck's CPU time. Every pin and line is driven through
500 ohm with 100 ps edges. An ngspice error, a failed measure, a missing waveform or
an unparsed line stops the script with a non-zero exit.

| Deck | Circuit | Stimulus | Parameters |
|---|---|---|---|
| cap | Extracted slice, every line held at vdd | `bl0` stepped down by 0.2 V with the mux closed and again with `sel0` open (`pre_b` high, `sae` low), then each pin pulsed full swing, one edge every 6 ns | `C_BL_FF`, `C_BLBL_FF` (the larger neighbour of `bl0`), `c_total_ff`, `C_SA_FF` (the extra charge with `sel0` open), and the pin capacitance of `wl15`, `sae`, `pre_b`, the selects, `wen`, `din` and `margin` |
| rcell | Extracted slice | A 0 written into row 15, column 0 through the bit-line sources, then `wl15` raised with `bl0` held at vdd | `r_cell_static_kohm`, V(bl0) over the cell's current, printed for comparison |
| threshold | Extracted slice, `sae` from a source | The bit-line differential bisected in 8 steps over ±200 mV, with `margin` low, and high with `din` at 1 and at 0 | `OFFSET_MV`, `OFFSET_ONE_MV`, `OFFSET_ZERO_MV` |
| resolve | Extracted slice and the delay line at code 4, its `start` from a source | Five reads at -100, +100, -100, +400 and -400 mV | `TAU_RESOLVE_NS`, `T_OUT_NS` |
| frontend | Control, predecoder and delay line | The macro's pins as in the trim bench, one read of row 15 per code from 7 down to 0 | `T50_NS` and the word line's 10 to 90 % rise (`wl_rise_ns`) from the code-7 read, `T_SAE0_NS` to `T_SAE7_NS` |
| discharge | Extracted slice, bit lines free | A 0 written into row 15, column 0 through the write driver, a precharge, then `wl15` raised with `sel0` open and an edge as slow as the front end's word line | `R_CELL_KOHM`, from the time between the word line's half swing and V(dlb) - V(dl) reaching vdd/8 |

Each step's charge is taken over the 3 ns after its edge, less the charge of the 3 ns
before it, which removes the lines' leakage. A pin's capacitance is the mean charge of
its two edges over vdd. In the resolve deck the `sae` net also carries seven more
slices' `sae` capacitance and the macro's `cw_sae` estimate, and `q` drives 20 fF and
the D input of a `sky130_fd_sc_hd__dfxtp_1` as in the macro benches. `TAU_RESOLVE_NS`
and `T_OUT_NS` are fitted to the slower `q` edge at each differential, as
q = sae + TAU ln((VDD/2) / |dv - OFFSET_MV|) + T_OUT.

Note that the front end holds no slice. Each word line carries eight times the
slice's `wl15` capacitance, and `sae`, `pre_b`, the selects, `wen` and `margin` carry
eight slices' pin capacitance plus the macro's `cw_*` wire estimates, which the script
reads from `ip/sram32x8.sp`. Each `din` carries one slice's. These lumped loads make
the deck cheap, and its times are only as good as they are. The model's comparison
with the transistor macro is what checks the whole chain.

`model` runs `benches/model_access_tb.sv` on the model with the parameters passed by
`iverilog -P`. It writes row 15 with 0x00 and 0xFF and reads it three times at code 4
with `margin` low, and takes the worst of the 16 clock-to-`q` edges. The script then
assembles `benches/access.sp` with the header and netlist as `signoff` does, runs it
at the same corner and measures it with `benches/measure.py`. It prints
`access_error_pct` (100 |model - transistors| / transistors), `model_access_ns`,
`transistor_access_ns` with the transistor run's `wl_fall_after_sae_ns` and
`sae_to_q_ns`, the model's `vmax` and `dv_usable_mv` at code 4, and every parameter. `march` runs March C- on the model (`benches/march_tb.sv`): up(w0),
up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0), up(r0) over the 32 words, with 0x00
and 0xFF as the data, at code 4 with `margin` low and a 10 ns period. `q` is sampled
just before `clk` falls, and `errors` counts every wrong bit of the 160 reads. Both
benches echo their parameters, and the script checks each one, because `vvp` reports a
refused `-P` value and still exits 0.

To run one corner:

```
signoff sim signoff/sram32x8.toml model --corner tt --out build/run/model_tt
signoff sim signoff/sram32x8.toml march --corner tt --out build/run/march_tt
```

`tests/test_model.py` holds the known-answer tests of the script's measurements and a
short run of the model with typed-in parameters.

The table gives the figures of the `signoff sim` run of `model` at each corner's own
temperature (tt 27 C, ss, sf and fs -40 C, ff 85 C) at commit a226fbf, on the
extracted slice (run `build/doc/macro`). Its `access_error_pct` is the `model_access`
row of the `.ci/run` of commit fb82d65 at every corner, and the March C- errors are
that CI run's `model_march` row.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `access_error_pct` | 1.76 | 1.45 | 1.07 | 0.33 | 2.00 |
| `model_access_ns` | 1.204 | 1.898 | 0.893 | 1.641 | 0.969 |
| `transistor_access_ns` | 1.183 | 1.871 | 0.884 | 1.636 | 0.950 |
| `sae_to_q_ns` | 0.386 | 0.605 | 0.285 | 0.531 | 0.306 |
| `errors` (March C-, CI run of fb82d65) | 0 | 0 | 0 | 0 | 0 |
| `r_cell_kohm` (discharge) | 40.19 | 72.30 | 25.50 | 46.74 | 36.82 |
| `r_cell_static_kohm` | 13.36 | 18.13 | 10.46 | 11.49 | 12.13 |
| `c_bl_ff` | 11.48 | 11.61 | 11.16 | 10.80 | 11.31 |
| `c_blbl_ff` | 0.751 | 0.742 | 0.750 | 0.733 | 0.733 |
| `c_total_ff` | 12.37 | 12.49 | 12.06 | 11.67 | 12.17 |
| `c_sa_ff` | 15.99 | 16.37 | 15.79 | 16.36 | 16.13 |
| `t50_ns` | 0.488 | 0.768 | 0.374 | 0.715 | 0.397 |
| `wl_rise_ns` | 0.372 | 0.566 | 0.303 | 0.587 | 0.298 |
| `t_sae0_ns` | 0.404 | 0.601 | 0.314 | 0.540 | 0.328 |
| `t_sae4_ns` | 0.819 | 1.296 | 0.613 | 1.120 | 0.663 |
| `t_sae7_ns` | 1.134 | 1.790 | 0.847 | 1.529 | 0.917 |
| `offset_mv` | 3.9 | -2.3 | 5.5 | -0.8 | 2.3 |
| `offset_one_mv` | 102.3 | 63.3 | 139.8 | 86.7 | 94.5 |
| `offset_zero_mv` | -89.8 | -63.3 | -124.2 | -82.0 | -83.6 |
| `tau_resolve_ns` | 0.021 | 0.029 | 0.018 | 0.025 | 0.016 |
| `t_out_ns` | 0.370 | 0.578 | 0.270 | 0.505 | 0.293 |
| `vmax` | 0.00979 | 0.00951 | 0.00996 | 0.00967 | 0.00958 |
| `dv_usable_mv` at code 4 | 449 | 357 | 561 | 427 | 439 |
| Trim bench, `dv_code4_mv` (run `build/doc/macro`) | 487 | 419 | 515 | 390 | 473 |

The front-end deck agrees with the trim bench on the macro: `t_sae4_ns` 0.819 against
0.812 at tt and 1.296 against 1.293 at ss, and `t50_ns` 0.488 against 0.487 at tt.
The last two rows compare the model's differential at code 4 with the macro's, and
the datasheet's Model section says where the model follows the macro and where it
does not.
`R_CELL_KOHM` is the resistance of the RC discharge that brings the data lines to
vdd/8 in the time the drawn slice takes from the word line's half swing, with the
word line rising as slowly as the front end's. It is 2.4 to 4.1 times the cell's
static resistance (`r_cell_static_kohm`, V(bl0) over the current with the word line
fully on), because the cell conducts little until the word line is well past half
swing, and the data line follows the bit line through the mux. With the static value
the model's differential was more than twice the transistors' on an earlier netlist
(doc/failures.md). `C_SA_FF`, 15.8 to 16.4 fF, is the data line's wire, the junctions
of the two columns' mux devices (1.6 um PMOS, 0.64 um NMOS) and of the write driver
on it, and one input gate of the amplifier.

The planted fault `tests/faults/model_segment4_bypassed.patch` ties the 4-step
segment's mux to bypass, so code 4 fires as code 0, before the word line's half
swing. The front-end deck then gives `T_SAE4_NS` near `T_SAE0_NS`, the model reads
every bit wrong at code 4, and `model_march` fails.

`make hold` at commit a32e03a read 0 errors at ss, ff and fs (`build/hold`), with
18,772, 18,165 and 19,977 points and 22.3, 20.0 and 22.0 CPU minutes.

## Step control

At its default `trtol` of 7, ngspice's truncation-error control hardly limits the time
step on this macro, so the printed figures follow the maximum step. Each bench's step
control was therefore chosen against a run at a 10 ps maximum step at the same corner.
A timing figure must fall within 1 % of that run, a voltage within 5 mV, and a bench
that judges only bits must read the same bits. The settings live in
`STEP_CONTROL` and `LOOSE_TRTOL` of `benches/stimulus.py` and in `benches/testmode.sp`.

| Bench | Maximum step | trtol in a read | trtol elsewhere |
|---|---|---|---|
| diff, trim | 1 ns | 0.2 | 7 |
| access | 200 ps | 0.2 | 0.2 |
| energy | 200 ps | 1 | 1 |
| func | 200 ps | 7 | 7 |
| testmode | 200 ps | 4 (also set as `xtrtol`) | 4 |

A read here is the clock's high phase of a read cycle, from 0.2 ns before the rising
edge to the falling edge. diff and trim measure nothing outside it, so their idle
cycles, writes and precharges run at `trtol=7`. ngspice applies an option that is
changed at a stop when the run resumes, so `benches/stimulus.py` writes a control
section into the stimulus files of these two benches that stops the transient at each
boundary, sets `trtol` and resumes. Their decks therefore have no `run` command of
their own. access keeps one `trtol` for the whole run, because `v_bl_min` comes about
0.45 ns after the clock falls, when the emptied bit line is pulled below ground (see
the pairs below).

ngspice lowers any `trtol` above 1 to 1 in a deck that holds XSPICE devices, and prints
`Reducing trtol to 1 for xspice 'A' devices`, unless the control variable `xtrtol` is
set. testmode holds the d_cosim harness and its bridges, so its deck sets `xtrtol` in
the control section to the same value as `.options trtol`. Note that `xtrtol` takes
whole numbers only. Before it was set, every testmode run used `trtol=1`, whatever
the deck's options said.

The pairs below were run with `signoff sim ... --corner tt` on the first transistor
cut (the netlists of commit 494a5b1), whose figures are far from their limits but
whose edges are those of the final design. Points are the data rows that each run
wrote.

| Bench | Figure | 10 ps run | Chosen setting | Difference | Points, 10 ps / chosen |
|---|---|---|---|---|---|
| access, 85 C | `t_access_ns` | 1.2671 | 1.2673 | +0.02 % | 6,074 / 1,470 |
| access, -40 C | `t_access_ns` | 1.2314 | 1.2316 | +0.02 % | 6,074 / 1,654 |
| trim | `t_sae4_ns` | 0.90168 | 0.90210 | +0.05 % | 11,134 / 3,086 |
| trim | `t_sae7_ns` | 1.2070 | 1.2074 | +0.03 % | |
| trim | `dv_code4_mv` | 919.4 | 920.9 | +1.6 mV | |
| trim | `t50_ns` | 0.52536 | 0.52524 | -0.02 % | |
| diff | `dv_mv` | 920.1 | 919.8 | -0.3 mV | 13,158 / 3,446 |
| energy | `e_read_pj` | 4.2287 | 4.2358 | +0.17 % | 9,110 / 1,404 |
| func | `errors` | 0 | 0 | same bits | 91,850 / 14,382 |

With `trtol=1` the timing benches did not converge at any maximum step. trim at 200,
100, 50 and 25 ps gave `t_sae7_ns` of 1.2192, 1.2198, 1.2205 and 1.2177 (1.0 to 1.1 %
late) and `dv_code4_mv` 23 to 30 mV high, and diff at 200 ps gave 957.7 mV (37.6 mV
high), because the starved stages' slow ramps escape a loose error control whatever
the maximum step. func at `trtol=1` wrote 18,961 points against 14,382 at `trtol=2`
for the same bits, and `method=gear` wrote 26,467.

### Read phases of diff and trim

The pairs below were run with `signoff sim ... --corner tt` on the netlists of commit
5fdbadf (the extracted slice before the periphery was redrawn). Time points are those
that ngspice counted, rejected steps included, and CPU times are analysis times while
three to six other macro runs shared the eight cores, so they vary by about 15 %.

| Bench | Step control | Points | Time points | CPU (s) | Largest difference from the 10 ps run |
|---|---|---|---|---|---|
| trim | 10 ps, `trtol=1` | 11,143 | 11,155 | 532 | |
| trim | 200 ps, `trtol=0.2` (before) | 3,039 | 4,033 | 192 | `dv_code7_mv` +1.2 mV |
| trim | 200 ps, `trtol=0.5` | 2,213 | 2,848 | 161 | `dv_code7_mv` +13.1 mV, `dv_code6_mv` +5.9 mV |
| trim | 200 ps, 0.3 in a read, 7 elsewhere | 1,753 | 2,186 | 118 | `dv_code7_mv` +6.9 mV |
| trim | 200 ps, 0.2 in a read, 7 elsewhere | 1,936 | 2,446 | 137 | `dv_code7_mv` +2.7 mV |
| trim | 1 ns, 0.2 in a read, 7 elsewhere (chosen) | 1,692 | 2,214 | 105 | `dv_code7_mv` +2.9 mV |
| diff | 10 ps, `trtol=1` | 13,163 | 13,171 | 597 | |
| diff | 200 ps, `trtol=0.2` (before) | 3,373 | 4,527 | 225 | `dv1_mv` -0.4 mV |
| diff | 200 ps, 0.2 in a read, 7 elsewhere | 1,563 | 1,886 | 113 | `dv1_mv` +0.8 mV |
| diff | 1 ns, 0.2 in a read, 7 elsewhere (chosen) | 1,275 | 1,609 | 107 | `dv_mv` +0.6 mV |
| access, -40 C | 10 ps, `trtol=1` | 6,086 | 6,092 | 276 | |
| access, -40 C | 200 ps, 0.2 in a read, 7 elsewhere | 894 | 1,114 | 62 | `v_bl_min` +10.7 mV |

At ss the trim bench was run the same way. The 10 ps run wrote 11,158 time points in
613 s, the former settings 4,523 in 239 s and the chosen ones 2,467 in 188 s, and
`dv_code7_mv` came 4.3 and 4.2 mV above the 10 ps run. Every other figure moved by less
than 1.2 mV or 0.15 %. The margin on `dv_code7_mv` at ss is therefore small with or
without the read phases, so a netlist that moves the sense enable must rerun that pair
first.

In the chosen trim run at tt every `t_sae<k>_ns` and `t50_ns` lay within 0.15 % of the 10 ps
run, `slow_ratio` within 0.03 % and `fast_margin_ps` within 0.9 ps. `dv_code7_mv`
binds, because the data lines part fastest at code 7, so 5 mV there is about 2 ps of
sense enable. A looser `trtol` in the reads fails it first. Outside the reads, a 1 ns
maximum step cost nothing in accuracy and saved the quiet stretches' points.

Two more trials of the trim bench gave little. A 5 ns period wrote 3,767 time points
against 4,033, because the points sit on the edges and not in the quiet half periods,
and the data lines were still 6 mV below their precharged level at the next rising
edge at tt, which moved `dv_code4_mv` by 3.3 mV. `.options bypass=1` wrote 4,050 time
points and saved no time beyond the noise of a shared machine. The trim bench keeps its
10 ns period.

### Redoing the pairs

You can redo the pairs of trim, diff and access at one corner with one command:

```
make step-reference CORNER=tt
```

It writes 10 ps copies of the benches with `benches/step_variant.py` into
`build/step/reference`, runs them and the benches as committed, two runs at a time,
and prints each figure of both runs with its difference, the allowed difference and
each run's points and CPU time through `benches/convergence.py`. It exits non-zero
when a figure falls outside the rule. A time may move by 1 % and a voltage by 5 mV.
`fast_margin_ps` may move by 1 % of `t50_ns`, `wl_fall_after_sae_ns` by 1 % of
`t_access_ns`, and counts and flags not at all. Set `STEP_BENCHES` to run fewer
benches. At tt the 10 ps runs take about 28 CPU minutes in all, and the whole target
about 18 minutes of wall time.

To try other settings, write copies and run them beside the committed benches:

```
python3 benches/step_variant.py --step 200 --trtol 0.3 --loose 7 --bench trim --out build/step/try
signoff sim -j 2 build/step/try/sram32x8.toml trim --corner tt --out build/step/try/run
python3 benches/convergence.py build/step/reference/run build/step/try/run trim
```

`--loose` sets the `trtol` outside the reads of a bench in `LOOSE_TRTOL`. Without it a
copy holds `--trtol` for the whole run. Always pass `-j` to `signoff sim`, because the
access bench runs at two temperatures and `signoff sim` otherwise starts them together.

### testmode

testmode was checked on a later netlist, the macro with the first drawn slice and the
final delay line (before the periphery's shared diffusions). At tt a run at a 10 ps
maximum step with `trtol=1` wrote 64,381 points, and one at 200 ps with `trtol=1`
13,209, and both reported code 3, fail_code 1, no flag, `errors_at_code` 0 and
`fail_repeats` 1. The deck then set `trtol=2` as func did, which ngspice lowered to 1
(above), and its CI runs on the final netlist read code 4 and fail_code 2 with no error
at every corner.

### func and testmode on the final netlist

The pairs below were run on the netlists of commit 260a694 (the extracted slice and
the drawn periphery). Points are the data rows that each run wrote, and time points
are those that ngspice counted (`rusage tranpoints`), rejected steps included. CPU
times are the analysis times of runs made with `signoff sim` while three to seven
macro runs shared the eight cores.

| Bench | Corner | Step control | Result | Points | Time points | CPU (s) |
|---|---|---|---|---|---|---|
| func | tt | 10 ps, `trtol=1` | 0 errors | 91,945 | 92,042 | 4,650 |
| func | tt | 200 ps, `trtol=7` | 0 errors | 9,137 | 10,624 | 751 |
| testmode | tt | 10 ps, `trtol=1` | code 4, fail_code 2 | 59,373 | 59,435 | 3,000 |
| testmode | tt | 200 ps, `trtol=4` | code 4, fail_code 2 | 7,180 | 8,324 | 572 |

Both testmode runs also reported no flag, `errors_at_code` 0 and `fail_repeats` 1.

The looser settings were tried at ss first, the slowest corner. The runs at `trtol=2`
are the settings before this change (for testmode, effectively `trtol=1`), and the
func run at `trtol=2` is from the CI run of the CPU time table below, on the same
netlists.

| Bench | Step control | Result at ss | Points | Time points | CPU (s) |
|---|---|---|---|---|---|
| func | 200 ps, `trtol=2` | 0 errors | 13,933 | 17,980 | 1,378 |
| func | 200 ps, `trtol=4` | 0 errors | 10,516 | 13,102 | 877 |
| func | 200 ps, `trtol=7` | 0 errors | 8,538 | 10,235 | 834 |
| func | 400 ps, `trtol=7` | 0 errors | 7,819 | 9,694 | 733 |
| testmode | 200 ps, `trtol=2` | code 4, fail_code 2 | 12,253 | 15,986 | 975 |
| testmode | 200 ps, `trtol=4` | code 4, fail_code 2 | 6,974 | 8,394 | 640 |
| testmode | 200 ps, `trtol=7` | code 3, fail_code 1 | 6,267 | 7,360 | 587 |

`trtol=7` moved testmode's search down one code, so testmode keeps `trtol=4`. Its
margin on step control is therefore small, and any change to the netlist's edges
must rerun its pair. func's `q` edges at tt come 37 to 67 ps later at `trtol=7` than
at a 10 ps maximum step (10 to 14 ps later at `trtol=2`). That is harmless to a bench
that samples `q` more than 2 ns after its edge, but it rules `trtol=7` out for any
bench that prints a time.

At ss with `trtol=7`, 1,810 of func's 8,538 steps sat at the 200 ps maximum, and 26 %
of the points fell in the last 1.5 ns of each half period, so the quiet phases do not
dominate. A 400 ps maximum step read 0 errors at ss, tt and fs with 5 to 10 % fewer
time points (9,694, 9,545 and 9,591), about 5 CPU minutes of CI in all. It was not run
at ff and sf, and func keeps the 200 ps of the other benches.

A 1 ns maximum step was tried later on the netlists of commit 5fdbadf, beside four to
six other macro runs. func read 0 errors at tt and ss with 9,205 and 9,553 time
points, against 10,624 at 200 ps at tt in the same session, but took 779 and 880 s of
CPU against 744 s, because the longer steps need more iterations each. testmode at ss
reported code 4, fail_code 2, no flag and `errors_at_code` 0 with 7,988 time points
and 586 s. Neither saving is worth the smaller margin, so both benches keep 200 ps.

The chosen settings gave the same bits at every corner:

| Corner | func errors | func time points | func CPU (s) | testmode code, fail_code | testmode time points | testmode CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 10,624 | 751 | 4, 2 | 8,324 | 572 |
| ss | 0 | 10,235 | 834 | 4, 2 | 8,394 | 640 |
| ff | 0 | 10,093 | 720 | 4, 2 | 8,547 | 593 |
| sf | 0 | 10,605 | 946 | 4, 2 | 8,701 | 714 |
| fs | 0 | 10,609 | 737 | 4, 2 | 8,887 | 625 |

Every testmode run above reported no flag, `errors_at_code` 0 and `fail_repeats` 1.
Against CI's runs at the former settings, func writes 39 to 44 % fewer time points and
testmode 43 to 48 % fewer.

`benches/step_variant.py` writes copies of func and testmode at other step control,
with a configuration that runs them, under `build/`. For example, the 10 ps runs
above were made with:

```
python3 benches/step_variant.py --step 10 --trtol 1 --minutes 300 --out build/step/reference
signoff sim build/step/reference/sram32x8.toml func --corner tt
```

## Input-gated amplifier

The amplifier in `ip/senseamp.sp` is an input-gated latch. `dl` and `dlb` drive the
gates of an NMOS input pair (4 x 0.5 um each, drawn as four fingers in two units,
A B B A and B A A B, with dummies) over a 2 um tail on `sae`. The cross-coupled latch
(NMOS 2.9 x 0.3 um in two 1.45 um fingers, PMOS 0.84 x 0.15 um) sits on the pair's
drains `fall` and `fall_b`, and four 0.42 um PMOS on `sae` precharge `latch`, `latch_b`,
`fall` and `fall_b` while `sae` is low. The two margin legs (0.42 x 0.35 um, one width and length per leg) sit
beside the inputs: `margin_one` (margin and din) turns on the leg beside the `dlb`
input, `margin_zero` the leg beside the `dl` input. An inverter of `sae` gates the two
sensing NORs, whose series PMOS are 1.0 um wide, and the set inverter, the q driver
(2 and 4 um) and the weak keeper are as drawn before. The data lines carry only
gates, so the amplifier has no `pre_b` or `wen` port and the data lines precharge
through the mux. `pre_b` now drives 48 gates
across the macro instead of 72. The mux PMOS is 1.6 um wide.

You can run the figures below again with the commands in the run folders' `.cmd`
files, or with `signoff run signoff/slice.toml` for the slice's checks. Schematic
figures come from `signoff sim --schematic` or from hand decks of one slice under
`build/scratch` (not kept), extracted figures from the slice as `layout/slice.py`
draws it.

| Figure | Value | Corner | Netlist | Run |
|---|---|---|---|---|
| Offset sigma, 50 fixed-seed samples | 9.94 mV, limit 12, aim 8 | tt | extracted slice | `build/signoff_l29` |
| Offset sigma, 20 fixed-seed samples | 9.38 mV (mean -2.6 mV) | tt | schematic | `build/run/off_r` |
| Offset with no mismatch, hand bisection | +5.6 mV | tt | extracted slice | `build/scratch/thr_ext.sp` |
| `c_sa_ff` (model bench) | 15.99 fF, at most 18 | tt | extracted slice | `build/model_l29` |
| `c_bl_ff`, `c_blbl_ff`, `c_total_ff` | 11.48, 0.75, 12.37 fF | tt | extracted slice | `build/run/model_tt` |
| Thresholds `offset_mv`, `offset_one_mv`, `offset_zero_mv` | +3.91, +102.34, -89.84 mV | tt | extracted slice | `build/model_l29` |
| Thresholds, same deck by hand | -0.78, +66.41, -66.41 mV | tt | schematic | `build/run/model_sch_tt/spec/model/tt` |
| Thresholds | +3.91, +50.78, -39.84 mV | ss | extracted slice | `build/run/model_ss` |
| Thresholds | +7.03, +97.66, -77.34 mV | ff | extracted slice | `build/run/model_ff` |
| `c_sa_ff` | 16.51 fF (ss), 16.21 fF (ff) | ss, ff | extracted slice | the two runs above |
| Sign cases (equal lines, margin high) | din 1 reads 0, din 0 reads 1 | tt, ss, ff | schematic (tt) and extracted | the model runs above |
| `sae_to_q_ns` (access bench) | 0.529 ns at -40 C, 0.526 ns at 85 C, budget 0.40 | ss | extracted slice | `build/run/access_ss` |
| `t_access_ns` | 1.752 ns at -40 C, 1.702 ns at 85 C | ss | extracted slice | `build/run/access_ss` |
| `sae_to_q_ns` (model bench's access) | 0.386 ns, against 0.358 ns before the latch was widened | tt | extracted slice | `build/model_l29` |
| `sae` to `q`, one slice, 200 mV at the inputs | 0.370 ns schematic, 0.430 ns extracted | ss | both | `build/scratch/slice_tr2.sp`, `build/scratch/ext_tr2.sp` |
| `dv_mv` (diff) | 436.0 mV | tt | extracted slice | `build/run/diff_tt` |
| func errors | 0 (no `q` change in a write) | tt | schematic slice | `build/run/func_sch_tt` |
| func errors | 0 (no `q` change in a write) | tt | extracted slice | `build/run/func_tt` |
| func errors | 0 (no `q` change in a write) | ss | extracted slice | `build/run/func_ss` |
| testmode | `code` 3, `fail_code` 1, no flag, `errors_at_code` 0, `fail_repeats` 1 | tt | extracted slice | `build/run/testmode_tt` |
| `dv_mv` (diff) | 350.5 mV | ss | extracted slice | `build/run/diff_ss` |
| `e_read_pj` (energy) | 4.771 pJ, bit lines swing 0.91 V selected and 1.36 V unselected, with the delay line placed again | tt | extracted slice | `build/run/energy_final` |
| `dl`, `dlb` after a write, at the next rising edge (3.4 ns of precharge) | within 2 uV of vdd and of each other, same or other column next | ss, sf | schematic slice | `build/scratch/pre_ss_0.sp` and the three like it |
| The same | within 0.6 mV of vdd and 20 uV of each other | ss, sf | extracted slice | `build/scratch/pext_ss_0.sp` and the three like it |
| Latch nodes during that write, held by their precharge | lowest 1.611 V schematic, 1.584 V extracted, of 1.62 V | ss, sf | both | same |
| DRC | 0 in KLayout's deck and in Magic's full rules | - | drawn slice | `build/signoff/slice` |
| LVS | matched; the planted fault fails `lvs` | - | drawn slice | `build/signoff/slice` |

The amplifier's sensitivity to one device comes from a nominal bisection with a 20 mV
step in series with one gate (schematic, tt, pair 4 x 0.5 um, latch NMOS 2 x 0.5 um,
tail 0.84 x 0.15 um). The input gate moves the threshold by 17.6 mV, a cross-coupled
NMOS gate by 34.6 mV and a latch PMOS gate by 1.2 mV. A 1 kohm step in one bit line's
source resistance moves it by 30.5 mV, through the kick that the input gates give the
data lines when `sae` fires.

The periphery is 29.66 um tall below the array's taps, against 28.7 um before, since
the mux PMOS row grew by 0.96 um. The wire of slice 0's nets, summed over every
extracted capacitor on the net with coupling counted on both nets, against the Layout
table of the architecture:

| Net | Extracted (fF) | Budget (fF) | Met |
|---|---|---|---|
| `dl`, `dlb` | 6.77, 5.49 | 4 each | no |
| `latch`, `latch_b` | 4.23, 4.28 | 4 each, equal | no, 1.2 % apart |
| `fall`, `fall_b`, `tail` | 3.51, 3.44, 3.22 | 3 each | no |
| `zero`, `one`, `sae_b`, `set_b`, `hold_b` | 2.69, 1.74, 2.00, 1.48, 1.42 | 3 each | yes |
| `margin_b`, `margin_one`, `margin_zero`, `din_b` (amplifier, write driver) | 2.24, 1.81, 1.82, 0.95, 1.21 | 3 each | yes |
| `pre_b`, `sel0`, `sel0_b`, `sel1`, `sel1_b`, `wen`, `margin` | 2.87, 2.35, 2.90, 2.61, 2.41, 2.53, 2.08 | 3 each | yes |
| `sae` | 6.00 | 3 | no |
| `din`, `q` | 7.22, 2.52 | - | - |
| Slice wiring energy per read (`benches/energy_map.py`) | 182.4 fJ | 80 fJ | no |

`dl` and `dlb` each take 0.6 to 0.7 fF from `sae`, whose metal 3 drop runs between
their drops down the middle of the rows, 0.84 fF from each other, and 1.55 fF to vss.
`sae` carries its full-width rail and the 7.6 um drop to the precharge gates. `din`
runs on metal 3 from the bottom edge to the write driver, past every row.

The energy map of that energy run puts the most wiring energy in `sae` (17.8 fJ a
read), the four bit lines (5 to 12 fJ each, which still swing about 1.0 V and 1.6 V at
code 4), `dl` and `dlb` (8.6 and 7.4 fJ), `pre_b` (8.2 fJ), the latch nodes (8.1 and
7.9 fJ) and the pair's drains (7.3 and 7.1 fJ).

The built-in offset follows the supply and the corner, since each leg's gate sits at
vdd while the inputs sit near it: about 45 mV at ss, 67 mV at tt and 87 mV at ff,
measured from each corner's own threshold with `margin` low.

`sae` to `q` misses its 0.40 ns budget at ss. In the one-slice deck on the extracted
slice, the falling latch node reaches half swing 0.19 ns after `sae`, through the stack
of the cross-coupled NMOS, the 0.5 um input device and the tail. The sensing NOR then
takes 0.16 ns, because the winning node dips to 1.16 V before it recovers and the NOR
is sized to trip only near 0.3 V, and the set inverter and q driver take 0.08 ns. A
tail twice as wide saved 46 ps and inputs of 0.35 um length 33 ps in the same deck,
while a weaker NOR pull-down and the NOR's series order saved nothing.

## CPU time

Times are the analysis times that ngspice prints at the end of each run (`rusage`),
from the `.ci/run` of commit d775d3f on a clean clone with eight runs sharing the eight
cores, so they include the slowdown of a loaded machine. Points are ngspice's transient
time points. The model and march benches print the user and system time of their
ngspice processes. The slice's own runs print no `rusage`.

| Bench | Corners | CPU time a run (min) | Points a run |
|---|---|---|---|
| func | tt, ss, ff, sf, fs | 12.5 to 17.6 | 10,093 to 10,624 |
| testmode | tt, ss, ff, sf, fs | 8.5 to 10.7 | 8,477 to 9,051 |
| diff | tt, ss, ff, sf, fs | 3.6 to 4.7 | 4,346 to 4,814 |
| trim | tt, ss, ff, sf, fs | 3.8 to 4.6 | 3,981 to 4,489 |
| access | ss, -40 and 85 C | 2.0 to 2.2 | 1,956 to 2,190 |
| energy | tt | 1.7 | 1,730 |
| model, block decks and macro access | tt, ss, ff, sf, fs | 2.2 to 2.7 | |
| march, block decks | tt, ss, ff, sf, fs | 0.7 to 0.8 | |
| offset, extracted slice | tt, 50 samples | 94 s of wall time for the slice's spec check | |

The macro's faults (trim, model and logic) took 614 s of wall time. `.ci/run` as a whole
took 220 CPU minutes (user and system time of its children) and 2,265 s (37.8 minutes)
of wall time on eight cores. The CPU time is within its 240-minute aim, so a machine
with two cores would take about 110 minutes, inside CI's 120-minute limit. The wall time
is 2.8 minutes over the 35-minute aim, which stays listed in `signoff/pending` as
`ci-time`. The step control of func (`trtol=7`) and testmode (`trtol=4`, with `xtrtol`)
took the two benches from 193 CPU minutes in the CI run of c41baa1 to 116.

The read phases of diff and trim (Step control) cut their time points at tt by 64 and
45 % and their CPU time by about half. Scaled from the CI run above, the specification's
rows fall from about 203 to about 183 CPU minutes, and the trim fault's reruns from
about 21 to 12, so CI saves about 30 CPU minutes in all. The specification phase's
wall time hardly moves, because func and testmode set it, and the fault phase falls by
about 5 minutes (below). These estimates await the next CI run.

Every macro run holds about 2.2 GB of memory, so `make test` passes `-j` with the
machine's core count capped at 8 (about 18 GB), and nothing else should run beside CI.

### Fault phase

signoff plants each fault in a copy of the project and reruns the fault's row there,
once every other check has finished. The copy is small, because a run folder of
`build/` (one that holds `.signoff`) is copied as its `report.json` alone, so the
waveforms of the run in progress stay behind. The three faults run side by side, and
each rerun gets the run's cores divided by the number of faults, two of eight. The trim
fault reruns trim at five corners two at a time, so the phase lasts about three trim
runs. The model fault's reruns of march (0.7 to 0.8 minutes a corner) and the logic
fault end well before it.

The trim fault alone was measured with `signoff run build/faults/sram32x8.toml --only
faults -j 2`, where the configuration is a copy of the macro's with the other two
faults left out, on the committed trim bench while five other macro runs shared the
machine. The patch was
applied 2 s after the start, and the faulted trim runs took 490 s of wall time, with
2,125 to 2,457 time points and 146 to 200 s of CPU each, and every corner read
`monotonic` = 0. Note that `--only faults` then reruns the whole specification without
the fault, because the run has no results of its own to compare with, so stop it once
the faulted runs have ended. In CI the specification's results are already there.

| Phase of the trim fault | Before | Now |
|---|---|---|
| Copy and patch | not measured | 2 s |
| trim a corner, time points | 3,981 to 4,489 | 2,125 to 2,457 |
| trim a corner, CPU (min) | 3.8 to 4.6 | 2.4 to 3.3 |
| Faulted reruns, five corners two at a time (min) | 11.4 (CI) | 8.2 (beside five other runs) |

The fault phase therefore falls from 11.4 to about 6.5 minutes, on a machine that
runs nothing else, and not to the 4 minutes aimed at. Three trim runs of at most 80 s
would be needed, about half of what the bench now writes, and nearly 70 % of its time
points lie in the reads at `trtol=0.2`, which `dv_code7_mv` needs.

## Read energy by block

`benches/energy_split.py` reruns a finished energy deck with every block, and every
group inside the slice and the amplifier, on its own zero-volt source, and integrates
each source over the same four reads as `e_read_pj`. It is not part of CI. Run the
energy bench at tt first, then point the script at its run folder:

```
signoff sim signoff/sram32x8.toml energy --corner tt
python3 benches/energy_split.py build/signoff/sram32x8.sim.energy/spec/energy/tt
```

Add `--gear` to integrate with `method=gear`. Sources inside the control block and
the delay line stall the operating point for minutes, so the script leaves those
groups out, and the periphery load lists at the end of this file split those blocks
net by net instead.

The table gives picojoules per 8-bit read at tt, summed over the 8 slices where a row
is per slice. Both columns were split on the schematic slice, before it was drawn.
The extracted slice is flat, so on it the script splits the macro's four blocks only
(see the word-line end below).

| Block or group | Budget | First cut | Now |
|---|---|---|---|
| Control | 0.80 | 1.29 | 1.09 |
| Predecoder and one word line | 0.25 | 0.32 | 0.27 |
| Delay line and sae wire | 0.30 | 0.52 | 0.51 |
| Slices | 1.15 | 2.09 | 2.19 |
| Bit-line precharge and column mux | | 0.66 | 0.64 |
| Data-line precharge, with the latch nodes through isolation | | 0.53 | 0.49 |
| Write driver | | 0.02 | 0.00 |
| Isolation NOR, inverter and devices | | 0.14 | 0.26 |
| Latch, tail and margin legs | | 0.12 | 0.10 |
| Sensing inverters, now NORs | | 0.06 | 0.15 |
| Set and reset gates, now the set inverter | | 0.12 | 0.08 |
| Hold latch, now the q keeper | | 0.14 | 0.06 |
| q driver, with the q loads | | 0.31 | 0.41 |
| Total | 2.50 | 4.23 | 4.06 |

With `method=gear` the split deck gave 4.05 pJ against 4.06 pJ under the trapezoidal
rule, so the ringing of the supply current averages out of the integral.

The bit and data lines take 1.13 pJ, twice the capacitance estimate, because both
columns of a slice share the word line and the falling line of each still empties
before the word line ends. The q loads take 0.29 pJ of the q driver's share.

## Energy map of the extracted slice

`benches/energy_map.py` shows where the extracted slice's wiring energy goes, net by
net. It takes a finished energy run, writes a variant of that run's deck
(`energy_map.sp`) into the run folder with no `.save` line and a binary `write all.raw`
after `run`, so that every node is kept (about 110 MB), and runs it on one thread. It
then maps each extracted capacitor of slice 0 onto the macro's nodes and charges it
C·vdd·Σ|Δ(Va - Vb)|/2 over the same four reads as `e_read_pj`, divided by four. A
coupling capacitor's energy is shared half to each of its two nets, and a capacitor
to vdd or vss goes wholly to its net. A net's wire capacitance is the sum of every
capacitor on it, coupling included, so a coupling capacitor appears on both of its
nets while the slice total counts it once. The script is not part of CI.

```
signoff sim signoff/sram32x8.toml energy --corner tt --out build/run/energy_tt
python3 benches/energy_map.py build/run/energy_tt
```

The variant takes about 100 s of CPU time. Add `--reuse` to read an existing
`all.raw` again without rerunning, and `--slice K` to map another slice. Each net
keeps its extracted name, and the script also prints its node in the macro: a slice's
own nets are `xmem.xs0.NET`, and its ports take the parent's nets, so `flank_r` of
slice 0 is `xmem.bl0_1` and `q` is `q0`. The script stops with a non-zero exit if a
capacitor's node has no waveform, or if the raw file is garbled or cut short. It also
prints the pin's read energy of the same run as a check against `e_read_pj`.
`tests/test_energy_map.py` holds its known-answer tests.

The table is the extracted slice at tt before the periphery was redrawn, from the run
`build/run/energy_tt` on commit 725fdcd. The pin gave 6.796 pJ a read in the same run.
The word lines, the cell nodes, and `margin` with nine inner nets of under 0.1 fJ each
are summed into the last three rows.

| Net | Wire (fF) | Energy (fJ a read) |
|---|---|---|
| xsenseamp_iso_b | 12.89 | 35.28 |
| blb0 | 12.18 | 27.37 |
| pre_b | 9.14 | 26.08 |
| bl1 | 12.23 | 25.46 |
| xsenseamp_latch | 12.98 | 23.36 |
| xsenseamp_latch_b | 12.04 | 22.87 |
| xsenseamp_iso | 7.44 | 20.62 |
| xsenseamp_zero | 10.72 | 20.35 |
| xsenseamp_one | 13.00 | 20.25 |
| sae | 5.01 | 14.71 |
| q | 8.32 | 14.03 |
| dl | 10.01 | 13.58 |
| dlb | 9.13 | 12.83 |
| blb1 | 12.49 | 10.82 |
| din | 22.01 | 10.69 |
| xsenseamp_set_b | 6.76 | 10.66 |
| xsenseamp_hold_b | 5.55 | 10.19 |
| xsenseamp_tail | 6.72 | 9.70 |
| bl0 | 9.13 | 7.75 |
| wen | 8.93 | 6.63 |
| flank_r (`bl0` of slice 1) | 3.87 | 5.85 |
| xsenseamp_margin_one | 9.57 | 4.06 |
| sel1 | 2.12 | 3.77 |
| xsenseamp_margin_zero | 9.09 | 3.66 |
| xwritedriver_din_b | 7.40 | 3.31 |
| sel0_b | 1.80 | 3.09 |
| sel0 | 1.56 | 2.67 |
| xsenseamp_din_b | 8.27 | 2.49 |
| sel1_b | 1.30 | 2.22 |
| xsenseamp_margin_b | 8.45 | 1.46 |
| wl0 to wl15 (wl5 and wl10 are read, 4.7 and 4.6 fJ) | 55.20 | 16.00 |
| 64 cell nodes | 49.54 | 4.19 |
| margin and 9 inner nets | 5.56 | 0.98 |
| Slice total, each capacitor once | 261.1 | 397.0 |
| Eight slices | | 3,176 |

A further 63.2 fF lies between vdd and vss and takes no energy. The slice's wiring
takes 0.40 pJ a read, and eight slices 3.18 pJ, almost half of the macro's 6.80 pJ.
The amplifier's inner nets take 185 fJ of it and the four bit lines 71 fJ. `blb0` and
`bl1` lead the bit lines because the measured reads find a 1 in column 0 of slice 0
(0x55 in word 10) and a 0 in its column 1 (0xAA in word 21), so those two lines fall.

The bit lines of the same design swing far more than the sense needs. At tt the
energy bench gives `bl_swing_selected_v` = 1.35 V and `bl_swing_unselected_v` = 1.83 V
(run `build/run/energy_tt_figures`), so the selected column's falling line stops near
0.45 V and the unselected column's falling line empties and dips below ground. The
access bench gives `sae_to_q_ns` = 0.459 ns at -40 C and 0.451 ns at 85 C (run
`build/run/access_tt`), and the model bench's transistor access run gives 0.455 ns at
27 C with `wl_fall_after_sae_ns` = 0.211 ns (run `build/run/model_tt`). These runs used
the design of commit 725fdcd.

### Word-line end and the blocks around the slice

A read's word line ends at the row drivers, not through the control block. In the
design of this section the delay line raised `kill` from `sae_b`, beside the `sae`
driver, so the two rose together. `kill` pulled the row drivers' shared supply low,
which turned the selected driver's pull-up into a second path to ground, and turned
on a kill NMOS on every word line. Kill ahead of sae, below, replaces this end.
`kill` is held until `pre_b` falls, because `sae` falls with `clk` before the row gates
have turned the drivers off. A write never raises `kill`, so its word line ends when
`clk` falls. The control's `wl_en_b` gates the four upper predecoded lines rather than
sixteen row gates, and `sae` no longer loads the control block. A bypassed segment of
the delay line has its starving devices off, so it does not switch.

| Figure | Before | Now |
|---|---|---|
| `wl_fall_after_sae_ns`, tt at -40 and 85 C | | 0.045, 0.054 |
| `wl_fall_after_sae_ns`, ss at -40 and 85 C | 0.295, 0.303 | 0.071, 0.082 |
| `t_access_ns`, ss at -40 C | 1.881 | 1.890 |
| `t50_ns` at tt, and at ss -40 C | | 0.486, 0.761 |
| `e_read_pj` at tt | 6.80 | 6.15 |

The split below is `benches/energy_split.py` on the energy bench at tt with the
extracted slice, in picojoules per read.

| Block | Budget | Before | Now |
|---|---|---|---|
| Control | 0.80 | 1.52 | 1.24 |
| Predecoder, drivers and word line | 0.25 | 0.38 | 0.38 |
| Delay line and sae | 0.35 | 0.65 | 0.76 |
| Slices | | 4.21 | 3.77 |
| Total | | 6.76 | 6.15 |

The three blocks stay above their budgets because of loads that they do not own on
the present extracted slice. `pre_b` carries 122 fF (0.41 pJ), the four selects 130 fF
(0.24 pJ for the pair that switches with `a0`) and `sae` 87 fF (0.29 pJ). The kill path
costs `kill` itself (46 fF, 0.16 pJ) and the drivers' supply (27 fF, 0.09 pJ), and it
saves 0.44 pJ in the slices.

### The hand-drawn periphery

The hand-drawn periphery (commit 16204ad) cut the slice's wiring to 192.5 fJ a read at
tt, and the balanced slice (commit 752dc61) takes 197.5 fJ. The pin gave 5.248 and
5.277 pJ a read in the same two runs (`build/run/energy_tt` and `build/run/energy_c`).
The balanced slice runs `dlb` along the `dl` join for its whole length and adds a
`latch` stub along the tail line, so `dlb` and `latch` carry more wire than before.

| Net | Wire before (fF) | Wire after (fF) | Before (fJ a read) | After (fJ a read) |
|---|---|---|---|---|
| pre_b | 5.54 | 5.56 | 16.45 | 16.47 |
| bl1 | 6.62 | 6.62 | 15.58 | 15.52 |
| bl0 | 6.79 | 6.79 | 12.49 | 12.48 |
| xsenseamp_latch | 5.60 | 6.41 | 10.52 | 11.77 |
| xsenseamp_iso | 3.38 | 3.38 | 10.50 | 10.50 |
| xsenseamp_latch_b | 5.67 | 5.69 | 10.40 | 10.47 |
| blb0 | 6.33 | 6.33 | 9.82 | 9.51 |
| sae | 2.66 | 2.66 | 8.37 | 8.37 |
| xsenseamp_iso_b | 2.76 | 2.76 | 8.01 | 8.03 |
| dl | 3.88 | 4.19 | 6.43 | 6.49 |
| dlb | 2.06 | 3.92 | 3.65 | 6.60 |
| sel0_b | 2.90 | 2.90 | 6.28 | 6.27 |
| sel1 | 2.61 | 2.95 | 4.97 | 5.63 |
| xsenseamp_tail | 3.27 | 3.58 | 5.12 | 5.23 |
| Slice total, each capacitor once | 161.3 | 163.3 | 192.5 | 197.5 |

Most of the amplifier's offset with no mismatch came from the latch nodes, not the
data lines. In the model bench's threshold deck at tt, 0.5 fF added to `dl` moves
the offset by -1.3 mV and 0.5 fF on `latch` by -11.7 mV, while 0.2 fF between
`latch` and the tail moves it by +5.0 mV. The tail falls ahead of the latch nodes when
sae rises, so its coupling acts as a negative load of about the same size. `latch_b`
met the tail beside the A halves' tail drops (0.91 fF against 0.73 fF), and that
alone was worth about -7 mV. With the stub, `latch` carries 0.7 fF more wire than
`latch_b` but the same load once the tail's share is taken off, and `OFFSET_MV` is
-0.8 mV (run `build/run/model_c`), against -11.7 mV before.

### Final netlist

The table gives the energy bench at tt on the final netlists (the balanced slice, the
word-line end at the row drivers and the re-placed trim), split by
`benches/energy_split.py` and mapped by `benches/energy_map.py` (run
`build/run/energy_fin`, commit 5eae92a). The pin gave 4.852 pJ a read, against the
specification's 3.0 pJ.

| Block | Budget (pJ) | First drawn slice (pJ) | Final (pJ) |
|---|---|---|---|
| Control | 0.80 | 1.52 | 1.22 |
| Predecoder, drivers and one word line | 0.25 | 0.38 | 0.39 |
| Delay line, `sae` and `kill` | 0.35 | 0.65 | 0.69 |
| Slices, with the bit and data lines, amplifiers and `q` drivers | 1.21 | 4.21 | 2.55 |
| Total | 2.61 | 6.76 | 4.85 |

The slice's wiring takes 172.7 fJ a read (1.38 pJ for eight slices) against 397 fJ
before and a plan of 60 fJ. Its largest nets are `pre_b` (15.8 fJ), `blb0` (12.1),
`latch` (12.0), `bl1` (11.2), `latch_b` (10.8), `iso` (10.5), `sae` (8.3) and `iso_b`
(8.1). The bit lines still swing 1.04 V (selected) and 1.68 V (unselected) in a read
at code 4, since the cells conduct from the word line's rise until 0.06 ns after
`sae`, about 0.4 ns at tt. Schematic runs of the same netlists with no slice wiring
took 3.72 pJ, of which the slices took 1.89 pJ (bit-line precharge and mux 0.40,
data-line and latch precharge 0.40, isolation 0.26, latch 0.13, sensing 0.15, set
inverter 0.08, keeper 0.06, `q` drivers with their loads 0.41), the control 0.88, the
predecoder 0.32 and the delay line 0.62 (run `build/run/energy_sch`).

Extracted wire of the final slice 0 against the plan's budget, in fF:

| Net | Wire | Budget |
|---|---|---|
| dl, dlb | 4.19, 3.92 | 4 each |
| latch, latch_b | 6.41, 5.69 | 4 each, equal within 0.3 |
| iso, iso_b, tail | 3.38, 2.76, 3.58 | 3 each |
| zero, one, set_b, hold_b, q | 2.66, 1.71, 1.48, 1.43, 2.53 | 3 each |
| pre_b, wen | 5.56, 4.89 | 3 each |
| sae, margin | 2.66, 2.09 | 3 each |
| sel0, sel0_b, sel1, sel1_b | 2.40, 2.90, 2.95, 2.44 | 3 each |
| Csa (model bench) | 23.4 | 20 |

`latch` carries 0.7 fF more wire than `latch_b` because of the stub that balances the
tail's coupling, so the two nodes see the same load and the offset with no mismatch is
-0.8 mV. pre_b, wen, the latch nodes, iso and tail stay over their budgets, because
their drops run between rows (pre_b's 8.2 um metal 3 drop to the data-line precharge,
iso's 8.3 um drop from the sensing row, the latch nodes' runs down to the sensing
gates). A periphery that stacks those rows beside each other is the open step.

### Kill ahead of sae

The word line's far end now falls at `sae`, by one kill mechanism. Each row driver is
a NOR of its row gate's output and `kill`. The drivers' pull-ups share one header
PMOS, since only one row is on at a time, and `kill` turns it off while a 1.5 um kill
NMOS on each word line empties the selected line, so the kill NMOS never fights a
pull-up. The delay line raises `kill` from `sae_b` with one PMOS and holds it until
`pre_b` falls. `sae` follows `sae_b` through two inverters ahead of its driver, which
hold it back by the kill path's own delay. A write never fires `sae_b`, so its word
line ends when `clk` falls.

The trim bench prints the word line's end against `sae` at every code. The table
gives codes 0, 4 and 7 before (commit e557aa7, runs `build/run/trim_tt_base` and
`build/run/trim_ss_base`) and on the final netlist (runs `build/run/trim_tt_F1` and
`build/run/trim_ss_F1`, ss at -40 C). Code 0 fires before t50, so its word line turns
back below half swing (0.26 V at tt and 0.22 V at ss) and its end is taken at the peak.

| `wl_fall_after_sae_code<k>_ns` | tt before | tt now | ss before | ss now |
|---|---|---|---|---|
| Code 0, at the peak | -0.004 | -0.065 | +0.004 | -0.105 |
| Code 4 | +0.064 | +0.005 | +0.093 | -0.008 |
| Code 7 | +0.074 | +0.024 | +0.104 | +0.013 |

At code 7 the far end falls 4 ps outside the 20 ps window at tt, and at code 4 it
falls 8 ps ahead of `sae` at ss. The early codes catch the word line before it has
risen fully, so its fall crosses half swing sooner after `kill` than at code 7, and
codes 4 and 7 lie 19 ps apart at tt and 21 ps apart at ss. Moving `sae` later would
bring code 7 inside at tt and push code 4 further ahead at ss, because the inverters'
delay grows by about 1.6 times at ss while the gap does not. The signal is not cut
short, since code 4 leaves 333 mV at tt and 263 mV at ss against 316 and 242 mV
before, with `sae` itself later than it was. The other corners place the end at
+0.004 ns (code 4) and +0.024 ns (code 7) at ff, and at -0.035 and -0.005 ns at sf,
where the word line ends ahead of `sae` and code 4 leaves 237 mV against 221 mV before
(runs `build/run/trim_ff_F2` and `build/run/trim_sf_F2`). The next placement of the
trim must take sf's end into account.

| Figure | Before | Now |
|---|---|---|
| `t_sae4_ns` at tt, and at ss | 0.767, 1.209 | 0.790, 1.257 |
| `fast_margin_ps` at tt, and at ss | 77, 140 | 48, 85 |
| `slow_ratio` at tt, and at ss | 1.359, 1.353 | 1.349, 1.342 |
| t50 at ss, -40 C (access bench) | 0.761 | 0.763 |
| `t_access_ns` at ss, -40 and 85 C | 1.607, 1.525 | 1.666, 1.565 |

The access figures are from run `build/run/access_ss_F1`. The lag stages cost 57 ps of
access at ss, -40 C, and the trim's base and step were not placed again. func at tt
read no errors on the final netlist (run `build/run/func_tt_A13`), and so did
func_hold at ss and ff (runs `build/run/func_hold_ss_A13` and
`build/run/func_hold_ff_A13`), which changes every input 0.5 ns after the rising edge.
The model bench at tt keeps its access within 0.99 % of the transistors' (run
`build/run/model_tt_F3`).

Each change below was measured on its own with the energy bench at tt, in this
order, and each run folder is under `build/run`. The estimates are those of the
plan's Budgets section.

| Attempt | Change | Estimate (pJ) | `e_read_pj` | Saved (pJ) | Run |
|---|---|---|---|---|---|
| | e557aa7 | | 4.852 | | `energy_base` |
| 7 | `kill` ahead of `sae`, one kill NMOS a row with the supply's header, `kill` 73 to 52 fF | 0.08 + 0.15 | 4.763 | 0.089 | `energy_tt_k4` |
| 8 | `pre_b` driver for 48 precharge gates, 8 to 4 um | 0.08 | 4.729 | 0.034 | `energy_tt_A8` |
| 9 | `sae` driver 9 to 6 um and its lag stages | 0.14 | 4.699 | 0.030 | `energy_tt_A9` |
| 10 | Own pass-gate latches for `ce`, `we` and `a0` to `a4`, and `start` pulled up from a static `read` supply | 0.15 | 4.575 | 0.124 | `energy_tt_A10` |
| 11 | Select drivers for the 2 um mux PMOS | | 4.571 | 0.004 | `energy_tt_A11` |
| 12 | `wen` driver for the 8 write drivers | | 4.571 | 0.000 | `energy_tt_A12` |
| 13 | Input latch keeper of 0.42/1 um against a 0.84 um pass PMOS, found by the load lists | | 4.503 | 0.069 | `energy_tt_A13` |

Attempt 7 saved less than its estimate because `sae` came 47 ps later at code 4, so
the word line's end moved only 9 ps sooner. The saving of R42 comes once the trim is
placed again on the new slice. Attempt 8 resized the driver alone, since the drawn
slice still holds the amplifier's data-line precharge. Attempt 9 found `sae_b` already
down from 18 to 7 um of PMOS gate after attempt 7. In attempt 10, `start` rose sooner,
which brought `sae` and `kill` 25 ps earlier at code 4 and accounts for part of the
saving. `wen` does not switch in a read.

`benches/energy_split.py` on the final run (`build/run/energy_tt_A13`) gives the split
below, in picojoules per read.

| Block | Budget | e557aa7 | Final |
|---|---|---|---|
| Control | 0.80 | 1.22 | 1.06 |
| Predecoder, drivers and word line | 0.25 | 0.39 | 0.32 |
| Delay line, `sae` and `kill` | 0.35 | 0.69 | 0.69 |
| Slices | | 2.55 | 2.44 |
| Total | | 4.85 | 4.50 |

## Test-mode logic bench

`benches/logic_tb.sv` runs the test-mode controller around the timed model in Icarus,
with a 7 ns clock and the controller acting on the falling edge, as in the testmode
bench. One run holds twelve cases, each with its own controller and model. The search
cases move the model's word-line time `T50_NS` so that a single code leaves less than
the 60 mV built-in offset, and the bench checks against the model's `dv_usable_mv`
that every code lands on the intended side.

The controller samples `q` into a register at the falling edge after each read and
checks it one edge later. When a read fails, the next read has already been issued.
Its result is dropped, and the bench allows exactly this one read after the failing
read, at the failing code or at the code below it.

| Case | T50 (ns) | Failing reads | code | Flag |
|---|---|---|---|---|
| code7_fails | 0.91 | code 7 | 7 | all_failed |
| code6_fails | 0.85 | code 6 | 7 | guard_lost |
| code5_fails | 0.79 | code 5 | 7 | none |
| code3_fails | 0.67 | code 3 | 5 | none |
| code0_fails | 0.49 | code 0 | 2 | none |
| none_fails | 0.43 | none | 0 | none_failed |
| code7_word7_fails | 0.85 | word 31 at code 7 | 7 | all_failed |
| code4_word7_fails | 0.67 | word 31 at code 4 | 6 | none |
| code0_word6_fails | 0.43 | word 30 at code 0 | 2 | none |
| restart_after_fail | 0.67 | code 3, two searches | 5 | none |
| restart_after_drop | 0.67 | code 3 | 5 | none |

With the model's other defaults, the failing code leaves 0.7 mV and the code above it
123.3 mV. In the three word cases the model fails from the code below, and the bench
inverts `q` on the reads of the named word at the failing code. There the read in
flight is a read of the next code (word 24) or, in code0_word6_fails, the last read of
the search, which must not hide the failure. restart_after_fail starts a second search
two cycles after the first report, and restart_after_drop lowers `tm` for three cycles
in the middle of the reads, while the microcontroller writes and reads word 0, then
starts again. Each search must report the same as a single one, so a check left over
from the dropped read cannot end it early.

Each search case also checks the stripe writes, the order of the reads, the expected
word on `d`, `margin` high in every read, the number of reads, and the trim pins at
`code` once `done` rises. The normal case holds `tm` low, pulses `tm_start`, and
checks at every edge that `a`, `d`, `we`, `ce` and `trim` pass through with `margin`
low. It writes all 32 words and reads them back at trim 4, then reads 8 at trim 2,
which leaves 21.7 mV and so reads correctly only with `margin` low.

You can run it with `signoff sim signoff/sram32x8.toml logic --corner tt`, or with
`python3 benches/logic.py`, which works in `$SIGNOFF_DIR` (or `build/logic`). The
script prints every failed check with its case, then `failures = N`. It exits non-zero
when Icarus is missing, a compile or run fails, or the bench's report is incomplete
or its counts disagree. `tests/test_logic.py` holds its known-answer tests. The planted
fault `tests/faults/logic_no_guard.patch` drops the guard step and fails 32 checks in
code5_fails, code3_fails, code0_fails, code4_word7_fails, code0_word6_fails and both
restart cases.

## Periphery load lists

`benches/load_list.py` lists every net that the control, the predecoder and the delay
line drive, with its gates, junctions and wire, its swings per read, and the energy
that each takes. A net is charged to the block whose devices drive it, so `pre_b`
counts with its 48 precharge gates and the slices' rails under the control, and
`kill` with the predecoder's 16 kill gates under the delay line. Run the energy bench
at tt, then `benches/energy_map.py` on its folder, which keeps every node in
`all.raw`, and `benches/energy_split.py`, whose `split.dat` gives each block's share,
then the load list:

```
signoff sim signoff/sram32x8.toml energy --corner tt --out build/run/energy_tt
python3 benches/energy_map.py build/run/energy_tt
python3 benches/energy_split.py build/run/energy_tt/spec/energy/tt
python3 benches/load_list.py build/run/energy_tt --reuse
```

Without `--reuse` the script runs the all-node deck itself. Gates and junctions are
charged at kit values measured at tt over a 0 to 1.8 V swing: 1.51 fF/um of NMOS and
1.14 fF/um of PMOS gate at 0.15 um (at an inverter's input), 1.02 and 0.59 fF/um2 of
N and P junction area, and 0.055 and 0.087 fF/um of junction edge. Wire is the `cw_*`
estimates and the extracted slice's capacitors, and a coupling capacitor is shared
half to each of its nets. The transitions are the net's travel over a read divided by
vdd, so a net that rises and falls fully once is 2. Moves under 0.1 V between turning
points are not counted, because ripple coupled onto a net that its driver holds draws
nothing from that driver's supply. Each net's energy is its capacitance times vdd
times half its travel, averaged over the energy bench's four reads. The script stops
with a non-zero exit if a net has no waveform or a device line cannot be read.
`tests/test_load_list.py` holds its known-answer tests.

The tables give the final netlist (run `build/run/energy_tt_A13`, 4.503 pJ at the pin),
in fF and fJ a read. Each block's total is set against its share from
`benches/energy_split.py` on the same run. The rest of each share is current through
both networks while a gate switches, and the kit cells' inner nets, which carry no
junction areas.

### Control

| Net | Gate | Junction | Wire | Transitions | Energy |
|---|---|---|---|---|---|
| `pre_b` | 41.2 | 1.9 | 50.5 | 2.03 | 283.7 |
| `sel0_b` | 11.7 | 0.5 | 29.2 | 1.14 | 77.7 |
| `sel1` | 15.5 | 0.5 | 29.6 | 1.00 | 70.3 |
| `wl_en_b` | 11.3 | 1.3 | 7.5 | 2.06 | 67.2 |
| `sel0` | 15.5 | 0.5 | 25.2 | 1.00 | 63.2 |
| `sel1_b` | 11.7 | 0.5 | 25.6 | 1.00 | 58.2 |
| `clk_i` | 11.7 | 1.7 | | 2.08 | 45.1 |
| `clk_b` | 10.9 | 1.4 | | 2.02 | 40.4 |
| `latch_open` | 9.3 | 0.9 | | 2.03 | 33.5 |
| `start` | 7.2 | 2.0 | | 2.12 | 31.6 |
| `precharge` | 6.1 | 1.5 | | 2.07 | 25.5 |
| `latch_shut` | 6.7 | 0.6 | | 2.04 | 24.2 |
| `wl_en_late1` to `wl_en_late4`, `wl_en_late` | 10.3 | 2.0 | | 2.0 to 2.6 | 44.7 |
| `held_b` and `held` of the five address latches | 42.3 | 6.7 | | 0.75 to 1.00 | 71.2 |
| `row0` to `row3`, `a0_q`, `a0_q_b` | 20.4 | 3.1 | | 0.75 to 1.00 | 34.9 |
| `ce_q`, `read_b`, `read` and the `ce` latch | 28.2 | 4.9 | | 0.25 to 0.47 | 14.7 |
| Other nets, `wen` with 79 fF that does not switch in a read | | | | | 46.5 |
| Total | 451.1 | 45.3 | 265.2 | | 1,032 |
| Share from `energy_split.py` | | | | | 1,058 |

### Predecoder, row drivers and word line

| Net | Gate | Junction | Wire | Transitions | Energy |
|---|---|---|---|---|---|
| `wl10`, `wl5` (each read in turn) | 20.3 each | 1.7 each | 27.8 each | 0.84 each | 120.8 |
| `row_supply` | | 13.3 | 7.5 | 1.31 | 44.2 |
| `upper1`, `upper2` | 7.0 each | 1.0 each | 7.5 each | 1.03 each | 51.7 |
| `lower1`, `lower2` | 7.0 each | 0.4 each | 7.5 each | 0.75, 1.00 | 42.2 |
| `wl5_b`, `wl10_b` | 3.2 each | 0.8 each | | 1.01 each | 13.0 |
| Row address inverses and the predecoders' first gates | 19.9 | 5.1 | | 0.25 to 1.01 | 30.9 |
| The fourteen unselected word lines, their wire shared with the bit lines | 284 | 23 | 386 | 0.00 | 25.6 |
| Other nets | | | | | 14.0 |
| Total | 455.2 | 77.4 | 509.2 | | 342.4 |
| Share from `energy_split.py` | | | | | 323 |

`row_supply` is the header's node under the sixteen drivers' pull-ups. When `kill`
opens the header, the selected driver dumps it into its word line, and it is charged
again at the next access.

### Delay line, sae and kill

| Net | Gate | Junction | Wire | Transitions | Energy |
|---|---|---|---|---|---|
| `sae` | 42.0 | 2.6 | 27.3 | 2.03 | 232.2 |
| `kill` | 41.9 | 2.7 | 7.5 | 2.05 | 173.4 |
| `sae_b` | 8.3 | 1.9 | | 2.03 | 33.4 |
| `lag_b` | 8.4 | 1.0 | | 2.03 | 30.6 |
| `mux0_out`, `mux1_out`, `mux2_out` | 12.8 | 5.9 | | 2.05 to 2.23 | 64.2 |
| `kill_b` | 5.8 | 0.4 | | 2.21 | 22.1 |
| `lag` | 3.2 | 0.5 | | 2.04 | 12.3 |
| The 4-step segment's eight stages | 11.1 | 4.9 | | 2.07 to 2.23 | 55.4 |
| Bypassed segments, starving nodes and the rest | | | | | 23.2 |
| Total | 243.6 | 54.6 | 34.8 | | 646.8 |
| Share from `energy_split.py` | | | | | 685 |

The three lists come within 2.5 %, 6.0 % and 5.6 % of their blocks' shares. What is
left above the budgets is load that the blocks drive but do not own. `pre_b` and the
four selects take 0.55 pJ, most of it the slices' gates and rails, and `sae` takes
0.23 pJ, of which the slices' tails, gates and rail are 0.20 pJ. The kill path takes
0.17 pJ on `kill` and 0.04 pJ on `row_supply`, and the clock, latch clock and `start`
0.17 pJ. The predecoder's share is the selected word line (0.12 pJ) and the predecoded
lines, which all toggle in the energy bench because its two rows differ in every bit.

## Slice load list

`benches/load_list.py` also lists the nets that the slices drive, so that the whole
macro's read energy is listed net by net. It uses the conventions of the periphery
load lists: a net is charged to the slice whose devices drive it, a coupling
capacitor is shared half to each of its nets, and each net's energy is its
capacitance times vdd times half its travel. The slice's own nets are taken from the
extracted slice in the run's `cells.spice` (`xmem.xs0.*` for slice 0), and the bit
lines (`bl0`, `blb0`, `bl1`, `blb1`) and `q` through the slice's ports. `q` also carries
the loads that `benches/macro.inc` puts beside the macro, the 20 fF capacitor and the
flop's `D` input, which the script reads from the deck's own lines.

A bit line is charged as what it is. The cells discharge it while the word line is
high, and the precharge devices draw the same charge from vdd to restore it,
so its energy is C·vdd·droop, not C·vdd². A line that droops 0.3 V once a read shows
0.33 transitions. The cells' own nodes are charged with their own swing in the same
way. Only the two selected cells of a slice move. Their 0 node rises about 0.13 V, and
their 1 node dips about 30 mV, inside the 0.1 V band that is not counted. Every other
cell node moves by under 3 mV.

Every slice is listed from the all-node run. The table gives slice 0's nets and the
sum over the eight slices, and the script also prints eight times slice 0. The two
differ by the data only: the measured reads give odd slices the complement of even
ones, so their `bl` and `blb` trade places. Eight times slice 0 is within 1.5 % of the
sum for every group, and equal to it for the amplifier and `q`.

Run the energy bench at tt, keep every node, split the supply by block, then run the
list:

```
make gds
signoff sim signoff/sram32x8.toml energy --corner tt --out build/run/energy_tt
python3 benches/energy_map.py build/run/energy_tt
python3 benches/energy_split.py build/run/energy_tt/spec/energy/tt
python3 benches/load_list.py build/run/energy_tt --reuse
```

The sense timing sets the bit lines' and data lines' droops, so you must rerun these
commands after the trim is placed again. The script stops with a non-zero exit if a
net has no waveform, if a device or capacitor line cannot be read, if `split.dat` is
missing, or if the whole list is more than 10 % from the pin's energy of the all-node
run. `tests/test_load_list.py` holds its known-answer tests. Gates and junctions are
the kit averages of the periphery load lists, so those two columns are estimates,
while wire and transitions are extracted and simulated. The average overstates the input pair's gates before `sae`, while the tail is off: the
list holds 25.5 fF on a data line, where the model bench measured `c_sa_ff` at 16 fF
(Input-gated amplifier).

The figures below are from run `build/run/energy_tt` (commit f01d13a, extracted slice
with the schematic periphery, tt, 1.8 V, 27 C). The pin gave `e_read_pj` = 4.713 pJ,
with `bl_swing_selected_v` = 0.949 V and `bl_swing_unselected_v` = 1.406 V. Capacitance
is in fF and energy in fJ a read. The amplifier's nets carry the prefix `xsenseamp_`
in the script's output.

| Group | Net | Gate | Junction | Wire | Transitions | Slice 0 | Eight slices |
|---|---|---|---|---|---|---|---|
| Bit lines | `blb0` | | 3.41 | 6.46 | 1.28 | 17.2 | 126.6 |
| | `blb1` | | 3.41 | 6.45 | 1.07 | 14.6 | 119.2 |
| | `bl1` | | 2.93 | 10.01 | 0.56 | 10.8 | 78.4 |
| | `bl0` | | 2.93 | 6.97 | 0.38 | 6.0 | 70.3 |
| | Total | | 12.67 | 29.88 | | 48.6 | 394.4 |
| Cells | 64 cell nodes | 92.49 | 45.41 | 49.45 | 0 to 0.08 | 3.9 | 31.0 |
| Data lines | `dlb` | 16.40 | 2.37 | 5.49 | 0.83 | 31.8 | 253.1 |
| | `dl` | 16.40 | 2.30 | 6.77 | 0.72 | 29.1 | 228.9 |
| | Total | 32.80 | 4.67 | 12.26 | | 60.8 | 482.0 |
| Write driver | `din_b`, `mid_dl`, `mid_dlb` | 1.27 | 1.41 | 1.27 | 0.00 | 0.1 | 0.9 |
| Amplifier | `latch` | 8.75 | 1.02 | 4.23 | 1.35 | 28.9 | 230.9 |
| | `latch_b` | 8.75 | 1.02 | 4.28 | 1.35 | 28.8 | 230.3 |
| | `sae_b` | 5.10 | 0.55 | 2.00 | 2.01 | 24.0 | 191.6 |
| | `fall` | | 2.90 | 3.51 | 2.02 | 16.0 | 128.3 |
| | `fall_b` | | 2.90 | 3.44 | 2.02 | 16.0 | 128.1 |
| | `hold_b` | 5.75 | 0.55 | 1.42 | 1.10 | 13.6 | 108.6 |
| | `set_b` | 4.56 | 1.02 | 1.48 | 1.01 | 11.4 | 91.3 |
| | `zero` | 3.02 | 1.18 | 2.69 | 1.03 | 11.4 | 91.1 |
| | `tail` | | 3.16 | 3.22 | 1.25 | 10.9 | 87.0 |
| | `one` | 2.38 | 1.18 | 1.74 | 1.04 | 8.8 | 70.2 |
| | `zero_mid`, `one_mid` | | 1.98 | 0.24 | 0.88, 0.89 | 3.2 | 25.1 |
| | Margin legs' gates, `margin_b`, `din_b` and the enables' inner nets | 7.91 | 3.82 | 6.94 | 0.00 | 1.4 | 11.5 |
| | Total | 46.22 | 21.26 | 35.18 | | 174.2 | 1,394.1 |
| q | `q`, with 20 fF of load in its wire and the flop's input in its gate | 2.23 | 3.31 | 22.52 | 1.03 | 46.6 | 372.7 |
| Slices | Total | | | | | 334.2 | 2,675.2 |

The whole list against each block's share from `benches/energy_split.py` and against
the pin, in fJ a read:

| Block | Listed | Share | Listed / share |
|---|---|---|---|
| Control | 978.7 | 983.6 | 0.995 |
| Predecoder, row drivers and word line | 345.7 | 323.4 | 1.069 |
| Delay line, `sae` and `kill` | 741.8 | 810.5 | 0.915 |
| Slices | 2,675.2 | 2,595.8 | 1.031 |
| Whole macro | 4,741.4 | 4,713.2 | 1.006 |
| Pin (`e_read_pj`) | | 4,713.5 | 1.006 |

The whole list comes within 0.6 % of the pin. The blocks' own lists differ from their
shares by up to 8.5 %, because a coupling capacitor between two blocks' nets is
charged half to each whichever driver supplies it, because the input pair's gates are
overstated, and because the list leaves out current through both networks while a
gate switches. Over the whole macro these largely cancel.

### What sets the floor

A read at tt runs as follows, from the rising clock edge. The selected word line
reaches half swing at 0.52 ns and falls through it again at 0.83 ns, and `sae` rises
at 0.86 ns. At `sae` the selected column's falling line has lost 0.69 V, the data
lines differ by 0.61 V, and the unselected column's falling line has lost 1.36 V. When
`sae` opens the tail, the input pair's sources and drains fall to ground and their
channels form, and the gate charge comes from the floating data lines and, through
the mux, the selected bit lines. Both lines of the selected pair drop again, by 0.46 V
on the 1 side and 0.24 V on the 0 side, and stay there until precharge.

The bit lines and data lines take 0.88 pJ. About 0.50 pJ is drawn before `sae`, which
is 0.28 pC from sixteen cells, two a slice, conducting for about 0.3 ns. About
0.40 pJ is drawn after it, almost all by the input pair. The line capacitances are
small (10 to 13 fF a bit line, 25 fF a data line with its 16.4 fF input gate), so the
droops set this energy, not C. The cells' own nodes take 0.03 pJ.

The amplifier takes 1.39 pJ. The latch nodes (0.46 pJ) carry 8.75 fF of gate each, of
which the 2 x 0.3 um latch NMOS gives 5.2 fF and the sensing NOR 2.6 fF, and together
they travel 2.7 times vdd a read, since one falls fully and the other dips 0.46 V
before it recovers. `fall` and `fall_b` (0.26 pJ) both empty in every read, as does
the tail (0.09 pJ) from the 1.11 V where it floats between reads. `sae_b` (0.19 pJ) is
each slice's own inverter of `sae`, which rises and falls fully to gate the two sensing
NORs' 5.1 fF. The output path (0.39 pJ) is `hold_b` with the keeper's 1 um long gates
(0.11 pJ), `set_b` on the 4 um q PMOS (0.09 pJ), the two NORs' outputs (0.16 pJ) and
their inner nodes (0.03 pJ).

`q` takes 0.37 pJ, 28 fF at one transition a read, and the 20 fF and the flop's input
give 0.28 pJ of it.

The specification's own conditions set a floor under these nets. The floor of the
lines before `sae` is the charge that tt needs for about 200 mV on the data lines, had
`sae` come then. With one default code for every corner, the code is placed for the
weakest corner and the mismatch run, so tt gets 0.61 V.

| Nets | Now (pJ) | Floor (pJ) | Set by |
|---|---|---|---|
| `q0` to `q7`, their 20 fF and flop inputs | 0.28 | 0.28 | the load, and the energy bench toggling every `q` in every read |
| `sel0`, `sel0_b`, `sel1`, `sel1_b` | 0.33 | 0.33 | the bench toggling the column address in every read, into 16 mux PMOS of 1.6 um and 16 NMOS of 0.64 um on each pair |
| Bit lines and data lines before `sae` | 0.50 | about 0.17 | sixteen cells conducting until the word line falls, and 120 mV at `sae` at every corner with the default code |
| Data lines and selected bit lines after `sae` | 0.40 | 0.40 | the input pair's gate area, which the 12 mV offset limit sets (11.79 mV at 2 um2 a device) |
| Selected word line and the predecoded lines | 0.22 | 0.22 | one word line of 16 cells rising in every read, and the bench's two rows, which differ in every address bit |
| Total | 1.73 | 1.40 | |

Everything else, 2.98 pJ, belongs to the design's own nets: the amplifier's inner
nodes and output path (1.39 pJ), the rest of the control with its clock, latch clock,
`pre_b`, `wl_en_b`, `start` and address latches (0.65 pJ), `sae` and `kill` (0.50 pJ),
the rest of the delay line and predecoder (0.36 pJ), and `q`'s own wire, junctions and
keeper gates (0.09 pJ). To reach 3.0 pJ, the read must lose 1.71 pJ, so the nets above
the floor (3.31 pJ with the lines' excess) must lose more than half their energy. The
list supports these changes, each an estimate counted once:

| Change to the design's own nets | Estimated saving (pJ) |
|---|---|
| `sae` timed from a replica column, so that tt fires near 200 mV of data-line signal (the input pair then takes more charge from the higher 0 side) | 0.25 |
| Sensing gates as inverters that trip near 0.3 V, with no per-slice `sae_b` | 0.19 |
| Latch NMOS of 1 x 0.15 um instead of 2 x 0.3 um, if the offset allows it (11.79 mV of 12 now) | 0.12 |
| Keeper of minimum length behind a series device | 0.06 |
| Total | 0.62 |

With all four the read would still take about 4.1 pJ. The input pair's 0.40 pJ goes
only with an amplifier whose input pair keeps its channel between reads, and the rest
would need the control, the delay line and the amplifier's remaining nodes to be
halved together. No change to one net reaches 3.0 pJ at the specification's load,
bench and offset limit, so the row stays listed with its best figure.

### Load list of the final netlist

The same commands on the final energy run (`build/run/energy_final`, 4.771 pJ at the
pin, with the delay line placed again, the 0.35 um legs and the 2.9 um latch NMOS) give
the block totals below, in fJ a read. The tables above come from the earlier run of
commit f01d13a, and the amplifier's latch nodes now carry the wider latch NMOS (about
276 fJ each across the eight slices).

| Block | Listed | Share from `energy_split.py` |
|---|---|---|
| Control | 985.2 | 984.8 |
| Predecoder | 350.9 | 324.0 |
| Delay line | 747.0 | 819.1 |
| Slices | 2,741.6 | 2,642.6 |
| Total | 4,824.7 | 4,770.6 (pin 4,770.7) |

## Sense-enable placement

The delay line was placed again for the input-gated amplifier. Code 0 must come at
least 50 ps before t50 at every corner, code 4 must stay where the data lines' signal
placed it, and code 7 must be at least 1.36 times code 4. The word line's far end must
fall within -0.015 to +0.02 ns of `sae` at tt and within -0.03 to +0.05 ns at ss at
codes 4 and 7. The table gives the trim bench on the final netlist, with times in ns
from the clock pin's edge. The runs are `build/run/trim_tt`, `trim_ss`, `trim_ff`,
`trim_sf` and `trim_fs`, with ss at -40 C.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `t50_ns` | 0.487 | 0.763 | 0.374 | 0.712 | 0.395 |
| `t_sae0_ns` | 0.395 | 0.597 | 0.306 | 0.535 | 0.323 |
| `t_sae4_ns` | 0.812 | 1.293 | 0.606 | 1.117 | 0.658 |
| `t_sae7_ns` | 1.126 | 1.788 | 0.840 | 1.525 | 0.914 |
| `fast_margin_ps` | 92.1 | 165.7 | 68.5 | 176.9 | 72.8 |
| `slow_ratio` | 1.387 | 1.383 | 1.387 | 1.365 | 1.388 |
| `wl_fall_after_sae_code4_ns` | -0.005 | -0.016 | -0.009 | -0.041 | 0.000 |
| `wl_fall_after_sae_code7_ns` | +0.014 | +0.005 | +0.011 | -0.011 | +0.015 |
| `dv_code0_mv` | 4.6 | 4.4 | 3.6 | 4.1 | 5.4 |
| `dv_code1_mv` | -4.0 | -4.0 | -2.4 | -3.8 | -4.6 |
| `dv_code2_mv` | 50.6 | 8.5 | 86.6 | 8.3 | 39.6 |
| `dv_code3_mv` | 281.7 | 160.1 | 352.0 | 150.8 | 258.8 |
| `dv_code4_mv` | 487.7 | 419.1 | 516.1 | 390.1 | 472.4 |
| `dv_code5_mv` | 874.7 | 827.2 | 965.2 | 1095.6 | 816.3 |
| `dv_code6_mv` | 1118.5 | 1104.4 | 1169.9 | 1268.7 | 1035.3 |
| `dv_code7_mv` | 1503.2 | 1427.9 | 1583.0 | 1471.8 | 1565.4 |

Before the change (run `build/run/trim_tt_base`) code 0 came at 0.470 ns, 17 ps before
t50 at tt, and the step was 0.088 ns. The base path now takes 0.395 ns at tt: 72 ps to
`start`, 40, 45 and 39 ps through the three bypass muxes (54, 60 and 55 ps before),
41 ps to `sae_b`, and 158 ps through the lag inverters and the `sae` driver (182 ps
before). The step is 0.104 ns at tt and 0.174 ns
at ss. Code 3 to code 4 is the longest step at ss and sf (0.20 and 0.18 ns), because the
4-step segment drives the transmission gate and the reset gate. Its stages' starving
PMOS is therefore 1.18 times the short stage's, which brings code 4 within 13 ps of its
earlier time at sf and fs. At sf the word line ends 41 ps ahead of `sae` at code 4.

With the final netlist, access at ss (run `build/run/access_ss`) gives `t_access_ns`
1.806 ns at -40 C and 1.729 ns at 85 C, and the energy bench at tt (run
`build/run/energy_tt`) gives `e_read_pj` 4.737 pJ. func at tt (run `build/run/func_tt`)
finds no error.

## Test-mode band and mismatch on the final netlist

The band bench (`make band`) reads the stripe at every code in both data values and
both columns, and `scripts/band_table.py` sets each corner's worst reads against the
model bench's thresholds at the same corner. The table below comes from the band runs
`build/v_band1` (tt, sf, ff) and `build/v_band2` (ss, fs) and the model runs
`build/model_l29` (tt) and `build/v_model` (ss, ff, sf, fs), all on the extracted slice
with the 0.35 um margin legs, the 2.9 um latch NMOS and the delay line of the
"Sense-enable placement" section. Every corner fails at code 2 and reports code 4,
and both margins exceed 20 mV, so the search's result repeats.

| Corner | Amplifier offset (mV) | Threshold for 1s (mV) | Threshold for 0s (mV) | Failing code | Reported code | Margin below (mV) | Margin above (mV) | Both at least 20 mV |
|---|---|---|---|---|---|---|---|---|
| tt | 3.9 | 102.3 | 89.8 | 2 | 4 | 59.3 (1s) | 131.6 (0s) | yes |
| ss | -2.3 | 63.3 | 63.3 | 2 | 4 | 64.0 (1s) | 57.9 (0s) | yes |
| ff | 5.5 | 139.8 | 124.2 | 2 | 4 | 52.4 (1s) | 154.0 (0s) | yes |
| sf | -0.8 | 86.7 | 82.0 | 2 | 4 | 86.9 (1s) | 31.1 (0s) | yes |
| fs | 2.3 | 94.5 | 83.6 | 2 | 4 | 65.9 (1s) | 119.3 (0s) | yes |

`testmode` at every corner on the same netlist (run `build/v_testmode`) reported code 4
and `fail_code` 2 with no flag, `fail_repeats` 1 and no error at the reported code.

Code 4's worst stripe read is 462.3 mV at tt, 402.6 mV at ss, 490.9 mV at ff, 380.6 mV
at sf and 445.6 mV at fs. `make mismatch` (diff at sf, 10 fixed-seed samples, run
`build/mismatch`) gave 222.2 to 324.5 mV against 367.1 mV with no mismatch, so every
sample keeps the specification's 120 mV. `make weak-read` on that run names the weakest
read: sample 9, word 30 (row 15, column 0, 0s), slice 2 at 222.2 mV against 370.0 mV in
slice 5, where the access device of `xcell0_15` on `bl0` drew a threshold 134 mV above
its neighbour's and the cell's line lost 0.29 V by `sae` against 0.56 V.

| Figure (model bench, extracted slice) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `access_error_pct` | 1.76 | 1.45 | 1.07 | 0.33 | 2.00 |
| `c_sa_ff` | 15.99 | 16.37 | 15.79 | 16.36 | 16.13 |
| `offset_one_mv` | 102.3 | 63.3 | 139.8 | 86.7 | 94.5 |
| `offset_zero_mv` | -89.8 | -63.3 | -124.2 | -82.0 | -83.6 |
| `sae_to_q_ns` | 0.386 | 0.605 | 0.285 | 0.531 | 0.306 |

Access at ss (run `build/v_access`) is 1.871 ns at -40 C and 1.778 ns at 85 C, with
`sae` to `q` 0.605 and 0.585 ns against the 0.40 ns budget, which stays missed. Read
energy at tt (run `build/run/energy_final`) is 4.771 pJ, with the bit lines swinging
0.91 V (selected) and 1.36 V (unselected).
