* Sense-amplifier built-in offset with margin high

.include ../ip/slice.sp

* set the bit-line differential, V(bl0) - V(blb0) in volts
.param dv=0
.param margin_on=0
.param din_on=0

* power the slice
vdd vdd 0 {vdd}

* drive the control pins through 500 ohm with 100 ps edges
vpre_b pre_b_src 0 pwl(0 0 2n 0 2.1n {vdd})
rpre_b pre_b_src pre_b 500
vsel0 sel0_src 0 {vdd}
rsel0 sel0_src sel0 500
vsel0_b sel0_b_src 0 0
rsel0_b sel0_b_src sel0_b 500
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 500
vsel1_b sel1_b_src 0 {vdd}
rsel1_b sel1_b_src sel1_b 500
vwen wen_src 0 0
rwen wen_src wen 500
vdin din_src 0 {din_on*vdd}
rdin din_src din 500
vsae sae_src 0 pwl(0 0 3.2n 0 3.3n {vdd})
rsae sae_src sae 500
vmargin margin_src 0 {margin_on*vdd}
rmargin margin_src margin 500
vwl wl_src 0 0
rwl wl_src wl 500

* drop one bit line by the magnitude of dv, as a read does
vbl0 bl0_src 0 pwl(0 {vdd} 2.2n {vdd} 2.3n {vdd-max(0,-dv)})
rbl0 bl0_src bl0 500
vblb0 blb0_src 0 pwl(0 {vdd} 2.2n {vdd} 2.3n {vdd-max(0,dv)})
rblb0 blb0_src blb0 500
vbl1 bl1_src 0 {vdd}
rbl1 bl1_src bl1 500
vblb1 blb1_src 0 {vdd}
rblb1 blb1_src blb1 500
vflank flank_src 0 {vdd}
rflank_l flank_src flank_l 500
rflank_r flank_src flank_r 500

* hold every word line off
xslice wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_b sel0 sel0_b sel1 sel1_b wen din sae margin q flank_l flank_r bl0 blb0 bl1 blb1 vdd 0 slice

* load q with 20 fF and a flop input
cq q 0 20f
xflop 0 q 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1

.control
save v(q) v(vdd)

* run each case: margin low, then margin high against a 1 and against a 0
foreach case 0 1 2
  if $case = 0
    set name = low
    alterparam margin_on = 0
    alterparam din_on = 0
  end
  if $case = 1
    set name = one
    alterparam margin_on = 1
    alterparam din_on = 1
  end
  if $case = 2
    set name = zero
    alterparam margin_on = 1
    alterparam din_on = 0
  end

  * bisect the differential that turns q to 1
  set low = -0.2
  set high = 0.2
  repeat 12
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam dv = $middle
    reset
    tran 10p 4.6n
    meas tran q_end find v(q) at=4.5n
    meas tran supply find v(vdd) at=4.5n
    if q_end > supply / 2
      set high = $middle
    else
      set low = $middle
    end
  end

  * report the midpoint of the last interval
  let offset = 1000 * ($low + $high) / 2
  echo "offset_{$name}_mv = $&offset"
end
.endc

.end
