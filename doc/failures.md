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

## Sense timing and energy, second cut

**A larger word-line driver moved t50 later at ss.** Widening the row driver's NMOS and the
NAND3's enable PMOS together loaded `wl_b` and `wl_en`, and t50 at ss went from 0.80 to
0.96 ns. The row's pull-down stayed small, and `sae` now ends `wl_en` inside the `wl_en`
gate itself, two stages sooner than through `wl_en_b`.

**The 4-step segment ran slow per step at sf.** With every starving device widened
together, the slow ratio at sf fell to 1.311, because the segment's transmission gate and
the reset gate load its last stage more than a tri-state mux loads a short segment. The
4-step segment now has its own, less starved stage.

**A wider reset stack slowed code 4.** A 4 um stack meant to shorten the base loaded
`mux2_out`. It is back at 2.5 um.

**The first NOR sensing gates were slow.** With 0.84 um series PMOS they switched 0.14 ns
after the latch node's half swing, since the common-mode dip only reaches 1.17 V at ss.
The PMOS are now 1.68 um and the q drivers larger, for 0.31 ns from `sae` to `q` at ss.

**Read energy rose to 4.44 pJ after the first timing pass.** The split showed that the bit
and data lines, not fighting current, dominate the slices. Gating the data latches to
writes and margin reads, and the earlier word-line kill, brought it to 4.06 pJ.

**The energy split deck ran on several threads, then stalled.** Outside signoff's run
folder ngspice found no `.spiceinit`. The script now sets one thread, and since zero-volt
sources inside the control block and the delay line stall the operating point, the macro
split stops at blocks and slice groups and a separate periphery deck splits those two.

## Margin legs and the test mode

**A capacitor alone could not make the old amplifier misread.** With 60 to 200 fF on one
bit line the weakened zero levelled off at +34 to +56 mV and never changed sign, because
the line that must stay high dips less than the slowed line still falls. The test skew
adds a leak on the other line of the pair, which pulls the flattened signal below zero.

**300 fF on a bit line broke the write of 0.** The write driver could not pull the line
down within the cycle. The skew keeps the capacitor at 120 fF.

**ngspice breakpoints stay set after resume.** The testmode deck's first `stop when`
fired again at once after `resume`. The deck deletes it before setting the second.

**The page finder took the last page for one cut off by the end of the run.** A deck that
ran the harness alone showed it before any macro run. Pages are now told apart by the
change that ends them.

## Test-mode band on the new amplifier

**The failing code sat on the built-in offset at tt and fs.** With the input-gated
amplifier and legs of 0.42 x 0.45 um, the band bench (run `build/band_m1`, extracted
slice) put code 2's worst read 75 mV above zero at tt and 69 mV at fs, against
thresholds of +72.7 and -58.6 mV at tt (model bench, run `build/model_m1`). The
search would then fail at code 1 or 2 depending on each read's history, which is the
ff miss of `testmode_failing` seen at tt instead. The data lines now move at 2 to
3 V/ns after the word line rises, so the differential takes a large step between codes
2 and 3 (75 to 265 mV at tt) and a small one between codes 1 and 2 at the slow corners.
The legs were shortened to 0.35 um, which sets the thresholds at +105.5 and -89.8 mV at
tt, +71.1 and -58.6 mV at ss and +144.5 and -122.7 mV at ff (run `build/model_leg35`),
so that the offset lies between codes 2 and 3 at every corner.

**The input-gated amplifier cost energy instead of saving it.** The plan counted
0.40 pJ saved by removing the isolation devices. The first full read with the new
amplifier gave 4.71 pJ at tt against 4.50 pJ with the isolation latch (runs
`build/run/energy_tt` of the slice load list and `energy_tt_A13`). The slice load list
shows why: when `sae` opens the tail, the input pair's channels form and take their
charge from the floating data lines and the selected bit lines, about 0.40 pJ a read,
and the latch precharges four nodes (`latch`, `latch_b`, `fall`, `fall_b`) every read
instead of two. The pair's gate area is set by the offset limit, so this charge stays.

**The offset sigma moved by 2.6 mV with the device order alone.** Two drawings of the
same circuit gave 11.79 and 14.58 mV over the same 50 fixed seeds, because the seeds
are drawn device by device and a new drawing reorders the extracted devices. A 50-sample
sigma carries about 10 % of sampling spread, so a figure within 1 mV of the 12 mV limit
is not a margin.

## Layout

**Poly contact too close to p diffusion.** Magic's full rules want 0.235 um where the
KLayout deck wants 0.19 um. The cell was widened to 4.88 um.

