* gosmet supply: frequency at 0.3 V input at 1.62, 1.8 and 1.98 V
.param vin=0.3 word=128 release=200n supply=1.62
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
  tran 2n 25u
  write supply{$level}.raw v(out) v(vin_source) v(vdd)
  destroy all
end
.endc
.end
