sram32x8 access: reads of row 15 toggling every q
.include macro.inc
.include stim/access.inc
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xmem.sae) v(xmem.wl15) v(xmem.bl0_0) v(xmem.blb0_0) v(xmem.bl1_0) v(xmem.blb1_0)

.control
set wr_singlescale
set wr_vecnames
run
wrdata access.dat v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xmem.sae) v(xmem.wl15) v(xmem.bl0_0) v(xmem.blb0_0) v(xmem.bl1_0) v(xmem.blb1_0)
rusage
rusage tranpoints
.endc
.end
