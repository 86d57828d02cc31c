sram32x8 func with inputs launched after the rising edge
.include macro.inc
.include stim/func_hold.inc
.save v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
set wr_singlescale
set wr_vecnames
run
wrdata func_hold.dat v(clk) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
rusage
rusage tranpoints
.endc
.end
