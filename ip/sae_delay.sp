* Sense-enable delay line

.subckt sae_delay_stage in out on on_b vdd vss
xstarve_p sp on_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.35 ad=0.255 as=0.493 pd=3.7 ps=3.98 $ sets the step
xswitch_p out in sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ rise close to fall
xswitch_n out in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ minimum, light stage input
xstarve_n sn on vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.35 ad=0.1275 as=0.2465 pd=2 ps=2.28 $ sets the step
.ends

* The 4-step segment drives its transmission gate and the reset gate, which
* costs it more per step than the tri-state muxes cost the short segments, most
* at sf. Its stages are starved less, so code 4 stays near four steps.
.subckt sae_delay_stage_wide in out on on_b vdd vss
xstarve_p sp on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.3 as=0.58 pd=4.3 ps=4.58 $ 1.18 times the short stage, sets code 4 at sf and fs
xswitch_p out in sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ rise close to fall
xswitch_n out in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ minimum, light stage input
xstarve_n sn on vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.35 ad=0.1425 as=0.2755 pd=2.2 ps=2.48 $ 1.12 times the short stage
.ends

.subckt sae_delay start trim0 trim1 trim2 pre_b sae kill vdd vss

* trim inverses
xtrim0_inv_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim0_inv_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim1_inv_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim1_inv_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim2_inv_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtrim2_inv_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* Every segment has an even number of stages, so at rest both inputs of a mux
* agree and a trim change while start is low cannot glitch sae.

* A bypassed segment has its starving devices off, so its stages do not switch
* in a read. In use their gates sit at the rails as before, which leaves the step
* unchanged. A segment switched in while start is low settles within the low
* phase, and the reset gate holds sae low meanwhile.

* 1-step segment
xseg0_1 start seg0_1 trim0 trim0_b vdd vss sae_delay_stage
xseg0_2 seg0_1 seg0_out trim0 trim0_b vdd vss sae_delay_stage

* Each mux passes one timed edge of a read: a fall at mux0, a rise at mux1
* and mux2. Only those devices are sized, for the base path, and the others
* just return the line to rest while clk is low. A mux loads the last stage
* of its segment more than a stage does, which lengthens that segment alone.

* trim0 mux, inverting
xpass0_en_p pass0_p trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=3.66 ps=3.94 $ twice the input device
xpass0_in_p mux0_out seg0_out pass0_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ rest only
xpass0_in_n mux0_out seg0_out pass0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ timed fall, base path
xpass0_en_n pass0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58 $ twice the input device
xbypass0_en_p bypass0_p trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.4872 pd=3.66 ps=3.94 $ same as pass
xbypass0_in_p mux0_out start bypass0_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ same as pass
xbypass0_in_n mux0_out start bypass0_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ same as pass
xbypass0_en_n bypass0_n trim0_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58 $ same as pass

* 2-step segment
xseg1_1 mux0_out seg1_1 trim1 trim1_b vdd vss sae_delay_stage
xseg1_2 seg1_1 seg1_2 trim1 trim1_b vdd vss sae_delay_stage
xseg1_3 seg1_2 seg1_3 trim1 trim1_b vdd vss sae_delay_stage
xseg1_4 seg1_3 seg1_out trim1 trim1_b vdd vss sae_delay_stage

* trim1 mux, inverting
xpass1_en_p pass1_p trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=1.05 as=2.03 pd=14.3 ps=14.58 $ twice the input device
xpass1_in_p mux1_out seg1_out pass1_p vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=0.525 pd=7.58 ps=7.3 $ timed rise, base path
xpass1_in_n mux1_out seg1_out pass1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ rest only
xpass1_en_n pass1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 $ twice the input device
xbypass1_en_p bypass1_p trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=1.05 as=2.03 pd=14.3 ps=14.58 $ same as pass
xbypass1_in_p mux1_out mux0_out bypass1_p vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=0.525 pd=7.58 ps=7.3 $ same as pass
xbypass1_in_n mux1_out mux0_out bypass1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ same as pass
xbypass1_en_n bypass1_n trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 $ same as pass

* 4-step segment
xseg2_1 mux1_out seg2_1 trim2 trim2_b vdd vss sae_delay_stage_wide
xseg2_2 seg2_1 seg2_2 trim2 trim2_b vdd vss sae_delay_stage_wide
xseg2_3 seg2_2 seg2_3 trim2 trim2_b vdd vss sae_delay_stage_wide
xseg2_4 seg2_3 seg2_4 trim2 trim2_b vdd vss sae_delay_stage_wide
xseg2_5 seg2_4 seg2_5 trim2 trim2_b vdd vss sae_delay_stage_wide
xseg2_6 seg2_5 seg2_6 trim2 trim2_b vdd vss sae_delay_stage_wide
xseg2_7 seg2_6 seg2_7 trim2 trim2_b vdd vss sae_delay_stage_wide
xseg2_8 seg2_7 seg2_out trim2 trim2_b vdd vss sae_delay_stage_wide

* trim2 mux, transmission gates
xpass2_n mux2_out trim2 seg2_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light segment load
xpass2_p mux2_out trim2_b seg2_out vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ passes the timed rise
xbypass2_n mux2_out trim2_b mux1_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as pass
xbypass2_p mux2_out trim2 mux1_out vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as pass

* Gate with start
xreset_p_mux sae_b mux2_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, start's device resets sae_b first
xreset_p_start sae_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ resets the kill set and the lag chain, light on start
xreset_n_mux sae_b mux2_out reset_x vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=5.3 $ stack of two, late input on top, light on the 4-step segment
xreset_n_start reset_x start vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58 $ stack of two, light on start

* Raise kill from sae_b and hold it until precharge starts
* kill ends a read's word line at the row drivers. sae falls with clk before the
* row gates have turned the drivers off, so kill is cleared only once pre_b falls,
* when every row is off. A write never sets it.
xpre_b_n_p pre_b_n pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
xpre_b_n_n pre_b_n pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
xkill_set kill sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 kill gates, the supply's header and the column run, 52 fF
xkill_clear kill pre_b_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears during precharge
xkill_b_p kill_b kill vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkill_b_n kill_b kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkill_keep_p kill kill_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to set and clear
xkill_keep_n kill kill_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, loses to set and clear

* Hold sae back by the kill path's delay
* kill is one gate from sae_b, and the word line's far end falls one device and the
* line after it. sae waits that long in two inverters ahead of its driver, so the
* cells stop at sae.
xlag_p lag sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the word line's end against sae
xlag_n lag sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset not timed
xlag_b_p lag_b lag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset not timed
xlag_b_n lag_b lag vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the word line's end against sae

* Drive sae
xdriver_p sae lag_b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 8 slices of tail and precharge gates with their rail and the sae wire, about 75 fF, last stage of the base path
xdriver_n sae lag_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall not timed
.ends
