* gosmet linearity: ten inputs from 0.05 to 0.6 V with the nominal trim code
.param vin=0.05 word=128 release=200n

* RUN LENGTHS AND STEPS
* Each run holds the settling period and three measured ones at slow_cold, in nominal periods. The step
* follows the period up to 8 ns. At fast_hot the middle inputs then read up to 0.9% fast, nearly as a
* gain error, and the row's figure moved 0.04% FS.
.param run_periods=6 run_points=4500 step_ceiling=8n
.csparam run_periods={run_periods}
.csparam run_points={run_points}
.csparam step_ceiling={step_ceiling}

.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd)
foreach input 0.05 0.1111 0.1722 0.2333 0.2944 0.3556 0.4167 0.4778 0.5389 0.6
  alterparam vin = $input
  reset
  let stop = 0.2u + run_periods * 1.2u / $input
  let step = min(stop / run_points, step_ceiling)
  tran $&step $&stop
  write vin{$input}.raw v(out) v(vin_source) v(vdd)
  destroy all
end
.endc
.end
