* gosmet start-up: first full period after VINIT release, at {vin}
.param word=128 release=200n

* RUN LENGTH AND STEP
* The run ends 2.6 nominal periods after release, so a first period late beyond the row's two periods
* is still measured. The step is a fixed share of the nominal period, with a ceiling.
.param run_periods=2.6 run_points=2500 step_ceiling=16n
.csparam run_periods={run_periods}
.csparam run_points={run_points}
.csparam step_ceiling={step_ceiling}

.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd)
op
let stop = 0.2u + run_periods * 1.2u / v(vin_source)
let step = min(stop / run_points, step_ceiling)
set tstop = $&stop
set tstep = $&step
destroy all
tran $tstep $tstop
write startup.raw v(out) v(vin_source) v(vdd)
.endc
.end
