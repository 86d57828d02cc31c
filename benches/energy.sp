sram32x8 energy: four reads of alternating data
.include macro.inc
.include stim/energy.inc
.save v(clk) v(vdd) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
let i_vdd = -i(vdd)
wrdata energy.dat v(clk) v(vdd) i_vdd
rusage
rusage tranpoints
.endc
.end
