* gosmet start-up: first full period after VINIT release, at {vin}
.param word=128 release=200n
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd)
op
let stop = 0.2u + 3.5 * 1.2u / v(vin_source)
let step = min(stop / 8000, 4n)
set tstop = $&stop
set tstep = $&step
destroy all
tran $tstep $tstop
write startup.raw v(out) v(vin_source) v(vdd)
.endc
.end
