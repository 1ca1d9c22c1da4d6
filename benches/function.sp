* gosmet function: frequency at 0.6 V and 0.05 V with the nominal trim code
.param vin=0.6 word=128 release=200n

* RUN LENGTHS AND STEPS
* Each run holds the settling period and three measured ones at slow_cold, with about a fifth to spare: the
* runs end 1.22 (0.6 V) and 1.25 (0.05 V) times the time of the last rising edge counted (.ci/run, commit 3a37e24).
* The 0.05 V run steps at most 8 ns, which moved no frequency by more than 0.2% against 4 ns.
.param full_step=3n full_stop=12.5u low_step=8n low_stop=150u
.csparam full_step={full_step}
.csparam full_stop={full_stop}
.csparam low_step={low_step}
.csparam low_stop={low_stop}

.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd)
tran $&full_step $&full_stop
write full_scale.raw v(out) v(vin_source) v(vdd)
destroy all

alterparam vin = 0.05
reset
tran $&low_step $&low_stop
write low_end.raw v(out) v(vin_source) v(vdd)
.endc
.end
