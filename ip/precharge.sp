* Bit-line precharge and equalize
.subckt precharge bl blb pre_b vdd

* pull both lines to vdd
xpull_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, restores a written line within the half cycle
xpull_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, restores a written line within the half cycle

* equalize the pair
xequal bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends precharge
