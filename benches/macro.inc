* Macro under test, its supplies and its output loads
.include ../ip/sram32x8.sp

vdd vdd 0 {vdd}
vload vload 0 {vdd}

xmem clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 margin
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 sram32x8

* 20 fF and one flop input on each q, the flops on their own supply
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
xff0 0 q0 0 0 vload vload ff0 sky130_fd_sc_hd__dfxtp_1
xff1 0 q1 0 0 vload vload ff1 sky130_fd_sc_hd__dfxtp_1
xff2 0 q2 0 0 vload vload ff2 sky130_fd_sc_hd__dfxtp_1
xff3 0 q3 0 0 vload vload ff3 sky130_fd_sc_hd__dfxtp_1
xff4 0 q4 0 0 vload vload ff4 sky130_fd_sc_hd__dfxtp_1
xff5 0 q5 0 0 vload vload ff5 sky130_fd_sc_hd__dfxtp_1
xff6 0 q6 0 0 vload vload ff6 sky130_fd_sc_hd__dfxtp_1
xff7 0 q7 0 0 vload vload ff7 sky130_fd_sc_hd__dfxtp_1
