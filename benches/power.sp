* gosmet power at 0.6 V input
.param vin=0.6 word=128 release=200n
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd) i(vdd)
tran 1n 16u
write power.raw v(out) v(vin_source) v(vdd) i(vdd)
.endc
.end
