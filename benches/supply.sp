* gosmet supply: frequency at 0.3 V input at 1.62, 1.8 and 1.98 V
.param vin=0.3 word=128 release=200n supply=1.62

* RUN LENGTH AND STEP
* The run holds the settling period and three measured ones at slow_cold. A step of 3.5 ns moved the
* shift at fast_hot from 0.49% to 0.27%, because the period at 1.98 V read 0.25% short there.
.param run_step=2.5n run_stop=24u
.csparam run_step={run_step}
.csparam run_stop={run_stop}

.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

* The bench sets its own three supplies, so the corner's supply is not used.
.control
save v(out) v(vin_source) v(vdd)
foreach level 1.62 1.8 1.98
  alterparam vdd = $level
  reset
  tran $&run_step $&run_stop
  write supply{$level}.raw v(out) v(vin_source) v(vdd)
  destroy all
end
.endc
.end
