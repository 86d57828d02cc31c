* sram32x8 macro
.include slice.sp
.include predecoder.sp
.include sae_delay.sp
.include control.sp

.subckt sram32x8 clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 margin q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* control, row decode and sense timing
xctl clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 margin row0 row1 row2 row3
+ sel0 sel0_b sel1 sel1_b wen din0 din1 din2 din3 din4 din5 din6 din7 pre_b wl_en_b start vdd vss control
xdec row0 row1 row2 row3 wl_en_b kill wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss predecoder
xsae start trim0 trim1 trim2 pre_b sae kill vdd vss sae_delay

* one slice a bit, neighbours flank each other
xs0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din0 sae margin q0 vdd bl0_1 bl0_0 blb0_0 bl1_0 blb1_0 vdd vss slice
xs1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din1 sae margin q1 bl1_0 bl0_2 bl0_1 blb0_1 bl1_1 blb1_1 vdd vss slice
xs2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din2 sae margin q2 bl1_1 bl0_3 bl0_2 blb0_2 bl1_2 blb1_2 vdd vss slice
xs3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din3 sae margin q3 bl1_2 bl0_4 bl0_3 blb0_3 bl1_3 blb1_3 vdd vss slice
xs4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din4 sae margin q4 bl1_3 bl0_5 bl0_4 blb0_4 bl1_4 blb1_4 vdd vss slice
xs5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din5 sae margin q5 bl1_4 bl0_6 bl0_5 blb0_5 bl1_5 blb1_5 vdd vss slice
xs6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din6 sae margin q6 bl1_5 bl0_7 bl0_6 blb0_6 bl1_6 blb1_6 vdd vss slice
xs7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sel0 sel0_b sel1 sel1_b wen din7 sae margin q7 bl1_6 vdd bl0_7 blb0_7 bl1_7 blb1_7 vdd vss slice

* global wires across eight slices, about 40 um of metal 2 each
cw_pre_b pre_b vss 6f
cw_sel0 sel0 vss 6f
cw_sel0_b sel0_b vss 6f
cw_sel1 sel1 vss 6f
cw_sel1_b sel1_b vss 6f
cw_wen wen vss 6f
cw_sae sae vss 6f
cw_margin margin vss 6f
.ends sram32x8
