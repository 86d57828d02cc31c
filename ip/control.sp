* Access control and input latches

.subckt input_latch d open shut q vdd vss

* Pass d while open
xpass_n held open d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the pin's source drives it
xpass_p held shut d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overrides the keeper at ss, -40 C

* Keep the level while shut
* The keeper is long and weak, so the pass gate overrides it without a clocked
* feedback gate, and only the two pass gates load the latch clock. A minimum pass
* PMOS left a rising input at 0.58 V against this keeper at ss, and a longer keeper
* put 17 fF of gate on held_b.
xheld_b_p held_b held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xheld_b_n held_b held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeep_p held held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate
xkeep_n held held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to the pass gate's PMOS

* Drive q
xq_p q held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ up to 11 fF of gates, settles while clk is low
xq_n q held_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt control clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 margin row0 row1 row2 row3 sel0 sel0_b sel1 sel1_b wen din0 din1 din2 din3 din4 din5 din6 din7 pre_b wl_en_b start vdd vss

* Buffer the clock
xp_clk_b clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise not timed
xn_clk_b clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quick fall for start and code 0
xp_clk_i clk_i clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ five gates on the access edge
xn_clk_i clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five gates on the access edge

* Latch inputs while clk is low
* The address and control latches are own pass-gate latches on both phases of the
* latch clock. The data latches stay kit cells, since their gate switches only in
* writes and margin reads.
xlatch_ce ce latch_open latch_shut ce_q vdd vss input_latch
xlatch_we we latch_open latch_shut we_q vdd vss input_latch
xlatch_a0 a0 latch_open latch_shut a0_q vdd vss input_latch
xlatch_a1 a1 latch_open latch_shut row0 vdd vss input_latch
xlatch_a2 a2 latch_open latch_shut row1 vdd vss input_latch
xlatch_a3 a3 latch_open latch_shut row2 vdd vss input_latch
xlatch_a4 a4 latch_open latch_shut row3 vdd vss input_latch
xlatch_d0 d0 data_shut vss vss vdd vdd din0 sky130_fd_sc_hd__dlxtn_1
xlatch_d1 d1 data_shut vss vss vdd vdd din1 sky130_fd_sc_hd__dlxtn_1
xlatch_d2 d2 data_shut vss vss vdd vdd din2 sky130_fd_sc_hd__dlxtn_1
xlatch_d3 d3 data_shut vss vss vdd vdd din3 sky130_fd_sc_hd__dlxtn_1
xlatch_d4 d4 data_shut vss vss vdd vdd din4 sky130_fd_sc_hd__dlxtn_1
xlatch_d5 d5 data_shut vss vss vdd vdd din5 sky130_fd_sc_hd__dlxtn_1
xlatch_d6 d6 data_shut vss vss vdd vdd din6 sky130_fd_sc_hd__dlxtn_1
xlatch_d7 d7 data_shut vss vss vdd vdd din7 sky130_fd_sc_hd__dlxtn_1

* Reopen the latches once pre_b has fallen
* The inputs change at the falling clock edge. Keeping the latches shut until pre_b
* is low stops a new address or data word from reaching a word line or a write
* driver that is still on.
xp_latch_open_1 latch_open clk_i latch_open_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ two in series, not timed
xp_latch_open_2 latch_open_mid pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xn_latch_open_1 latch_open clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shuts 7 pass gates at the clock edge
xn_latch_open_2 latch_open pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_latch_shut latch_shut latch_open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 latch gates
xn_latch_shut latch_shut latch_open vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 7 latch gates

* Open the data latches for writes and margin reads only
* A plain read leaves din at the last written word, so data that changes between
* reads costs no energy in the latches or on din. we and margin come straight from
* the pins, which settle at the falling clock edge, well before latch_open rises.
xp_data_shut_open data_shut latch_open vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ shuts 8 latch gates at the clock edge
xp_data_shut_we data_shut_mid we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 $ two in series, not timed
xp_data_shut_margin data_shut margin data_shut_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xn_data_shut_open data_shut latch_open data_shut_low vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ opens 8 latch gates, not timed
xn_data_shut_we data_shut_low we vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
xn_data_shut_margin data_shut_low margin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58

