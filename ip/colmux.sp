* Column mux, 2 to 1
.subckt colmux bl0 blb0 bl1 blb1 sel0 sel0_b sel1 sel1_b dl dlb vdd vss

* join column 0 to the data lines
xn_bl0 bl0 sel0 dl vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ carries the write low level
xp_bl0 bl0 sel0_b dl vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 65 ps into 18 fF of data line
xn_blb0 blb0 sel0 dlb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ carries the write low level
xp_blb0 blb0 sel0_b dlb vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 65 ps into 18 fF of data line

* join column 1 to the data lines
xn_bl1 bl1 sel1 dl vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ carries the write low level
xp_bl1 bl1 sel1_b dl vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 65 ps into 18 fF of data line
xn_blb1 blb1 sel1 dlb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ carries the write low level
xp_blb1 blb1 sel1_b dlb vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ about 65 ps into 18 fF of data line
.ends colmux