**Implant corners touching.** The tap rows' implant boxes met the cells' at corners. Their
edges are now a full spacing apart.

**Metal 2 notches.** Close via pads on narrow tracks left notches, which are now filled.

**Slot checks compared floats exactly.** Valid spine slots at the pitch were refused. The
checks now allow a tolerance.

**The latch pair lost its common centroid.** A row reordered to clear stubs shuffled the
pair out of ABBA. The latch pair and the margin legs sit in rows drawn in order.

**An 84 mV systematic offset.** The tail and iso nets coupled more into one latch node
than the other. The tail track now runs between the two latch nodes.

**The capacitance bench caught cells still settling.** The quiet window saw cells settle
from the operating point, worst at ss. The step now comes at 30 ns.

**The drawn word line was seven times its estimate.** The poly word line and its metal 2
strap carry 3.5 fF a slice against the 0.5 fF of the schematic's `cw_wl*`. On the first
extraction t50 moved from 0.74 to 0.97 ns at ss and code 4 found 8 mV on the data lines.
The row driver's PMOS went from 0.84 to 2 um, its NMOS from 1.26 to 1.8 um and the
NAND3's stack to 0.84 um, which put code 4 back at 216 to 256 mV at every corner.

**The drawn amplifier's wiring doubled the read energy's excess.** Its nodes carry 5 to
13 fF each (the latch nodes 12 to 13 fF), because every net runs down a metal 2 track and
up a metal 3 or metal 4 spine across the periphery. Read energy rose from 4.06 pJ on the
schematic to 6.6 pJ on the extraction, and drawing series devices on shared diffusions
took it only to 6.24 pJ. A periphery drawn with short direct wires is the open fix.

**Coupling to one latch node set a 13 to 29 mV systematic offset.** The tail and wen
spines coupled more into one latch node than into the other, about 16 mV per fF of
difference. Keeping other spines three pitches from the latch spines brought the
offset with no mismatch to -2.2 mV at tt, but the two nodes still differ by 0.9 fF.

## Input-gated amplifier

The isolation-type latch was replaced by an input-gated latch: `dl` and `dlb` drive an
NMOS input pair over a tail fired by `sae`, and the cross-coupled latch sits on the
pair's drains (`fall`, `fall_b`). These failures were met on the way.

**The latch, not the input pair, set the offset.** With the inputs near vdd and a
strong tail, the pair's drains fall from vdd to 0.3 V within 50 ps of `sae`, so the pair
works in triode for most of the decision and hardly amplifies. A 20 mV step in series
with one input gate moved the threshold by 19.3 mV, and the same step on one
cross-coupled NMOS gate moved it by 21 mV (35 mV with a 4 um pair). The first cut
(pair 2 x 0.25 um, latch NMOS 0.84 x 0.15 um) gave a sigma of 21 to 27 mV over 5 to 10
samples on the schematic, and a weaker tail did not help. The latch NMOS went to
2 x 0.3 um and the pair to 4 x 0.5 um (2 um2 each), which gave 9.4 mV over 20 samples
(run `build/run/off_r`, tt, schematic).

**Input devices beside the latch kept both nodes low.** A variant with the input pair
in parallel with the cross-coupled NMOS, all on the tail, ended a read with both latch
nodes at 0.16 V, because input gates near vdd never turn off and the latch PMOS cannot
win against four conducting NMOS. The pair went back under the cross-coupled NMOS.

**One drain with an extra terminal gave 12 mV of systematic offset.** The pair first
sat as A B B A A B B A on one diffusion, where one drain takes both ends and the middle
and the other only two shared terminals. The 0.29 um2 of extra junction on `fall`
moved the mean of 20 samples to +12 mV. The pair is now two units, A B B A and
B A A B, so that each drain has two ends and one shared terminal, and the layout maps
`dl` onto `dlb` under the slice's mirror.

**A weak latch PMOS missed sae to q.** With the latch PMOS at 0.84 x 0.3 um and the
tail at 0.84 x 0.15 um, `sae` to `q` took 0.49 ns at ss, -40 C, with 200 mV at the
inputs, because both latch nodes sagged to about 0.9 V before they parted. A
0.84 x 0.15 um latch PMOS, a 2 um tail and the drawn output path took it to 0.37 ns on
the schematic. In the macro on the extracted slice the access bench still gives
0.53 ns, which is open (Benches, Input-gated amplifier).

