* Gosmet control pins on the bench: thresholds, reset and trim word, each through its source impedance
* The deck sets .param word and release before it includes this file.

.param b0='floor(word/1)%2' b1='floor(word/2)%2' b2='floor(word/4)%2' b3='floor(word/8)%2'
.param b4='floor(word/16)%2' b5='floor(word/32)%2' b6='floor(word/64)%2' b7='floor(word/128)%2'

* REFERENCES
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