* Decode the access type
xwe_q_b we_q vss vss vdd vdd we_q_b sky130_fd_sc_hd__inv_1
xwrite ce_q we_q vss vss vdd vdd write sky130_fd_sc_hd__and2_1

* Drive wl_en_b while clk and ce are high
xp_wl_en_b_clk wl_en_b clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends a write's row when clk falls
xp_wl_en_b_ce wl_en_b ce_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_wl_en_b_clk wl_en_b clk_i wl_en_b_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3 $ two in series, four upper gates on the t50 path
xn_wl_en_b_ce wl_en_b_mid ce_q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58

* Delay wl_en_b to hold pre_b
* A write's word line ends through the upper gate, the row gate and the driver
* after wl_en_b rises. pre_b follows wl_en_late instead, five stages with two
* long ones, so precharge starts only once the row is off.
xp_wl_en_late1 wl_en_late1 wl_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn_wl_en_late1 wl_en_late1 wl_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_wl_en_late2 wl_en_late2 wl_en_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xn_wl_en_late2 wl_en_late2 wl_en_late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xp_wl_en_late3 wl_en_late3 wl_en_late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_wl_en_late3 wl_en_late3 wl_en_late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_wl_en_late4 wl_en_late4 wl_en_late3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_wl_en_late4 wl_en_late4 wl_en_late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_wl_en_late wl_en_late wl_en_late4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_wl_en_late wl_en_late wl_en_late4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Release precharge with wl_en_b and hold it until the word lines are off
xn_precharge_1 precharge clk_i precharge_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3 $ two in series, pre_b rises as wl_en_b falls
xn_precharge_2 precharge_mid ce_q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
xn_precharge_3 precharge wl_en_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
xp_precharge_1 precharge wl_en_late precharge_top vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82 $ two in series, not timed
xp_precharge_2 precharge_top clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
xp_precharge_3 precharge_top ce_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
xp_pre_b pre_b precharge vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 48 bit-line precharge gates and the rail, about 80 fF, off before the word line rises
xn_pre_b pre_b precharge vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts precharge, not timed

* Drive wen
xp_wen_b_1 wen_b clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light on clk_i
xp_wen_b_2 wen_b write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn_wen_b_1 wen_b clk_i wen_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ two in series
xn_wen_b_2 wen_b_mid write vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xp_wen wen wen_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 8 write drivers' 16 gates and the rail, about 65 fF
xn_wen wen wen_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 write drivers, fall not timed

* Drive start
* start is a NOR on the first clock stage, so code 0 can fire before the word
* line's half swing. Its pull-up takes its supply from read, which stays put from
* read to read, so clk_b carries one PMOS instead of a stack of two.
xread_b ce_q we_q_b vss vss vdd vdd read_b sky130_fd_sc_hd__nand2_1
xp_read read read_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ supplies start's pull-up, switches only between reads and writes
xn_read read read_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
xp_start start clk_b read vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ with the read supply as strong as the old stack of two 5 um devices
xn_start_1 start clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turn-off not timed
xn_start_2 start read_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive the column selects
* The selects change while clk is low and are not timed. Each sel*_b carries 8 slices
* of two mux PMOS up to 2.0 um and each sel 8 slices of two 0.64 um NMOS, with the
* rail, so the drivers are sized to settle within the low phase at ss and no more.
xp_a0_q_b a0_q_b a0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two select inverters
xn_a0_q_b a0_q_b a0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_sel0 sel0 a0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 16 NMOS gates and the rail, about 45 fF
xn_sel0 sel0 a0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_sel1 sel1 a0_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 16 NMOS gates and the rail, about 45 fF
xn_sel1 sel1 a0_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_sel0_b sel0_b a0_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 16 PMOS gates up to 2 um and the rail, about 80 fF
xn_sel0_b sel0_b a0_q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_sel1_b sel1_b a0_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 16 PMOS gates up to 2 um and the rail, about 80 fF
xn_sel1_b sel1_b a0_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends
