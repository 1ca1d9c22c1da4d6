* gosmet linearity: ten inputs from 0.05 to 0.6 V with the nominal trim code
.param vin=0.05 word=128 release=200n
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

.control
save v(out) v(vin_source) v(vdd)
foreach input 0.05 0.1111 0.1722 0.2333 0.2944 0.3556 0.4167 0.4778 0.5389 0.6
  alterparam vin = $input
  reset
  * one settling period and at least three measured at slow corners, 2 us at 0.6 V
  let stop = 0.2u + 6.2 * 1.2u / $input
  * at most 4 ns a step, or a trip of the latch can be stepped over at 0.05 V
  let step = min(stop / 11000, 4n)
  tran $&step $&stop
  write vin{$input}.raw v(out) v(vin_source) v(vdd)
  destroy all
end
.endc
.end
