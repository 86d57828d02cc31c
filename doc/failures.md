# Design failures

Each note gives what failed, why, and the fix that is now in the netlist or bench.

## Sense-enable timing

**Code 0 fired after the word line's half swing.** The first macro trim run at tt put
sae at code 0 11 ps after t50 (0.520 against 0.508 ns from the clock pin). `start`
passed through the full clock buffer, a NAND2 and an inverter before the delay line.
`start` is now a NOR of the first clock stage and the latched read qualifier, which
took code 0 to 54 ps before t50.

**Delay line base too long.** NAND muxes gave a 0.49 ns base, and a transmission gate
with a restoring inverter gave 0.41 ns with a step of only 64 ps. The line now uses
inverting tri-state muxes for the 1- and 2-step segments and a transmission gate for
the 4-step one, with no separate head, for a 0.32 ns base at tt.

**Slow-code ratio close to its limit.** With a starving length of 0.25 um, code 7 came
at 1.32 times code 4 from the clock edge at tt. The starving devices are now 0.35 um
long, which gave at least 1.33 at every corner.

## Control and decode

**A kit delay cell stopped the run at ss, -40 C.** `sky130_fd_sc_hd__dlygate4sd3_1`
aborted with a BSIM4 parameter error on its high-threshold PMOS. The delay that holds
`pre_b` is now a chain of standard-threshold inverters with 0.5 um channels.

**Precharge overlapped the word line.** The first drivers raised the word line 0.31 ns
after the clock at tt, before `pre_b` had reached 90 %. The NAND3 and word-line driver
were made smaller and the `pre_b` driver larger.

**A new address reached the predecoder during a write at ff.** With the input latches
opened straight from the clock, a latched input changed 0.26 ns after the falling edge
while the word line was still on until 0.39 ns. The latches now reopen only after
`pre_b` has fallen.

## Sense amplifier

**The margin leg gave 1.3 mV instead of 60 mV.** The leg's source sat on the tail, so
the falling tail pulled the other latch node down through the leg's gate. Both the leg
and its dummy now have their switch on the drain side, and the leg is 0.6 um wide, for
58 mV at tt.

**Offset sigma of 7.8 mV over 20 samples with 2.0/0.25 latch NMOS.** The kit's mismatch
grows faster than the area rule predicts for small devices. A 20 mV gate shift on each
device showed that the latch NMOS carry almost all of the offset, so they were
lengthened to 0.4 um and the latch PMOS were made smaller.

## Test-mode harness

**Outputs wider than 32 bits came back wrong through d_cosim.** The Verilator shim tests
output bits with a 32-bit shift. The harness keeps its output vector at 32 bits and
pages its results.

**The d_cosim build failed silently.** `ngspice vlnggen` names its library after the
first `.v` source and exits 0 after a failed build. `scripts/build_cosim.sh` checks for
the library and renames it.

## Benches

**func ran past the sign-off command's 30-minute limit.** 1290 ns at a maximum step of
50 ps on 2,674 devices took 37 minutes of CPU at tt, and testmode took 44. Both now run
at a 7 ns period and allow 75 minutes a run. Their CPU times are in `doc/benches.md`.
