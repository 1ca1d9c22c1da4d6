* gosmet power-up: least VINIT hold after VDD reaches 1.62 V, at {vin}
.param word=128 ramp=10u hold=1u
.param release='ramp*1.62/vdd + hold'
.csparam supply={vdd} input={vin} ramp={ramp}
.param b0='floor(word/1)%2' b1='floor(word/2)%2' b2='floor(word/4)%2' b3='floor(word/8)%2'
.param b4='floor(word/16)%2' b5='floor(word/32)%2' b6='floor(word/64)%2' b7='floor(word/128)%2'
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice

* SUPPLY AND BIAS
* IBIAS ramps with VDD, as a bias generator on the same supply would.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
ibias vdd ibias pwl(0 0 {ramp} 1u)
rbias vdd ibias 100meg

* INPUT AND REFERENCES
vvin vin_source 0 {vin}
rvin vin_source vin 10k
vvh vh_source 0 {vh}
rvh vh_source vh 10k
vvl vl_source 0 {vl}
rvl vl_source vl 10k

* RESET
* VINIT follows VDD and falls with a 1 ns edge at the release.
bvinit vinit_source 0 v = v(vdd)*max(0, min(1, ({release} + 1n - time)/1n))
rvinit vinit_source vinit 1k

* TRIM WORD
* each pin follows VDD when its bit is set
bt0 t0_source 0 v = {b0}*v(vdd)
bt1 t1_source 0 v = {b1}*v(vdd)
bt2 t2_source 0 v = {b2}*v(vdd)
bt3 t3_source 0 v = {b3}*v(vdd)
bt4 t4_source 0 v = {b4}*v(vdd)
bt5 t5_source 0 v = {b5}*v(vdd)
bt6 t6_source 0 v = {b6}*v(vdd)
bt7 t7_source 0 v = {b7}*v(vdd)
rt0 t0_source t0 1k
rt1 t1_source t1 1k
rt2 t2_source t2 1k
rt3 t3_source t3 1k
rt4 t4_source t4 1k
rt5 t5_source t5 1k
rt6 t6_source t6 1k
rt7 t7_source t7 1k

* MACRO AND COUNTER INPUT
xdut vdd 0 vin vh vl ibias vinit t0 t1 t2 t3 t4 t5 t6 t7 out gosmet
xcounter out 0 0 vdd vdd counter_in sky130_fd_sc_hd__inv_2
cwire out 0 20f

* HOLD SEARCH
* Every run starts from its operating point at zero supply, so nothing is assumed of the point at
* 1.62 V. The holds are tried in rising order and the search stops at the first one whose first full
* period ends within two nominal periods of the release, because a longer hold only leaves the rails
* closer to their operating values. Each run stops 5% past that limit. The post measures every run
* again from its raw file and fails unless the runs form exactly that search.
.control
save v(out) v(vdd) v(vinit) v(vin_source)
let nominal = 1.2u/input
let settled = ramp*1.62/supply
set passed = 0
foreach hold 1u 2u 4u 7u 10u
  if $passed = 0
    alterparam hold = $hold
    reset
    let release = settled + $hold
    let stop = release + 2.1*nominal
    tran 4n $&stop 0 4n
    write hold{$hold}.raw v(out) v(vdd) v(vinit) v(vin_source)
    let tend = 0
    let half = supply/2
    * counted from just before the release, or a rise within the first step after it is missed
    let before = release - 20n
    meas tran tend when v(out)=$&half rise=2 td=$&before
    if tend > 0
      if tend - release < 2*nominal
        set passed = 1
      end
    end
    destroy all
  end
end
.endc
.end
