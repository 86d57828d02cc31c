* Latch-type sense amplifier
.subckt senseamp dl dlb pre_b sae wen margin din q vdd vss

* precharge and equalize the data lines
xpre_dl dl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ restores dl and the latch from 0 within 10 mV
xpre_dlb dlb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ restores dlb and the latch from 0 within 10 mV
xpre_equal dl pre_b dlb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* raise iso while sae or wen is high
xnor_p1 nor_mid wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair, twice the nmos
xnor_p2 iso_b sae nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair, twice the nmos
xnor_n1 iso_b sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ iso_b also enables the output NORs
xnor_n2 iso_b wen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xiso_n iso iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two small gates
xiso_p iso iso_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ quick rise after sae

* isolate the latch from the data lines
xiso_dl dl iso latch vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeps the latch on dl while the signal develops
xiso_dlb dlb iso latch_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeps the latch on dlb while the signal develops

* regenerate on sae
xlatch_n latch latch_b tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.8 um2 for 7 mV offset sigma
xlatch_n_b latch_b latch tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.8 um2 for 7 mV offset sigma
xlatch_p latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, adds little offset or load
xlatch_p_b latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, adds little offset or load
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the latch pair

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

* offset the latch against the expected bit
* Each leg pulls its own latch node down, worth about 60 mV of V(dl) - V(dlb) at tt.
* The switches sit on the drain side because a leg whose source is on tail pulls the
* far node down through its gate and loses its effect. The two legs mirror each other,
* so the pair stays balanced while both are off.
xmargin_one_switch latch margin_one margin_one_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.090 pd=1.78 ps=1.50 $ as wide as the leg
xmargin_one_leg margin_one_mid latch_b tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.090 as=0.174 pd=1.50 ps=1.78 $ sized for about 60 mV at tt
xmargin_zero_switch latch_b margin_zero margin_zero_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.090 pd=1.78 ps=1.50 $ mirrors the leg against a 1
xmargin_zero_leg margin_zero_mid latch tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.090 as=0.174 pd=1.50 ps=1.78 $ mirrors the leg against a 1

* sense the resolved latch while isolated
* In a read iso_b is sae inverted, so these NORs are off while the latch nodes
* ramp back up during precharge and draw no current at mid-rail.
xzero_p zero_mid latch vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=3.66 ps=3.94 $ series pair, trip point below the dip
xzero_p_iso zero iso_b zero_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=3.66 $ series pair, trip point below the dip
xzero_n zero latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light on the latch
xzero_n_iso zero iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xone_p one_mid latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.252 as=0.487 pd=3.66 ps=3.94 $ series pair, trip point below the dip
xone_p_iso one iso_b one_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.252 pd=3.94 ps=3.66 $ series pair, trip point below the dip
xone_n one latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, light on the latch
xone_n_iso one iso_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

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
