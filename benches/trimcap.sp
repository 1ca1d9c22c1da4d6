* gosmet trim capacitor, C(n) from a constant-current ramp
.param word=0
.param b0='floor(word/1)%2' b1='floor(word/2)%2' b2='floor(word/4)%2' b3='floor(word/8)%2'
.param b4='floor(word/16)%2' b5='floor(word/32)%2' b6='floor(word/64)%2' b7='floor(word/128)%2'
.param iramp=2u

vdd vdd 0 {vdd}
xdut vdd 0 vcap t0 t1 t2 t3 t4 t5 t6 t7 gosmet_trimcap

* TRIM PINS
vt0 d0 0 {b0*vdd}
vt1 d1 0 {b1*vdd}
vt2 d2 0 {b2*vdd}
vt3 d3 0 {b3*vdd}
vt4 d4 0 {b4*vdd}
vt5 d5 0 {b5*vdd}
vt6 d6 0 {b6*vdd}
vt7 d7 0 {b7*vdd}
rt0 d0 t0 1k
rt1 d1 t1 1k
rt2 d2 t2 1k
rt3 d3 t3 1k
rt4 d4 t4 1k
rt5 d5 t5 1k
rt6 d6 t6 1k
rt7 d7 t7 1k

* RAMP
* full-scale charging current, from a start below VL
iramp 0 vcap {iramp}
.csparam iramp={iramp}
.ic v(vcap)=0.3

.control
save v(vcap)
* n = fine + 32 TRIM6 + 64 TRIM7, so the words 0, 63, 128 and 255 are the codes 0, 63, 64 and 159
foreach word 0 63 128 255
  alterparam word = $word
  reset
  tran 0.5n 3u 0 2n uic
  meas tran t_low when v(vcap)=0.4 rise=1
  meas tran t_high when v(vcap)=0.9 rise=1
  let c = iramp * (t_high - t_low) / 0.5 * 1e12
  set c$word = $&c
end

echo "c0_pf = $c0"
echo "c64_pf = $c128"
echo "c159_pf = $c255"
let cu = ($c255 - $c0) / 159 * 1000
echo "cu_ff = $&cu"
let carry = ($c128 - $c63) * 1000 / cu
echo "step_63_64_lsb = $&carry"
let span = ($c255 - $c0) / $c128 * 100
echo "trim_span_pct = $&span"
.endc
.end
