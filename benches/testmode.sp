sram32x8 testmode: controller search through d_cosim, then the stripe at code and at fail_code
.include macro.inc

* Logic bridges with explicit delays; the harness model carries the output delay
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model from_pin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model harness d_cosim simulation="$ROOT/build/cosim/testmode_harness.so" delay=50p

* Clock, rising 3.5 ns into each 7 ns period, so the search fits CI
v_clk src_clk 0 pulse(0 {vdd} 3.5n 100p 100p 3.4n 7n)
r_clk src_clk clk 500
aclk [src_clk] [clk_d] from_pin

* Controller and bench sequence
aharness [clk_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [a4_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d we_d ce_d
+  trim2_d trim1_d trim0_d margin_d page1_d page0_d
+  r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] harness

* Macro pins through 500 ohm
apins [a4_d a3_d a2_d a1_d a0_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d we_d ce_d
+  trim2_d trim1_d trim0_d margin_d]
+ [src_a4 src_a3 src_a2 src_a1 src_a0 src_d7 src_d6 src_d5 src_d4 src_d3 src_d2 src_d1 src_d0
+  src_we src_ce src_trim2 src_trim1 src_trim0 src_margin] to_pin
r_a4 src_a4 a4 500
r_a3 src_a3 a3 500
r_a2 src_a2 a2 500
r_a1 src_a1 a1 500
r_a0 src_a0 a0 500
r_d7 src_d7 d7 500
r_d6 src_d6 d6 500
r_d5 src_d5 d5 500
r_d4 src_d4 d4 500
r_d3 src_d3 d3 500
r_d2 src_d2 d2 500
r_d1 src_d1 d1 500
r_d0 src_d0 d0 500
r_we src_we we 500
r_ce src_ce ce 500
r_trim2 src_trim2 trim2 500
r_trim1 src_trim1 trim1 500
r_trim0 src_trim0 trim0 500
r_margin src_margin margin 500

* q back into the harness
aq [q7 q6 q5 q4 q3 q2 q1 q0] [q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] from_pin

* Results as voltages
aresults [page1_d page0_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ [page1 page0 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] to_pin
rpage1 page1 0 1meg
rpage0 page0 0 1meg
rr10 r10 0 1meg
rr9 r9 0 1meg
rr8 r8 0 1meg
rr7 r7 0 1meg
rr6 r6 0 1meg
rr5 r5 0 1meg
rr4 r4 0 1meg
rr3 r3 0 1meg
rr2 r2 0 1meg
rr1 r1 0 1meg
rr0 r0 0 1meg

.save v(clk) v(vdd) v(page1) v(page0) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5) v(r4) v(r3)
+ v(r2) v(r1) v(r0) v(margin) v(trim2) v(trim1) v(trim0) v(ce) v(we)
* ngspice lowers any trtol above 1 to 1 in a deck with XSPICE devices unless xtrtol
* is set, so the control section repeats the value there
.options trtol=4
.tran 10p 820n 0 200p

.control
set xtrtol=4
set wr_singlescale
set wr_vecnames

* stop once the harness has shown its last page
* page1 first rises with page 2 and falls after page 3. The levels stay clear of the
* bridge's undefined output (vdd/2) at every supply.
stop when v(page1) > 1.2
run
delete all
stop when v(page1) < 0.4
resume
wrdata testmode.dat v(clk) v(vdd) v(page1) v(page0) v(r10) v(r9) v(r8) v(r7) v(r6) v(r5)
+ v(r4) v(r3) v(r2) v(r1) v(r0) v(margin) v(trim2) v(trim1) v(trim0) v(ce) v(we)
rusage
rusage tranpoints
.endc
.end
