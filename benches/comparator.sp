* gosmet comparator delays on a switched-current ramp
.include $ROOT/circuits/comparator.spice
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
* More Newton iterations for the operating points: at sf_hot_1v98 the point at 1.98 V, taken after the run at
* 1.62 V, ran out of source-stepping iterations with the default limits and failed.
option itl1=1000 itl6=1000
save vdd vcap out chg chgb vh vl vdd#branch
save xdut.x xdut.y1 xdut.tn xdut.ahd xdut.ald
save xdut.pbias xdut.ntail xdut.ncom xdut.f1 xdut.f2 xdut.ptail xdut.pcom xdut.z1 xdut.z2 xdut.tbs1 xdut.tbs2
save xdut.vg xdut.scom xdut.sdx xdut.sd xdut.soc xdut.sn xdut.sna xdut.snb xdut.rn xdut.rna xdut.ahs xdut.als xdut.ahl xdut.all
save xdut.q xdut.qm xdut.qb xdut.qbm xdut.qbn xdut.initb
save @m.xdut.xn_htail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xp_ltail.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xp_ta1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp_ta2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xp_tb1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp_tb2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xp_ta1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xp_ta2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xp_tb1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xp_tb2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xp_pbias.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp_lkr.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp_lkx.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xp_sd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp_so.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xp_sload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp_rload.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xp_ahsrc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xp_alsrc.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xp_qs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xp_qf.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xp_qbr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xp_qbf.msky130_fd_pr__pfet_01v8[id] @m.xdut.xp_qbi.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xp_init.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xp_chg.msky130_fd_pr__pfet_01v8[id] @m.xdut.xp_chgb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xp_out.msky130_fd_pr__pfet_01v8[id]
compose slopes values 0.5 0.25 0.042 0.5 0.5 0.142
compose supplies values 0 0 0 1.62 1.98 0
let case = 0

