sram32x8 func: checkerboard, read and write inverse, read all
.include macro.inc
.include stim/func.inc
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
set wr_singlescale
set wr_vecnames
run
wrdata func.dat v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
rusage
rusage tranpoints
.endc
.end
