* gosmet core: capacitance on VCAP in both ramp directions, code by code, at a bench input current
.param word=128 release=300n iref=1u

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg
xbias vdd 0 ibias nc pb pc gosmet_bias

.include $ROOT/circuits/core.spice
.include $ROOT/benches/controls.spice

* INPUT CURRENT
* the follower's full-scale drain current, drawn from the mirror input by the bench
iref iin 0 {iref}
rref vdd iin 100meg
xmirror vdd 0 iin ngate ibias pb 0 gosmet_mirror

* SINK ENABLE
* With rsinkoff at 1 ohm the sink gate is held low and the clamp carries the charging current alone.
rsinkon ngate ngate_core 1m
rsinkoff ngate_core 0 1e12

* CORE
xdut vdd 0 vh vl vinit t0 t1 t2 t3 t4 t5 t6 t7 out iin ngate_core ibias nc pb pc gosmet_core

* COUNTER INPUT
xcounter out 0 0 vdd vdd counter_in sky130_fd_sc_hd__inv_2
cwire out 0 20f

.control
save v(xdut.vcap) v(out) v(vdd) i(vvl)

* CLAMP CURRENTS DURING RESET
* With the sink on the clamp carries the net discharge current, and with it off the charging current.
tran 1n 250n
write reset_discharge.raw v(xdut.vcap) v(out) v(vdd) i(vvl)
destroy all
alter rsinkon r=1e12
alter rsinkoff r=1
tran 1n 250n
write reset_charge.raw v(xdut.vcap) v(out) v(vdd) i(vvl)
destroy all
alter rsinkon r=1m
alter rsinkoff r=1e12

* RAMPS AT EACH CODE
* the codes 0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 95, 96, 127, 128 and 159
foreach word 0 1 2 4 8 16 31 64 95 128 159 192 223 224 255
  alterparam word = $word
  reset
  tran 1n 4u 0 2n
  write ramp{$word}.raw v(xdut.vcap) v(out) v(vdd) i(vvl)
  destroy all
end
.endc
.end
