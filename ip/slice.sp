* Sense slice, two columns of 16 cells
.include bitcell.sp
.include precharge.sp
.include colmux.sp
.include writedriver.sp
.include senseamp.sp

.subckt slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b sel0 sel0_b sel1 sel1_b wen din sae margin q flank_l flank_r bl0 blb0 bl1 blb1 vdd vss

* tile column 0
xcell0_0 bl0 blb0 wl0 vdd vss bitcell
xcell0_1 bl0 blb0 wl1 vdd vss bitcell
xcell0_2 bl0 blb0 wl2 vdd vss bitcell
xcell0_3 bl0 blb0 wl3 vdd vss bitcell
xcell0_4 bl0 blb0 wl4 vdd vss bitcell
xcell0_5 bl0 blb0 wl5 vdd vss bitcell
xcell0_6 bl0 blb0 wl6 vdd vss bitcell
xcell0_7 bl0 blb0 wl7 vdd vss bitcell
xcell0_8 bl0 blb0 wl8 vdd vss bitcell
xcell0_9 bl0 blb0 wl9 vdd vss bitcell
xcell0_10 bl0 blb0 wl10 vdd vss bitcell
xcell0_11 bl0 blb0 wl11 vdd vss bitcell
xcell0_12 bl0 blb0 wl12 vdd vss bitcell
xcell0_13 bl0 blb0 wl13 vdd vss bitcell
xcell0_14 bl0 blb0 wl14 vdd vss bitcell
xcell0_15 bl0 blb0 wl15 vdd vss bitcell

* tile column 1
xcell1_0 bl1 blb1 wl0 vdd vss bitcell
xcell1_1 bl1 blb1 wl1 vdd vss bitcell
xcell1_2 bl1 blb1 wl2 vdd vss bitcell
xcell1_3 bl1 blb1 wl3 vdd vss bitcell
xcell1_4 bl1 blb1 wl4 vdd vss bitcell
xcell1_5 bl1 blb1 wl5 vdd vss bitcell
xcell1_6 bl1 blb1 wl6 vdd vss bitcell
xcell1_7 bl1 blb1 wl7 vdd vss bitcell
xcell1_8 bl1 blb1 wl8 vdd vss bitcell
xcell1_9 bl1 blb1 wl9 vdd vss bitcell
xcell1_10 bl1 blb1 wl10 vdd vss bitcell
xcell1_11 bl1 blb1 wl11 vdd vss bitcell
xcell1_12 bl1 blb1 wl12 vdd vss bitcell
xcell1_13 bl1 blb1 wl13 vdd vss bitcell
xcell1_14 bl1 blb1 wl14 vdd vss bitcell
xcell1_15 bl1 blb1 wl15 vdd vss bitcell

* add the periphery
xprecharge0 bl0 blb0 pre_b vdd precharge
xprecharge1 bl1 blb1 pre_b vdd precharge
xcolmux bl0 blb0 bl1 blb1 sel0 sel0_b sel1 sel1_b dl dlb vdd vss colmux
xwritedriver dl dlb din wen vdd vss writedriver
xsenseamp dl dlb sae margin din q vdd vss senseamp

.ends slice