**The pair kicks the data lines.** When `sae` fires, the input gates pull `dl` and
`dlb` down by about 110 mV, which the data lines recover through the mux. A 1 kohm
larger source resistance on one bit line moved the threshold by 30 mV, so any
difference between the two sides' mux resistance reads as offset. The wide mux PMOS
keeps the recovery short. This is not fixed.

**A leg drain shorted the pair's drains in the first drawing.** The leg beside one
input rose over the input pair next to the other node's precharge column, and their
via pads touched (LVS found `fall` and `fall_b` as one net). The precharge devices now
sit on the side whose leg rises beside them.

**The first extraction had 37 mV of systematic offset.** On the first drawn rows the
50 samples of the offset bench gave a mean of -36.8 mV (sigma 10.3 mV), and a nominal
bisection -39 mV. The metal 3 `sae` drop passed beside `latch` only (0.42 fF against
0.10 fF), `din` ran over the `latch_b` columns (0.93 fF), and the two latch lines ran
at different heights, so `latch` had 0.88 fF to vdd against 0.50 fF. With no coupling
on the latch nodes the same bisection gave +2 mV. `sae` now comes down the middle,
`din` moved to x = 0.75 um, and the two latch lines cross at the centre so that each
runs half its length on either track. The nominal offset went to +5.6 mV.

**The latch NMOS still set the offset of the drawn slice.** The extracted slice gave
11.98 mV over the 50 samples, against the limit of 12 mV, because a cross-coupled NMOS
gate reaches the input at about 1.7:1 and an input gate at about 0.9:1. The latch NMOS
fingers now grow from 1.0 to 1.45 um (2.9 x 0.3 um, 0.87 um2) into the room above the
input pair, whose implant now joins the latch row's. The wider fingers load the latch
nodes and cost read energy, so the sensing NORs' series PMOS went from 1.68 to 1.0 um
to win most of it back. The slice gives 9.94 mV (run `build/signoff_l29`), short of the
aim of 8 mV, and the read costs 0.02 pJ more.

The tries, all on the extracted slice at tt, with the model and energy benches of the
macro (hand runs under `build/try`, not kept, and the final `build/signoff_l29`):

| Change | Offset sigma (samples) | `e_read_pj` | `sae_to_q_ns` |
|---|---|---|---|
| None | 11.98 mV (50) | 4.721 | 0.358 |
| Latch NMOS 2.6 x 0.3 um, NOR PMOS 1.0 um | 11.68 mV (50) | 4.710 | 0.389 |
| Latch NMOS 2.9 x 0.3 um | 9.62 mV (50) | 4.813 | 0.362 |
| Latch NMOS 2.9 x 0.3 um, NOR PMOS 1.0 um (kept) | 9.94 mV (50) | 4.743 | 0.386 |
| Latch NMOS 2.9 x 0.3 um, NOR PMOS 0.64 um | 9.76 mV (50) | 4.713 | 0.436 |
| Latch NMOS 2.9 x 0.35 um | 12.4 mV (29) | - | - |
| Latch NMOS 2.9 x 0.25 um | 12.0 mV (43) | - | - |
| Input pair 5.8 x 0.35 um, same gate area | 16.2 mV (20) | - | - |

The shorter, wider input pair did worse than the old one, so more gm at the same gate
area is not the way out here. A lower offset needs gain ahead of the latch.

## Read energy

**Read energy was declared out of reach on attempts at one design.** After three
attempts at 6.80 pJ the row was listed as beyond the architecture. The claim rested on
tries of one drawn periphery and no floor, since no load list of the architecture's
own nets was made. An energy map of the extracted slice (`benches/energy_map.py`) then
put 3.2 pJ a read in the drawn wiring alone, and the bit lines were found swinging
about ten times what the sense needs because the word line ended three gates and two
long wires after `sae`. The plan's load list gives 2.61 pJ. The periphery was redrawn
by hand, the word line now ends at the row drivers, and the row stays open at 4.85 pJ
with six recorded attempts and no claim of a floor.

## Hand-drawn periphery

The periphery was redrawn by hand in pitch-matched rows, 28.7 um tall instead of 63 um.
These failures were met on the way.

**npc too close to the select contacts.** The precharge gate-contact bar sat 0.19 um from
the select contacts, and KLayout's default corner cutting in the merge left 10 nm slivers.
The select rails moved down 0.1 um, and npc shapes are merged with square corners.

**N diffusion 0.31 um from the amplifier's nwell.** The nwell top was lowered.

**The amplifier's PMOS row had no well tap** (nwell.4, LU.3). A tap now sits on the row's
vdd rail.

