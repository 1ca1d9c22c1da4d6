* gosmet function: frequency at 0.6 V and 0.05 V with the nominal trim code
.param vin=0.6 word=128 release=200n
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd)
tran 1n 16u
write full_scale.raw v(out) v(vin_source) v(vdd)
destroy all

alterparam vin = 0.05
reset
* at most 4 ns a step, or a trip of the latch can be stepped over at 0.05 V
tran 4n 150u
write low_end.raw v(out) v(vin_source) v(vdd)
.endc
.end
