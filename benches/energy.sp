sram32x8 energy: four reads of alternating data
.include macro.inc
.include stim/energy.inc
.save v(clk) v(vdd) i(vdd)
+ v(xmem.bl0_0) v(xmem.blb0_0) v(xmem.bl1_0) v(xmem.blb1_0)
+ v(xmem.bl0_1) v(xmem.blb0_1) v(xmem.bl1_1) v(xmem.blb1_1)
+ v(xmem.bl0_2) v(xmem.blb0_2) v(xmem.bl1_2) v(xmem.blb1_2)
+ v(xmem.bl0_3) v(xmem.blb0_3) v(xmem.bl1_3) v(xmem.blb1_3)
+ v(xmem.bl0_4) v(xmem.blb0_4) v(xmem.bl1_4) v(xmem.blb1_4)
+ v(xmem.bl0_5) v(xmem.blb0_5) v(xmem.bl1_5) v(xmem.blb1_5)
+ v(xmem.bl0_6) v(xmem.blb0_6) v(xmem.bl1_6) v(xmem.blb1_6)
+ v(xmem.bl0_7) v(xmem.blb0_7) v(xmem.bl1_7) v(xmem.blb1_7)

.control
set wr_singlescale
set wr_vecnames
run
let i_vdd = -i(vdd)
wrdata energy.dat v(clk) v(vdd) i_vdd
+ v(xmem.bl0_0) v(xmem.blb0_0) v(xmem.bl1_0) v(xmem.blb1_0)
+ v(xmem.bl0_1) v(xmem.blb0_1) v(xmem.bl1_1) v(xmem.blb1_1)
+ v(xmem.bl0_2) v(xmem.blb0_2) v(xmem.bl1_2) v(xmem.blb1_2)
+ v(xmem.bl0_3) v(xmem.blb0_3) v(xmem.bl1_3) v(xmem.blb1_3)
+ v(xmem.bl0_4) v(xmem.blb0_4) v(xmem.bl1_4) v(xmem.blb1_4)
+ v(xmem.bl0_5) v(xmem.blb0_5) v(xmem.bl1_5) v(xmem.blb1_5)
+ v(xmem.bl0_6) v(xmem.blb0_6) v(xmem.bl1_6) v(xmem.blb1_6)
+ v(xmem.bl0_7) v(xmem.blb0_7) v(xmem.bl1_7) v(xmem.blb1_7)
rusage
rusage tranpoints
.endc
.end
