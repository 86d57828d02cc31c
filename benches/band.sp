sram32x8 band: four stripe reads per sense-enable code, margin low, code 7 first
.include macro.inc
.include stim/band.inc
.save v(clk) v(vdd) v(xmem.sae)
+ v(xmem.xs0.dl) v(xmem.xs0.dlb) v(xmem.xs1.dl) v(xmem.xs1.dlb)
+ v(xmem.xs2.dl) v(xmem.xs2.dlb) v(xmem.xs3.dl) v(xmem.xs3.dlb)
+ v(xmem.xs4.dl) v(xmem.xs4.dlb) v(xmem.xs5.dl) v(xmem.xs5.dlb)
+ v(xmem.xs6.dl) v(xmem.xs6.dlb) v(xmem.xs7.dl) v(xmem.xs7.dlb)

* The stimulus runs the transient, because it switches trtol between the read phases
.control
set wr_singlescale
set wr_vecnames
wrdata band.dat v(clk) v(vdd) v(xmem.sae)
+ v(xmem.xs0.dl) v(xmem.xs0.dlb) v(xmem.xs1.dl) v(xmem.xs1.dlb)
+ v(xmem.xs2.dl) v(xmem.xs2.dlb) v(xmem.xs3.dl) v(xmem.xs3.dlb)
+ v(xmem.xs4.dl) v(xmem.xs4.dlb) v(xmem.xs5.dl) v(xmem.xs5.dlb)
+ v(xmem.xs6.dl) v(xmem.xs6.dlb) v(xmem.xs7.dl) v(xmem.xs7.dlb)
rusage
rusage tranpoints
.endc
.end
