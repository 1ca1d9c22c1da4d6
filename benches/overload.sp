* gosmet overload: periods to settle after VIN returns to {vin} from 0 V and from 0.7 V
.param word=128 release=200n leave=1u away=20u level=0
.param back='leave + away'
.csparam input={vin} back={back}
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg

* INPUT
* VIN leaves the range with 10 ns edges, stays there for 20 us and comes back.
vvin vin_source 0 pwl(0 {vin} {leave} {vin} {leave+10n} {level} {back} {level} {back+10n} {vin})
rvin vin_source vin 10k

.include $ROOT/benches/controls.spice

* MACRO AND COUNTER INPUT
xdut vdd 0 vin vh vl ibias vinit t0 t1 t2 t3 t4 t5 t6 t7 out gosmet
xcounter out 0 0 vdd vdd counter_in sky130_fd_sc_hd__inv_2
cwire out 0 20f

* START
.ic v(xdut.xcore.vcap)={vl}

* Sixteen nominal periods after the return leave the last four for the final frequency at every corner.
* Steps of at most 3 ns, because with 4 ns the settled periods scattered by 0.8% at fast_hot.
.control
save v(out) v(vdd) v(vin_source)
let stop = back + 16*1.2u/input
foreach away 0 0.7
  alterparam level = $away
  reset
  tran 3n $&stop 0 3n
  write from{$away}.raw v(out) v(vdd) v(vin_source)
  destroy all
end
.endc
.end
