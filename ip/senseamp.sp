* Latch-type sense amplifier
.subckt senseamp dl dlb pre_b sae wen margin din q vdd vss

* precharge and equalize the data lines
xpre_dl dl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ restores dl and the latch from 0 within 10 mV
xpre_dlb dlb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ restores dlb and the latch from 0 within 10 mV
xpre_equal dl pre_b dlb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* raise iso while sae or wen is high
xnor_p1 nor_mid wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair, twice the nmos
xnor_p2 iso_b sae nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair, twice the nmos
xnor_n1 iso_b sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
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
xone_en_p1 one_en_mid margin_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair, twice the nmos
xone_en_p2 margin_one din_b one_en_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair, twice the nmos
xone_en_n1 margin_one margin_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xone_en_n2 margin_one din_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* enable the leg against a 0 (margin and not din)
xzero_en_p1 zero_en_mid margin_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair, twice the nmos
xzero_en_p2 margin_zero din zero_en_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair, twice the nmos
xzero_en_n1 margin_zero margin_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xzero_en_n2 margin_zero din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* offset the latch against the expected bit
* Each leg pulls its own latch node down, worth about 60 mV of V(dl) - V(dlb) at tt.
* The switches sit on the drain side because a leg whose source is on tail pulls the
* far node down through its gate and loses its effect. The two legs mirror each other,
* so the pair stays balanced while both are off.
xmargin_one_switch latch margin_one margin_one_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.090 pd=1.78 ps=1.50 $ as wide as the leg
xmargin_one_leg margin_one_mid latch_b tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.090 as=0.174 pd=1.50 ps=1.78 $ sized for about 60 mV at tt
xmargin_zero_switch latch_b margin_zero margin_zero_mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.090 pd=1.78 ps=1.50 $ mirrors the leg against a 1
xmargin_zero_leg margin_zero_mid latch tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.090 as=0.174 pd=1.50 ps=1.78 $ mirrors the leg against a 1

* sense the latch nodes below the common-mode dip
xzero_n zero latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low trip point
xzero_p zero latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low trip point
xone_n one latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low trip point
xone_p one latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low trip point

* gate set and reset with sae
xset_n1 set_b one set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair
xset_n2 set_mid sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair
xset_p1 set_b one vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xset_p2 set_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xreset_n1 reset_b zero reset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair
xreset_n2 reset_mid sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair
xreset_p1 reset_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xreset_p2 reset_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* hold the result
xhold_n1 hold set_b hold_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair
xhold_n2 hold_mid hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair
xhold_p1 hold set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhold_p2 hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhold_b_n1 hold_b reset_b hold_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ series pair
xhold_b_n2 hold_b_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ series pair
xhold_b_p1 hold_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xhold_b_p2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* drive q
xdrive_n q hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 20 fF and a flop input
xdrive_p q hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice the nmos for equal edges
.ends senseamp
