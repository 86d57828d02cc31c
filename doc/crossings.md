# Crossings

The corner runs hold process, supply and temperature together in five fixed sets.
You can also meet combinations that those sets leave out, so each block's shortest
bench is run once more at the crossings that the ranges allow. Every figure below is
from the macro with the first drawn slice extracted, run by `make crossings`
(configurations `benches/crossings.toml` and `benches/crossings_slice.toml`). They
were not rerun on the current netlist, with the hand-drawn slice and the input-gated
amplifier, so the crossings are not characterised on this netlist. These runs are
outside CI.

| Crossing | Process | vdd (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| slow and cold | ss | 1.62 | -40 | low (ss_rc_low); CI's ss corner has high |
| fast and hot at low supply | ff | 1.62 | 85 | low (ff_lowvdd) |
| passives high against fast devices | ff | 1.98 | 85 | high (ff_rc_high) |

The access bench sets its own temperatures, -40 and 85 C, at every crossing. The tt row of
the slice table comes from `signoff sim benches/crossings_slice.toml margin --corner tt`
and `signoff sim signoff/slice.toml cap --corner tt`.

## Macro

| Crossing | access (ns), -40 / 85 C | word line after sae (ns), -40 / 85 C | diff (mV) |
|---|---|---|---|
| ss_rc_low | 1.881 / 1.761 | 0.295 / 0.303 | 210.5 |
| ff_lowvdd | 1.265 / 1.224 | 0.206 / 0.226 | 216.1 |
| ff_rc_high | 0.842 / 0.888 | 0.146 / 0.169 | 245.3 |

Every row holds at every crossing: access within 4.0 ns and the 2.5 ns stretch goal,
and the differential above 120 mV and the 180 mV stretch goal.

## Slice

`benches/margin.sp` bisects the bit-line differential that the amplifier resolves,
with no mismatch, for `margin` low and for `margin` high against a 1 and against a 0.
`benches/cap.sp` gives the bit line's capacitance.

| Crossing | Offset, margin low (mV) | Against a 1 (mV) | Against a 0 (mV) | c_bl_ff | c_blbl_ff | c_total_ff |
|---|---|---|---|---|---|---|
| tt (CI corner) | -2.3 | 69.8 | -75.6 | 13.01 | 0.88 | 14.16 |
| ss (CI corner) | 4.2 | 51.8 | -47.2 | 13.34 | 0.88 | 14.49 |
| ss_rc_low | 4.2 | 51.8 | -47.2 | 13.34 | 0.88 | 14.49 |
| ff_lowvdd | -1.1 | 69.1 | -72.7 | 12.82 | 0.88 | 13.98 |
| ff_rc_high | -2.5 | 95.3 | -101.0 | 12.69 | 0.88 | 13.85 |

The amplifier works at every crossing, and the built-in offset keeps both signs and
stays above the 4 mV of systematic offset that the drawn slice shows at ss.

## Passives against transistors

The res and cap settings of a corner switch only the kit's resistor and capacitor
models. The extracted slice's wiring capacitors and the `cw_*` estimates of the other
blocks stay the same at every corner, which is why ss_rc_low repeats CI's ss figures
above. The item is open in `signoff/pending` as `extracted-cap-corners`. In its place,
`benches/scale_wiring.py` reruns a finished run with every extracted wiring capacitor
of the slice scaled, and the results were:

| Run | Scale | Figures |
|---|---|---|
| diff at ff | 1.2 | dv_mv 191.8 (dv0 191.8, dv1 211.6) |
| trim at ff | 1.2 | code 4 at 202.5 mV, code 0 71 ps before t50, slowest ratio 1.348, monotonic |
| trim at ss | 0.8 | code 4 at 261.7 mV, code 0 96 ps before t50, slowest ratio 1.363, monotonic |

These were run by hand from the run folders of `signoff sim signoff/sram32x8.toml trim
diff access energy` (run `final1`), for example `python3 benches/scale_wiring.py
build/run/final1/spec/diff/ff diff 1.2 build/scaled/diff_ff_1.2`. The control,
predecoder and delay line keep their `cw_*` estimates, which were not scaled. No block
stopped working and no row was missed, so no crossing was added as a row.
