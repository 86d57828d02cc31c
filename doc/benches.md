# Benches

Every macro bench drives `clk`, `ce`, `we`, `a`, `d`, `trim` and `margin` from
piecewise-linear sources with 100 ps edges through 500 ohm. Each `q` drives 20 fF and
the D input of a `sky130_fd_sc_hd__dfxtp_1` on its own supply, so the macro's `vdd`
pin carries the macro alone. Each deck sets a maximum step of 50 ps, and the
sign-off configuration runs ngspice with the KLU solver on one thread.

`benches/stimulus.py` holds every sequence and writes the sources into
`benches/stim/`. Each deck writes the nodes it needs with `wrdata`, and
`benches/measure.py` reads them after the run and prints the figures.
`tests/test_measure.py` holds its known-answer tests.

| Bench | Period | Sequence | Figures |
|---|---|---|---|
| func | 7 ns | 32 checkerboard writes, 32 reads each followed by a write of the inverse, 32 reads | `errors` (read bits wrong, plus `q` changes in writes after the first read) |
| access | 10 ns | Row 15 written 0x00 and 0xFF, then three reads | `t_access_ns` (worst of 16 `q` edges), `wl_fall_after_sae_ns`, `v_bl_min` |
| diff | 10 ns | Column stripe in rows 12 to 15, one read of each row | `dv_mv`, the smallest signed `V(dl)-V(dlb)` at `sae` over 8 slices and both polarities |
| offset | - | One slice, the bit-line differential bisected in 10 steps | `offset_mv`, one mismatch sample a run |
| trim | 10 ns | Row 15, one read per code from 7 down to 0 | `monotonic`, `slow_ratio`, `fast_margin_ps`, `t_sae<k>_ns`, `dv_code<k>_mv` |
| energy | 10 ns | Two writes, a warm-up read, then four reads of 0x55 and 0xAA | `e_read_pj`, the mean over the four reads |
| testmode | 7 ns | The controller's search through d_cosim, then the stripe at `code` with `margin` low and at `fail_code` with `margin` high | `code`, `fail_code`, the flags, `errors_at_code`, `fail_repeats`, `stripe_errors` |

`errors_at_code` is 255 unless the search ended with `done` high, all three flags low
and `code` equal to `fail_code + 2`, so a search that found no failing code, or lost
its guard step, cannot pass the row. `stripe_errors` gives the read errors at `code`
alone.

## CPU time

Times are one run's CPU time, from `signoff sim signoff/sram32x8.toml BENCH --corner
CORNER` on this machine with other runs in parallel.

| Bench | Corner | CPU time | Run |
|---|---|---|---|
| func, 10 ns period | tt | 37.1 min | `signoff sim` before the period was cut |
| func, 7 ns period | tt | 29.6 min | `signoff run` in CI |
| func, 7 ns period | ss | 31.0 min | `signoff run` in CI |
| testmode, 10 ns period | tt | 43.9 min | `signoff sim` before the period was cut |
| testmode, 7 ns period | tt | 35.2 min | `signoff run` in CI |
| access | ss, -40 and 85 C | 2.3 min each | `signoff run` in CI |
| diff | tt | 4.3 min | `signoff run` in CI |
| trim | tt | 3.8 min | `signoff run` in CI |
| energy | tt | 3.0 min | `signoff run` in CI |
| offset | tt, 50 samples | 23.5 min in all, about 28 s a sample | `signoff sim` |

The CI times were taken with eight runs sharing the eight cores, so they are wall
times of single-threaded runs under load. func passes the plan's 12-minute line at ss,
so the run is to be split before CI grows further. The whole of `.ci/run` took
72 minutes (4,318 s) on a clean clone with eight cores, against an aim of 30 minutes.
