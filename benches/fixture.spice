* Gosmet macro on the bench: sources with their impedances, and the counter input as OUT load
* The deck sets .param vin, word and release before it includes this file.

.param b0='floor(word/1)%2' b1='floor(word/2)%2' b2='floor(word/4)%2' b3='floor(word/8)%2'
.param b4='floor(word/16)%2' b5='floor(word/32)%2' b6='floor(word/64)%2' b7='floor(word/128)%2'

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg

* REFERENCES
vvin vin_source 0 {vin}
rvin vin_source vin 10k
vvh vh_source 0 {vh}
rvh vh_source vh 10k
vvl vl_source 0 {vl}
rvl vl_source vl 10k

* RESET
vvinit vinit_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
rvinit vinit_source vinit 1k

* TRIM WORD
vt0 t0_source 0 pwl(0 0 1n {b0*vdd})
vt1 t1_source 0 pwl(0 0 1n {b1*vdd})
vt2 t2_source 0 pwl(0 0 1n {b2*vdd})
vt3 t3_source 0 pwl(0 0 1n {b3*vdd})
vt4 t4_source 0 pwl(0 0 1n {b4*vdd})
vt5 t5_source 0 pwl(0 0 1n {b5*vdd})
vt6 t6_source 0 pwl(0 0 1n {b6*vdd})
vt7 t7_source 0 pwl(0 0 1n {b7*vdd})
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k

* MACRO
xdut vdd 0 vin vh vl ibias vinit t0 t1 t2 t3 t4 t5 t6 t7 out gosmet

* COUNTER INPUT
xcounter out 0 0 vdd vdd counter_in sky130_fd_sc_hd__inv_2
cwire out 0 20f

* START
* VCAP starts at VL, as the reset clamp would leave it
.ic v(xdut.xcore.vcap)={vl}
