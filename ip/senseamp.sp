* Input-gated sense amplifier
.subckt senseamp dl dlb sae margin din q vdd vss

* precharge the latch and the input pair's drains while sae is low
xpre_latch latch sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, restores within the half cycle
xpre_latch_b latch_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, restores within the half cycle
xpre_fall fall sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the last read from the pair
xpre_fall_b fall_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the last read from the pair

* regenerate on the input pair's drains
xlatch_p latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ strong enough to end the dip at ss, light on the latch
xlatch_p_b latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ strong enough to end the dip at ss, light on the latch
xlatch_n latch_b latch fall vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.3 ad=0.51 as=0.93 pd=0.70 ps=4.18 $ 0.87 um2, since its offset reaches the input 1.7:1; two 1.45 um fingers on a shared drain
xlatch_n_b latch latch_b fall_b vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.3 ad=0.51 as=0.93 pd=0.70 ps=4.18 $ 0.87 um2, since its offset reaches the input 1.7:1; two 1.45 um fingers on a shared drain

* sense dl and dlb on the gates
xin_dl fall dl tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=0.99 as=0.70 pd=3.98 ps=1.40 $ 2 um2 for the offset sigma; four fingers in a common centroid
xin_dlb fall_b dlb tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=0.99 as=0.70 pd=3.98 ps=1.40 $ 2 um2 for the offset sigma; four fingers in a common centroid

* offset against the expected bit, one leg beside each input
* A leg adds pull-down on its side, as a higher input there would.
xleg_one fall_b margin_one tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.176 as=0.105 pd=1.68 ps=0.50 $ about 100 mV against a 1 at tt, between codes 2 and 3
xleg_zero fall margin_zero tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.176 as=0.105 pd=1.68 ps=0.50 $ about 90 mV against a 0 at tt, between codes 2 and 3

* fire on sae
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.69 as=0.45 pd=1.80 ps=0.90 $ wide for a fast resolve at ss; two fingers beside the legs

* invert margin and din
xmargin_inv_n margin_b margin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two gates
xmargin_inv_p margin_b margin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two gates
xdin_inv_n din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two gates
xdin_inv_p din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives two gates

* enable the leg against a 1 (margin and din)
xmargin_one_en_p1 margin_one_en_mid margin_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair, twice the nmos
xmargin_one_en_p2 margin_one din_b margin_one_en_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair, twice the nmos
xmargin_one_en_n1 margin_one margin_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmargin_one_en_n2 margin_one din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* enable the leg against a 0 (margin and not din)
xmargin_zero_en_p1 margin_zero_en_mid margin_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair, twice the nmos
xmargin_zero_en_p2 margin_zero din margin_zero_en_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair, twice the nmos
xmargin_zero_en_n1 margin_zero margin_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmargin_zero_en_n2 margin_zero din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* invert sae for the sensing gates
xsae_inv_n sae_b sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, falls ahead of the resolve
xsae_inv_p sae_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* sense the falling latch node while sae is high
* Both latch nodes dip together before they part, so each NOR trips well below mid-rail.
xzero_p zero_mid latch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.30 as=0.445 pd=0.60 ps=1.89 $ series pair, narrow for read energy, trip point below the dip
xzero_p_sae zero sae_b zero_mid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.445 as=0.30 pd=1.89 ps=0.60 $ series pair, narrow for read energy, trip point below the dip
xzero_n zero latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light on the latch
xzero_n_sae zero sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xone_p one_mid latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.30 as=0.445 pd=0.60 ps=1.89 $ series pair, narrow for read energy, trip point below the dip
xone_p_sae one sae_b one_mid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.445 as=0.30 pd=1.89 ps=0.60 $ series pair, narrow for read energy, trip point below the dip
xone_n one latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light on the latch
xone_n_sae one sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* invert one for the pull-up
xset_n set_b one vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ turns the q pull-up on
xset_p set_b one vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, turns the pull-up off after sae falls

* drive q while sae is high
xdrive_n q zero vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 fF and a flop input within 0.1 ns at ss
xdrive_p q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for equal edges

* hold q between reads
* The feedback inverter is long and weak, so a driver overrides it within a few ps.
xhold_n hold_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhold_p hold_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhold_b_n q hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xhold_b_p q hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
.ends senseamp
