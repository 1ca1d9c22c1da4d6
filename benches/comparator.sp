* gosmet comparator delays on a switched-current ramp
.param cbench = 3.6p

* SUPPLIES
* bias, loads and the VINIT driver sit on their own source so that i(vdd) is the comparator alone
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
ibias vaux nb 1u
rbias vaux nb 100meg
xbias vaux 0 nb nc pb pc gosmet_bias

* THRESHOLDS
vvh vhsource 0 {vh}
rvh vhsource vh 10k
vvl vlsource 0 {vl}
rvl vlsource vl 10k

* RESET
* the unit pulse is scaled by the supply so that alter of the supplies moves VINIT too
vinitunit initunit 0 pwl(0 1 1u 1 1.001u 0)
binit initsource 0 v = v(initunit)*v(vaux)
rinit initsource vinit 1k

* TIMING CAPACITOR AND RAMP
* The ramp current follows CHG as the core's steered sink does, at the slope in V/us held by vslope.
* The switch stands in for the core's VINIT clamp.
cvcap vcap 0 {cbench}
vslope slope 0 0.5
bramp 0 vcap i = {cbench}*1e6*v(slope)*(v(chg)-v(chgb))/v(vdd)
vclamp clampsource 0 {vl}
sclamp vcap clampsource vinit 0 clampswitch
.model clampswitch sw vt=0.8 vh=0.1 ron=1k roff=1e12

* DEVICE UNDER TEST
xdut vdd 0 vcap vh vl vinit nb nc pb pc chg chgb out gosmet_comparator

* LOADS
xload out 0 0 vaux vaux outb sky130_fd_sc_hd__inv_2
cwire out 0 20f  $ estimated wire to the counter input
cchg chg 0 10f   $ steering gate in the core
cchgb chgb 0 10f $ steering gate in the core

.control
save vdd vcap out chg chgb vh vl vdd#branch
compose slopes values 0.5 0.25 0.042 0.5 0.5
compose supplies values 0 0 0 1.62 1.98
let case = 0

foreach tag fs mid low fs_1v62 fs_1v98
  let slope = slopes[case]
  alter vslope dc = $&slope
  if supplies[case] > 0
    let supply = supplies[case]
    alter vdd dc = $&supply
    alter vaux dc = $&supply
  end
  let period = 1e-6/slope
  let tstop = 1e-6 + 1.7*period
  let tmax = 1e-9*sqrt(0.5/slope)
  tran 0.2n $&tstop 0 $&tmax

  * EDGES AFTER RELEASE
  let vmid = 0.5*v(vdd)[0]
  let vhigh = mean(v(vh))
  let vlow = mean(v(vl))
  meas tran tr1 when v(out)=$&vmid rise=1
  meas tran tf1 when v(out)=$&vmid fall=1
  meas tran tr2 when v(out)=$&vmid rise=2

  * DELAYS ON THE SECOND RAMP TO EACH THRESHOLD
  * The crossing is extrapolated from the ramp 20 to 100 mV inside the window, so an early trip reads as a negative delay instead of a failed measure.
  let lowfar = vlow + 0.1
  let lownear = vlow + 0.02
  meas tran tlowfar when v(vcap)=$&lowfar fall=1 td=$&tf1
  meas tran tlownear when v(vcap)=$&lownear fall=1 td=$&tf1
  meas tran toutrise when v(out)=$&vmid rise=1 td=$&tf1
  let tdl_ns = 1e9*(toutrise - tlownear - 0.25*(tlownear - tlowfar))
  let highfar = vhigh - 0.1
  let highnear = vhigh - 0.02
  meas tran thighfar when v(vcap)=$&highfar rise=1 td=$&tr2
  meas tran thighnear when v(vcap)=$&highnear rise=1 td=$&tr2
  meas tran toutfall when v(out)=$&vmid fall=1 td=$&tr2
  let tdh_ns = 1e9*(toutfall - thighnear - 0.25*(thighnear - thighfar))
  echo "tdh_{$tag}_ns = $&tdh_ns"
  echo "tdl_{$tag}_ns = $&tdl_ns"

  if case = 0
    * OVERSHOOT
    meas tran vtop max v(vcap) from=$&tr2 to=$&tstop
    meas tran vbottom min v(vcap) from=$&tf1 to=$&tr2
    let over_vh_mv = (vtop - vhigh)*1e3
    let over_vl_mv = (vlow - vbottom)*1e3
    echo "overshoot_vh_mv = $&over_vh_mv"
    echo "overshoot_vl_mv = $&over_vl_mv"

    * SUPPLY CURRENT OVER ONE PERIOD
    meas tran isupply avg i(vdd) from=$&tr1 to=$&tr2
    let isupply_ua = -isupply*1e6
    echo "isupply_fs_ua = $&isupply_ua"

    * VCAP LOAD FROM THE RAMP SLOPE
    * The bench current is exactly cbench times the slope, so a slower ramp is the comparator's own load.
    meas tran tchg1 when v(vcap)=0.5 rise=1 td=$&tr2
    meas tran tchg2 when v(vcap)=0.8 rise=1 td=$&tr2
    meas tran tdis1 when v(vcap)=0.8 fall=1 td=$&tf1
    meas tran tdis2 when v(vcap)=0.5 fall=1 td=$&tf1
    let ctiming = @cvcap[capacitance]
    let ramp = 1e6*slope*ctiming
    let cin_charge_ff = (ramp*(tchg2 - tchg1)/0.3 - ctiming)*1e15
    let cin_discharge_ff = (ramp*(tdis2 - tdis1)/0.3 - ctiming)*1e15
    echo "vcap_cin_charge_ff = $&cin_charge_ff"
    echo "vcap_cin_discharge_ff = $&cin_discharge_ff"

    * OUT BETWEEN EDGES
    * A glitch at the hand-over between the pairs would show here as a dip away from the rail.
    let highstart = tr1 + 20e-9
    let highend = tf1 - 20e-9
    let lowstart = tf1 + 20e-9
    let lowend = tr2 - 20e-9
    meas tran outhighmin min v(out) from=$&highstart to=$&highend
    meas tran outlowmax max v(out) from=$&lowstart to=$&lowend
    echo "out_high_min_v = $&outhighmin"
    echo "out_low_max_v = $&outlowmax"

    * RESET AND FIRST RAMP
    meas tran outinit max v(out) from=10n to=0.99u
    meas tran vstart min v(vcap) from=1u to=$&tr1
    let first_ramp_start_mv = (vstart - vlow)*1e3
    let first_rise_ns = (tr1 - 1e-6)*1e9
    echo "out_init_max_v = $&outinit"
    echo "first_ramp_start_mv = $&first_ramp_start_mv"
    echo "first_rise_ns = $&first_rise_ns"
  end

  * SUPPLY SHIFT
  * Vectors live in their own plot, so the 1.62 V delays are carried over as variables.
  if case = 3
    set tdh_low_supply = "$&tdh_ns"
    set tdl_low_supply = "$&tdl_ns"
  end
  if case = 4
    let tdh_base = min(tdh_ns, $tdh_low_supply)
    let tdl_base = min(tdl_ns, $tdl_low_supply)
    let tdh_shift_pct = 100*abs(tdh_ns - $tdh_low_supply)/tdh_base
    let tdl_shift_pct = 100*abs(tdl_ns - $tdl_low_supply)/tdl_base
    echo "tdh_supply_shift_pct = $&tdh_shift_pct"
    echo "tdl_supply_shift_pct = $&tdl_shift_pct"
  end
  let case = case + 1
end
.endc
.end