**Poly notches.** 0.15 um stubs onto the 0.4 um latch gates left notches. The stubs are
now as wide as the gate.

**li at 0.155 um.** The latch half's gate-bar contact sat too close to the tail contact,
and moved 0.05 um away.

**Metal 1 and 2 notches** between via pads of one net were filled, or the pads merged
into one contact.

**Margin legs off their grid.** Equal pitches around an uncontacted middle node put the
gates in the wrong place. The pitch is now set gate by gate.

**A leg gate's pad 0.17 um from the switch gate.** The contact moved out, and the jog is
an exact box, because a path's square end reached the neighbour.

**64 cell sources on a loose vss in LVS.** The array's vss straps had been joined only
through the old spine. A metal 3 strap at the left edge now joins every vss rail and
strap, and one at the right joins the vdd rails.

**The write driver's din inverter was not wired.** Its PMOS gate had no poly from the din
contact and its output no contact. Both were added.

**-20 mV of systematic offset.** The iso line ran beside the latch line only (0.50 fF to
`latch` against 0.20 fF to `latch_b`). It now runs between the two latch lines.

**Unequal latch nodes.** A second pair of latch lines below the latch row left the nodes
at 6.04 and 5.65 fF. Each margin leg now sits under the latch node that it pulls, which
removed those lines and gave 5.60 and 5.67 fF.

## Word-line end

**A header alone ended the word line too slowly.** A shared supply PMOS on the row
drivers, turned off by kill, kept its charge and fed the word line through the selected
pull-up, so the line fell 0.12 to 0.15 ns after sae at tt. The supply is now driven low by
a small inverter, each row has a 1.2 um kill NMOS, and kill is set by a 9 um device.

**kill taken straight from sae would let the row rise again.** sae falls with clk one
stage before the row gates turn the drivers off. kill is therefore held, set by sae_b and
cleared only when pre_b falls.

**The trim fault would have stopped the delay line.** With each segment's starving devices
gated by its trim bit, swapping only the mux bits passes a dead segment and sae never
fires. The planted fault swaps the segments' gating bits as well, as a designer's slip in
the trim wiring would.

**The model's planted fault stopped the model bench instead of failing March C-.** With the
4-step segment bypassed, code 7 fired as code 3, kill ended the front end's word line
before 90 % of its swing, and its rise could not be measured, which is an error and no
catch. The front end now takes t50 and the word line's rise from a write of row 15, which
kill never ends.

**The 4-step segment was half a step short.** With the bypassed segments no longer
switching, code 4 came only 46 ps after code 3 at tt against a 91 ps step, and at ff the
data lines held less at code 4 than at code 3. The 4-step segment's starving devices were
narrowed from 1.5 to 1.12 times the short stage's.

**energy_split.py stopped on the extracted slice.** It probed amplifier groups that a flat
extracted slice does not have. With a flat slice it now splits the macro's blocks only.

## Bench step control

**Phased step control broke the access bench.** `v_bl_min` falls about 0.45 ns after the
clock falls, when an emptied bit line undershoots, which lies in the loose phase. access
keeps one `trtol` for the whole run.

**A 5 ns trim period left the data lines short of precharge.** Precharge takes about 3 ns
after the clock falls at tt, so the next read started 6 mV low. The trim bench keeps its
10 ns period.

**A 1 ns maximum step cost func and testmode more CPU.** The longer steps need more
iterations each, so 7 to 13 % fewer points saved nothing. Both keep 200 ps.

## Model

**The model's differential was twice the transistors'.** With the cell's resistance
taken from its current at full word line and `bl0` at vdd (13.4 kohm at tt), the model
found 591 mV of usable differential at code 4 against the 248 mV that the trim bench
measures on the data lines, and its access came 3 % early at every corner. The cell
conducts little until the word line is well past half swing, and the data line follows
the bit line through the mux. The resistance is now fitted to a discharge of the drawn
slice that reaches vdd/8 on the data lines, with the word line rising as slowly as the
front end's, which put the model within 0.25 % of the transistors' access and its
differential 14 to 18 % above theirs.

**Icarus read a known vector as unknown.** `$isunknown({a, trim, margin})` returned 1 for
fully known operands after the first read, and every later read returned X. The model
tests for unknowns with the reduction `^{a, trim, margin} === 1'bx`, which Icarus gets
right.

**vvp ignored a refused parameter.** A `-P` value that Icarus could not apply left the
default in place with exit code 0, so early model runs used the defaults. The benches
echo every parameter and `benches/model.py` checks each echo.

## Test-mode controller timing

