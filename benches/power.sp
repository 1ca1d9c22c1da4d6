* gosmet power at 0.6 V input
.param vin=0.6 word=128 release=200n

* RUN LENGTH AND STEP
* the settling period and five or more measured ones at typical
.param run_step=4n run_stop=12.5u
.csparam run_step={run_step}
.csparam run_stop={run_stop}

.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd) i(vdd)
tran $&run_step $&run_stop
write power.raw v(out) v(vin_source) v(vdd) i(vdd)
.endc
.end
