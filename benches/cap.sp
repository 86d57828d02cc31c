* Bit-line capacitance of the slice

* step bl0 by dv volts, downwards from the precharged level
.param dv=0.2
.csparam dv={dv}

* power the slice
vdd vdd 0 {vdd}

* hold the controls through 500 ohm: word lines off, precharge off, no write, no select
vwl wl_src 0 0
rwl wl_src wl 500
vpre_b pre_b_src 0 {vdd}
rpre_b pre_b_src pre_b 500
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 500
vsel0_b sel0_b_src 0 {vdd}
rsel0_b sel0_b_src sel0_b 500
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 500
vsel1_b sel1_b_src 0 {vdd}
rsel1_b sel1_b_src sel1_b 500
vwen wen_src 0 0
rwen wen_src wen 500
vdin din_src 0 0
rdin din_src din 500
vsae sae_src 0 0
rsae sae_src sae 500
vmargin margin_src 0 0
rmargin margin_src margin 500

* step bl0 with a 100 ps edge and hold every other line at vdd
vbl0 bl0_src 0 pwl(0 {vdd} 30n {vdd} 30.1n {vdd-dv})
rbl0 bl0_src bl0 500
vblb0 blb0_src 0 {vdd}
rblb0 blb0_src blb0 500
vblb1 blb1_src 0 {vdd}
rblb1 blb1_src blb1 500
vbl1 bl1_src 0 {vdd}
rbl1 bl1_src bl1 500
vflank_l flank_l_src 0 {vdd}
rflank_l flank_l_src flank_l 500
vflank_r flank_r_src 0 {vdd}
rflank_r flank_r_src flank_r 500

xslice wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_b sel0 sel0_b sel1 sel1_b wen din sae margin q flank_l flank_r bl0 blb0 bl1 blb1 vdd 0 slice

* load q with 20 fF
cq q 0 20f

.control
save i(vbl0) i(vblb0) i(vblb1) i(vbl1) i(vflank_l) i(vflank_r)
tran 5p 33n

* take each line's charge over 3 ns after the step, less the same span before it
* The cells and latches settle from the operating point for several ns at ss, so the
* step waits until 30 ns. Subtracting the quiet span removes the lines' leakage.
foreach line vbl0 vblb0 vblb1 vbl1 vflank_l vflank_r
  meas tran q_step integ i($line) from=29.95n to=32.95n
  meas tran q_quiet integ i($line) from=26.9n to=29.9n
  let c_{$line} = (q_step - q_quiet) / dv * 1e15
end

* The line's source delivers the whole charge, and each held source returns its coupled share.
let c_total_ff = c_vbl0
let c_flank_l_ff = -c_vflank_l
let c_blb0_ff = -c_vblb0
let c_blb1_ff = -c_vblb1
let c_bl1_ff = -c_vbl1
let c_flank_r_ff = -c_vflank_r
let c_bl_ff = c_total_ff - c_flank_l_ff - c_blb0_ff - c_blb1_ff - c_bl1_ff - c_flank_r_ff

* report the larger neighbour of bl0 and name it
if c_flank_l_ff > c_blb0_ff
  let c_blbl_ff = c_flank_l_ff
  echo "larger neighbour of bl0: flank_l"
else
  let c_blbl_ff = c_blb0_ff
  echo "larger neighbour of bl0: blb0"
end
echo "c_flank_l_ff = $&c_flank_l_ff"
echo "c_blb0_ff = $&c_blb0_ff"
echo "c_blb1_ff = $&c_blb1_ff"
echo "c_bl1_ff = $&c_bl1_ff"
echo "c_flank_r_ff = $&c_flank_r_ff"
echo "c_bl_ff = $&c_bl_ff"
echo "c_blbl_ff = $&c_blbl_ff"
echo "c_total_ff = $&c_total_ff"
.endc

.end