**The routed controller missed setup by 2.13 ns at the slow corner.** It compared `q`
combinationally into the next state of nearly every register at the falling edge, which
left 1.0 ns after `q`'s 2.5 ns for about 3.1 ns of logic and setup. `q` is now sampled at
every falling edge and checked one edge later, and `tm` and `tm_start` are registered
before the state machine. A read issued while the failing read is checked is ignored.

**The trim pins missed setup by 0.11 ns.** The test trim register was reset to code 4,
and the library has no falling-edge flop with a set, so synthesis used a rising-edge set
flop behind a clock inverter, 1.33 ns from clock to output. It now resets to code 0,
which maps onto an ordinary falling-edge flop with a reset, and setup holds by 0.045 ns.

## Periphery energy

**A kill at the row gates was too slow.** The first single kill opened a shared foot
under the sixteen row gates and pulled each gate's output high, so that the selected
driver ended its own word line. kill_b carried sixteen pull-ups and the foot, the row
gate's output dragged the foot node up through the open stack, and the far end fell
0.23 ns after sae at tt. The kill now acts on the word line itself, a kill NMOS a
row, and the drivers' shared supply is cut by one header PMOS instead of pulled low,
so the selected driver's pull-up does not fight the kill NMOS.

**The word line's end spread with the code.** At the early codes kill catches the word
line before it has risen fully, so its far end crosses half swing sooner after kill
than at code 7. With a 1.0 um kill NMOS the far end fell 25 ps later against sae at
code 7 than at code 4, more than the 20 ps window at tt. A 1.5 um kill NMOS steepens
the fall and brings the spread to 17 to 19 ps. A faster word-line rise (3 um drivers
and a 6 um header) cut it to 9 ps, but it also raised code 4's signal to 600 mV and
the bit-line energy with it, so it waits for the trim's placement.

**Code 0 never reaches half swing.** Code 0 fires before t50, and kill ends the word
line before it crosses half swing, so the trim bench takes that code's end where the
line turns back.

**The own input latch kept a rising input at 0.58 V at ss.** Its keeper, 0.42/1.0 um,
held the storage node against the 0.42 um pass gate's PMOS at -40 C. The keeper is now
0.42/1 um against a 0.84 um pass PMOS, which takes the input at tt, ss and fs in a deck of one latch. A 0.42/3 um keeper also worked, but it put 17 fF of gate on held_b, about 0.09 pJ a read when the address toggles.

**Code 0 came too close to t50 for the input-gated amplifier.** With the new amplifier
the base had to move about 60 ps earlier at tt, but each of the three segment muxes
took 54 to 60 ps and the word line's far end already fell 10 to 30 ps ahead of `sae`.
Every device of a mux carried the same size, although a read passes only one edge
through it (a fall at mux0, a rise at mux1 and mux2). The timed devices are now
wider and the others near minimum, since they only return the line to rest while
`clk` is low, and the lag ahead of the `sae` driver is shorter. Code 0 now comes 92 ps
before t50 at tt.

**A wider reset gate gained nothing.** Widening the reset gate's NMOS stack from 2.5
and 1.5 um to 3.5 and 2.5 um loaded `mux2_out` as much as it sped `sae_b`, and code 0
moved by less than 1 ps at tt. The stack keeps its size.

**The lag could not be cut as far as the base needed.** With the lag's PMOS at 1.2 um
and an 8 um driver, code 7's word line fell 27 ps after `sae` at tt, outside the 20 ps
window, because codes 4 and 7 lie 18 ps apart (the word line has not fully risen at
code 4). A 1.0 um lag PMOS and a 7 um driver put codes 4 and 7 at -5 and +14 ps, and
the faster muxes make up the base.

**Narrower starving devices lengthened the step less than in proportion.** Starving
devices 17 % narrower gave a step only 7.6 % longer at tt, because the switch devices
and the mux loads set part of each stage's delay. Lighter mux inputs then shortened
the step again, from 0.102 to 0.099 ns, and the starving devices had to lose 15 %
more width (1.7 and 0.85 um in the short stage) to reach 0.104 to 0.106 ns.

**Code 4 came 25 ps late at sf.** With the same 1.12 ratio for both starving devices of
the 4-step segment, code 4 sat 25 ps after its earlier time at sf and 7 ps before it at
fs. A wider starving NMOS in that segment (1.1 um instead of 0.95 um) moved sf by only
5 ps, and a narrower PMOS made it 15 ps later, so at sf the segment is set by its
PMOS. The segment's starving PMOS is now 2.0 um, which puts code 4 13 ps late at sf and
12 ps early at fs.
