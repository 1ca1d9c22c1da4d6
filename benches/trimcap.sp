* gosmet trim capacitor: C(n), bit weights and carries from a constant-current ramp
.param word=0
.param b0='floor(word/1)%2' b1='floor(word/2)%2' b2='floor(word/4)%2' b3='floor(word/8)%2'
.param b4='floor(word/16)%2' b5='floor(word/32)%2' b6='floor(word/64)%2' b7='floor(word/128)%2'
.param iramp=2u
.include $ROOT/circuits/trimcap.spice

vdd vdd 0 {vdd}
xarray vcap 0 p0 p1 p2 p3 p4 p5 p6 p7 gosmet_trimcap_array
xswitch 0 p0 p1 p2 p3 p4 p5 p6 p7 t0 t1 t2 t3 t4 t5 t6 t7 gosmet_trimcap_switches

* PLATE WIRING
* Kit-rule estimates of the planned wiring, not an extraction: met2 and met1 area, fringe and
* sidewall terms of the trunks, stubs, buses and switch wiring, each plate's own met3 to the
* substrate, the top-plate landings and strips, and the VCAP underlays and separators that
* balance the fine bits. VCAP's own wiring to VSS is the last line.
cw_p0 p0 0 6.46f
cw_p1 p1 0 6.82f
cw_p2 p2 0 10.70f
cw_p3 p3 0 18.11f
cw_p4 p4 0 30.85f
cw_p5 p5 0 39.15f
cw_p6 p6 0 40.91f
cw_p7 p7 0 89.75f
cv_p0 p0 vcap 3.44f
cv_p1 p1 vcap 5.37f
cv_p2 p2 vcap 6.41f
cv_p3 p3 vcap 8.62f
cv_p4 p4 vcap 12.37f
cv_p5 p5 vcap 20.35f
cv_p6 p6 vcap 21.09f
cv_p7 p7 vcap 25.97f
cw_vcap vcap 0 178f

* TRIM PINS
vt0 d0 0 pwl(0 0 1n {b0*vdd})
vt1 d1 0 pwl(0 0 1n {b1*vdd})
vt2 d2 0 pwl(0 0 1n {b2*vdd})
vt3 d3 0 pwl(0 0 1n {b3*vdd})
vt4 d4 0 pwl(0 0 1n {b4*vdd})
vt5 d5 0 pwl(0 0 1n {b5*vdd})
vt6 d6 0 pwl(0 0 1n {b6*vdd})
vt7 d7 0 pwl(0 0 1n {b7*vdd})
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
rt5 d5 t5 1k
rt6 d6 t6 1k
rt7 d7 t7 1k

* RAMP
* full-scale charging current, released once the trim pins have settled
iramp 0 vcap pwl(0 0 20n 0 21n {iramp})
.csparam iramp={iramp}
.ic v(vcap)=0.3

.control
save v(vcap)
* words, not codes: n = fine + 32 TRIM6 + 64 TRIM7, so code 32 is the word 64 and code 128 the word 224
foreach word 0 1 2 4 8 16 32 64 128 31 95 159 192 223 224 255
  alterparam word = $word
  reset
  tran 0.2n 2.6u 0 1n uic
  meas tran t_low when v(vcap)=0.4 rise=1
  meas tran t_high when v(vcap)=0.9 rise=1
  let c = iramp * (t_high - t_low) / 0.5 * 1e15
  set c$word = $&c
end

* the step is the mean over the whole range; weights and carries are in steps
let step = ($c255 - $c0) / 159
let cpf = $c0 / 1000
echo "c0_pf = $&cpf"
let cpf = $c128 / 1000
echo "c64_pf = $&cpf"
let cpf = $c255 / 1000
echo "c159_pf = $&cpf"
echo "step_ff = $&step"
let w = ($c1 - $c0) / step
echo "bit0_units = $&w"
let w = ($c2 - $c0) / step
echo "bit1_units = $&w"
let w = ($c4 - $c0) / step
echo "bit2_units = $&w"
let w = ($c8 - $c0) / step
echo "bit3_units = $&w"
let w = ($c16 - $c0) / step
echo "bit4_units = $&w"
let w = ($c32 - $c0) / step
echo "bit5_units = $&w"
let w = ($c64 - $c0) / step
echo "bit6_units = $&w"
let w = ($c128 - $c0) / step
echo "bit7_units = $&w"
let carry = ($c64 - $c31) / step
echo "carry_31_32 = $&carry"
let carry = ($c128 - $c95) / step
echo "carry_63_64 = $&carry"
let carry = ($c192 - $c159) / step
echo "carry_95_96 = $&carry"
let carry = ($c224 - $c223) / step
echo "carry_127_128 = $&carry"
.endc
.end
