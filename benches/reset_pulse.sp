* gosmet reset pulse: least VINIT width during a charging ramp while the part runs, at {vin}
.param word=128 release=200n
.csparam supply={vdd} input={vin} release={release}
.include $ROOT/circuits/vtoi.spice
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/gosmet.spice
.include $ROOT/benches/fixture.spice

* PULSE SEARCH
* A first run finds the third rising edge after the first release. Every later run asserts VINIT 0.3 of
* a period after that edge, in the charging ramp, and passes where the first full period after the pulse
* ends within two nominal periods of its release.
* The search runs from 10 us down and stops at its first failure, because the pass is not monotonic in
* the width. A pulse too short to pull VCAP down to VL lets the low pair trip and arm its path at once,
* while a longer one leaves the path to arm on its 12 nA source, so 0.2 us can pass where 0.5 us fails.
* The 0.2 us pulse runs first and for five nominal periods, so that its figure is printed wherever it
* lands; every other run stops 5% past the limit. The post measures each run again from its raw file and
* fails unless the runs form exactly this search.
* A step of 4 ns at 0.6 V moved no ratio by more than 0.002 against 2 ns (tt).
.control
save v(out) v(vdd) v(vinit) v(vin_source)
let nominal = 1.2u/input
let step = min(nominal/500, 16n)
let half = supply/2
let release_end = release + 1n
set tstep = $&step

* RUNNING PART
let stop = release + 3.3*nominal
let before = release - 20n
tran $tstep $&stop 0 $tstep
meas tran second when v(out)=$&half rise=2 td=$&before
meas tran third when v(out)=$&half rise=3 td=$&before
let assert_time = third + 0.3*(third - second)
set assert = $&assert_time
destroy all

* WIDTHS
set passed = 1
foreach width 0.2u 10u 5u 3u 2u 1u 0.5u
  if $passed = 1
    let rise_end = $assert + 1n
    let fall = $assert + $width
    let fall_end = fall + 1n
    alter @vvinit[pwl] = [ 0 $&supply $&release $&supply $&release_end 0 $assert 0 $&rise_end $&supply $&fall $&supply $&fall_end 0 ]
    let periods = 2.1
    if $width = 0.2u
      let periods = 5
    end
    let stop = fall_end + periods*nominal
    tran $tstep $&stop 0 $tstep
    write width{$width}.raw v(out) v(vdd) v(vinit) v(vin_source)
    let tend = 0
    let before = fall - 20n
    meas tran tend when v(out)=$&half rise=2 td=$&before
    if $width <> 0.2u
      if tend = 0
        set passed = 0
      end
      if tend - fall_end > 2*nominal
        set passed = 0
      end
    end
    destroy all
  end
end
.endc
.end