foreach tag fs mid low fs_1v62 fs_1v98 in017
  let slope = slopes[case]
  alter vslope dc = $&slope
  if supplies[case] > 0
    let supply = supplies[case]
    alter vdd dc = $&supply
    alter vaux dc = $&supply
  end
  if case = 5
    alter vdd dc = $vdd_corner
    alter vaux dc = $vdd_corner
  end
  let period = 1e-6/slope
  * The comparator's own gate load slows the ramp by up to 10%, so the window runs past two periods.
  let tstop = 1e-6 + 2.2*period
  if case = 5
    let tstop = 1e-6 + 4.6*period
  end
  let tmax = 0.5e-9*sqrt(0.5/slope)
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
  if case < 5
    echo "tdh_{$tag}_ns = $&tdh_ns"
    echo "tdl_{$tag}_ns = $&tdl_ns"
  end

  * TRIP OVERDRIVE
  * The ramp's excess beyond the threshold when OUT switches. A fixed trip offset gives the same excess at every slope.
  if case < 3
    let trip_h_mv = slope*tdh_ns
    let trip_l_mv = slope*tdl_ns
    echo "trip_h_{$tag}_mv = $&trip_h_mv"
    echo "trip_l_{$tag}_mv = $&trip_l_mv"
  end

  * HAND-OVER MARGIN
  * After a high trip the low pair is enabled and X must fall back under Y1 before the low arm node unblocks the
  * set path at 0.35 V, a level well under the threshold of the arm device at every corner. The margin is the time
  * from X last falling through 30 mV under Y1 to that unblock, and the same after a low trip for the reset path.
  let xy = v(xdut.x) - v(xdut.y1)
  if case = 0
    let tf1early = tf1 - 50e-9
    let tr2early = tr2 - 50e-9
    meas tran tunblockl when v(xdut.ald)=0.35 rise=1 td=$&tf1
    meas tran tsettlel when xy=-0.03 fall=last from=$&tf1early to=$&tunblockl
    meas tran tunblockh when v(xdut.ahd)=0.35 rise=1 td=$&tr2
    meas tran tsettleh when xy=-0.03 fall=last from=$&tr2early to=$&tunblockh
    let margin_l_ns = 1e9*(tunblockl - tsettlel)
    let margin_h_ns = 1e9*(tunblockh - tsettleh)
    echo "handover_margin_l_ns = $&margin_l_ns"
    echo "handover_margin_h_ns = $&margin_h_ns"
    * the sense output must also be back near VSS when the path unblocks
    meas tran tnatl find v(xdut.tn) at=$&tunblockl
    meas tran tnath find v(xdut.tn) at=$&tunblockh
    echo "tn_at_unblock_l_v = $&tnatl"
    echo "tn_at_unblock_h_v = $&tnath"
  end

  * T-SOURCE HEADROOM
  * Source-drain voltage above saturation of the T sources over one full-scale period, at the corner's supply and
  * at 1.62 V. TB counts only while its switch is on.
  let fullscale = (case eq 0) + (case eq 3)
  if fullscale > 0
    let charging = v(xdut.q) gt vmid
    let headroom_ta1 = 1e3*(v(vdd) - v(xdut.f1) - abs(@m.xdut.xp_ta1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let headroom_ta2 = 1e3*(v(vdd) - v(xdut.f2) - abs(@m.xdut.xp_ta2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let headroom_tb1 = 1e3*(v(xdut.tbs1) - v(xdut.f1) - abs(@m.xdut.xp_tb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])) + 1e4*(1 - charging)
    let headroom_tb2 = 1e3*(v(xdut.tbs2) - v(xdut.f2) - abs(@m.xdut.xp_tb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])) + 1e4*(1 - charging)
    meas tran hta1 min headroom_ta1 from=$&tr1 to=$&tr2
    meas tran hta2 min headroom_ta2 from=$&tr1 to=$&tr2
    meas tran htb1 min headroom_tb1 from=$&tr1 to=$&tr2
    meas tran htb2 min headroom_tb2 from=$&tr1 to=$&tr2
    let headroom_mv = min(min(hta1, hta2), min(htb1, htb2))
    echo "tsource_margin_{$tag}_mv = $&headroom_mv"
  end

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

    * SUPPLY CURRENT BY BRANCH
    * Each branch is the mean VDD current of its PMOS over the same period. The high pair's tail flows through
    * the summing stage's T sources while charging, so it is part of i_fold and printed again on its own.
    let fold = @m.xdut.xp_ta1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_ta2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_tb1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_tb2.msky130_fd_pr__pfet_01v8_lvt[id]
    let bias = @m.xdut.xp_pbias.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_lkr.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_lkx.msky130_fd_pr__pfet_01v8_lvt[id]
    let sense = @m.xdut.xp_sd.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_so.msky130_fd_pr__pfet_01v8_lvt[id]
    let latch = @m.xdut.xp_sload.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_rload.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_ahsrc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_alsrc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xp_qs.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp_qf.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp_qbr.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp_qbf.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp_qbi.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp_init.msky130_fd_pr__pfet_01v8[id]
    let invs = @m.xdut.xp_chg.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp_chgb.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xp_out.msky130_fd_pr__pfet_01v8[id]
    meas tran ifold avg fold from=$&tr1 to=$&tr2
    meas tran ihpair avg @m.xdut.xn_htail.msky130_fd_pr__nfet_01v8[id] from=$&tr1 to=$&tr2
    meas tran ilpair avg @m.xdut.xp_ltail.msky130_fd_pr__pfet_01v8_lvt[id] from=$&tr1 to=$&tr2
    meas tran ibias avg bias from=$&tr1 to=$&tr2
    meas tran isense avg sense from=$&tr1 to=$&tr2
    meas tran ilatch avg latch from=$&tr1 to=$&tr2
    meas tran iinvs avg invs from=$&tr1 to=$&tr2
    let i_fold_ua = 1e6*ifold
    let i_hpair_ua = 1e6*ihpair
    let i_lpair_ua = 1e6*abs(ilpair)
    let i_bias_ua = 1e6*ibias
    let i_sense_ua = 1e6*isense
    let i_latch_ua = 1e6*ilatch
    let i_inverters_ua = 1e6*iinvs
    let i_rest_ua = isupply_ua - i_fold_ua - i_lpair_ua - i_bias_ua - i_sense_ua - i_latch_ua - i_inverters_ua
    echo "i_fold_ua = $&i_fold_ua"
    echo "i_hpair_tail_ua = $&i_hpair_ua"
    echo "i_lpair_tail_ua = $&i_lpair_ua"
    echo "i_bias_ua = $&i_bias_ua"
    echo "i_sense_ua = $&i_sense_ua"
    echo "i_latch_ua = $&i_latch_ua"
    echo "i_inverters_ua = $&i_inverters_ua"
    echo "i_rest_ua = $&i_rest_ua"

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

    * INNER NODE EXTREMES
    * Every inner node over the whole run after release, against the rails of the corner's supply.
    let vddnow = v(vdd)[0]
    set vdd_corner = "$&vddnow"
    foreach node pbias ntail ncom f1 f2 ptail pcom z1 z2 tbs1 tbs2 y1 x vg scom sdx sd soc tn sn sna snb rn rna ahs ahd ahl als ald all q qm qb qbm qbn initb
      meas tran vnmax max v(xdut.$node) from=1u to=$&tstop
      meas tran vnmin min v(xdut.$node) from=1u to=$&tstop
      let over_mv = 1e3*(vnmax - vddnow)
      let under_mv = -1e3*vnmin
      echo "node_{$node}_above_vdd_mv = $&over_mv"
      echo "node_{$node}_below_vss_mv = $&under_mv"
    end
  end

  * SUPPLY SHIFT
  * Vectors live in their own plot, so the delays needed later are carried over as variables.
  if case = 1
    set tdh_mid = "$&tdh_ns"
    set tdl_mid = "$&tdl_ns"
  end
  if case = 2
    * TRIP OFFSET
    * td = t0 + Vos/S through the two slowest slopes, in mV and ns
    let kslope = 1/0.042 - 1/0.25
    let offset_h_mv = (tdh_ns - $tdh_mid)/kslope
    let offset_l_mv = (tdl_ns - $tdl_mid)/kslope
    let tdh_const_ns = $tdh_mid - offset_h_mv/0.25
    let tdl_const_ns = $tdl_mid - offset_l_mv/0.25
    echo "trip_offset_h_mv = $&offset_h_mv"
    echo "trip_offset_l_mv = $&offset_l_mv"
    echo "tdh_const_ns = $&tdh_const_ns"
    echo "tdl_const_ns = $&tdl_const_ns"
  end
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

  * LONG RUN AT 0.17 V IN
  * Four periods at 0.142 V/us, OUT checked between every pair of edges and the hand-over margin after each trip.
  if case = 5
    let k = 1
    let hmin = v(vdd)[0]
    let lmax = 0
    let mlmin = 1
    let mhmin = 1
    while k < 5
      meas tran ta when v(out)=$&vmid rise=$&k
      meas tran tb when v(out)=$&vmid fall=$&k
      let kn = k + 1
      meas tran tc when v(out)=$&vmid rise=$&kn
      let hs = ta + 20e-9
      let he = tb - 20e-9
      let ls = tb + 20e-9
      let le = tc - 20e-9
      meas tran hlo min v(out) from=$&hs to=$&he
      meas tran lhi max v(out) from=$&ls to=$&le
      let hmin = min(hmin, hlo)
      let lmax = max(lmax, lhi)
      let tbearly = tb - 50e-9
      let tcearly = tc - 50e-9
      meas tran tul when v(xdut.ald)=0.35 rise=1 td=$&tb
      meas tran tsl when xy=-0.03 fall=last from=$&tbearly to=$&tul
      meas tran tuh when v(xdut.ahd)=0.35 rise=1 td=$&tc
      meas tran tsh when xy=-0.03 fall=last from=$&tcearly to=$&tuh
      let mlmin = min(mlmin, tul - tsl)
      let mhmin = min(mhmin, tuh - tsh)
      let k = k + 1
    end
    let mlmin_ns = 1e9*mlmin
    let mhmin_ns = 1e9*mhmin
    echo "out_high_min_017_v = $&hmin"
    echo "out_low_max_017_v = $&lmax"
    echo "handover_margin_l_017_ns = $&mlmin_ns"
    echo "handover_margin_h_017_ns = $&mhmin_ns"
  end
  let case = case + 1
end
.endc
.end
