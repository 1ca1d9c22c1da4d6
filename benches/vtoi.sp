* Gosmet V-to-I sweep with mirror and core output loads

.include $ROOT/circuits/vtoi.spice

vdd vdd 0 {vdd}
ibias vdd nb 1u
rbias vdd nb 100meg
vin source 0 0.05
rin source in 10k
xbias vdd 0 nb nc pb pc gosmet_bias
xvtoi vdd 0 in top top drain nb nc pb gosmet_vtoi
viin mirror drain 0
xmirror vdd 0 mirror ngate nb pb 0 gosmet_mirror

* CHARGING OUTPUT COPY
xp_ch1 ch1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xp_cc1 chout mirror ch1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_ch2 ch2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xp_cc2 chout mirror ch2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
vcharge chout 0 0.65

* SINK OUTPUT COPY
xn_sc1 sink ngate sm1 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_s1 sm1 ngate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_sc2 sink ngate sm2 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_s2 sm2 ngate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_sc3 sink ngate sm3 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_s3 sm3 ngate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_sc4 sink ngate sm4 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn_s4 sm4 ngate 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsink sinkout sink 0
vsinkbias sinkout 0 0.65

.control
save in top drain mirror ngate xvtoi.gate i(viin) i(vcharge) i(vsink) i(vdd)
foreach level 0.05 0.1 0.2 0.3 0.45 0.6
  alter vin dc = $level
  op
  let iin = i(viin)
  let charge_ratio = i(vcharge)/iin
  let sink_ratio = i(vsink)/iin
  let mismatch_pct = 100*(i(vsink) - 2*i(vcharge))/i(vcharge)
  let balance = (i(vsink) - i(vcharge))/i(vcharge)
  let millivolts = 1000*$level
  echo "charge_ratio_$&millivolts = $&charge_ratio"
  echo "sink_ratio_$&millivolts = $&sink_ratio"
  echo "mismatch_pct_$&millivolts = $&mismatch_pct"

  * RATIO CHANGES OVER THE RANGE
  * Vectors live in the plot of their own operating point, so the 0.05 V ratios are carried as variables.
  if $level = 0.05
    set charge_low = "$&charge_ratio"
    set sink_low = "$&sink_ratio"
    set balance_low = "$&balance"
  end
  if $level = 0.6
    let charge_change_pct = 100*(charge_ratio/$charge_low - 1)
    let sink_change_pct = 100*(sink_ratio/$sink_low - 1)
    let balance_change_pct = 100*(balance/$balance_low - 1)
    echo "charge_ratio_change_pct = $&charge_change_pct"
    echo "sink_ratio_change_pct = $&sink_change_pct"
    echo "balance_change_pct = $&balance_change_pct"
  end

  * ENDS OF THE RANGE
  if $level = 0.05 or $level = 0.6
    let offset_mv = 1000*(v(top) - v(in))
    let resistor_kohm = v(top)/iin/1e3
    let supply_ua = 1e6*(-i(vdd) - i(vcharge))
    let follower_vds = v(drain) - v(top)
    echo "follower_gate_v_$&millivolts = $&v(xvtoi.gate)"
    echo "follower_vds_v_$&millivolts = $&follower_vds"
    echo "offset_mv_$&millivolts = $&offset_mv"
    echo "resistor_kohm_$&millivolts = $&resistor_kohm"
    echo "supply_ua_$&millivolts = $&supply_ua"

    * OTA SUPPLY
    let ota_ua = 0
    foreach device xp_tail1 xp_tail2 xp_sref xp_loada xp_loadb xp_pcas
      set path = m.xvtoi.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt
      let ota_ua = ota_ua + 1e6*abs(@{$path}[id])
    end
    echo "ota_supply_ua_$&millivolts = $&ota_ua"

    * FOLDING SINKS OVER THE TAIL
    * With no excess the INP device runs into triode against its sink, the load mirror turns off and the
    * loop stops regulating. A sample stuck there reads about zero.
    let tail_na = 1e9*(abs(@m.xvtoi.xota.xp_tail1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xvtoi.xota.xp_tail2.msky130_fd_pr__pfet_01v8_lvt[id]))
    let sinks_na = 1e9*(abs(@m.xvtoi.xota.xn_sinka.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xvtoi.xota.xn_sinkb.msky130_fd_pr__nfet_01v8[id]))
    let excess_pct = 100*(sinks_na - tail_na)/tail_na
    echo "fold_excess_pct_$&millivolts = $&excess_pct"

    * OTA SATURATION MARGINS
    * The lower device of each series pair runs in its linear region as part of one long device, and is left out.
    let worst = 1e4
    set worst_device = none
    foreach device xp_tail1 xp_tail2 xp_inp xp_inn xp_sref xp_loada xp_loadb xp_pcasa xp_pcasb
      set path = m.xvtoi.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt
      let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
      echo "margin_mv_{$device}_$&millivolts = $&margin"
      if margin < worst
        let worst = margin
        set worst_device = $device
      end
    end
    foreach device xn_sinka xn_sinkb xn_pcas
      set path = m.xvtoi.xota.{$device}.msky130_fd_pr__nfet_01v8
      let margin = 1000*(@{$path}[vds] - @{$path}[vdsat])
      echo "margin_mv_{$device}_$&millivolts = $&margin"
      if margin < worst
        let worst = margin
        set worst_device = $device
      end
    end
    foreach device xn_casa xn_casb
      set path = m.xvtoi.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt
      let margin = 1000*(@{$path}[vds] - @{$path}[vdsat])
      echo "margin_mv_{$device}_$&millivolts = $&margin"
      if margin < worst
        let worst = margin
        set worst_device = $device
      end
    end
    echo "ota_margin_min_mv_$&millivolts = $&worst"
    echo "smallest OTA margin at $level V in: $worst_device"

    * FOLLOWER AND MIRROR MARGINS
    let follower_margin = 1000*(@m.xvtoi.xn_follow.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvtoi.xn_follow.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "margin_mv_follower_$&millivolts = $&follower_margin"
    let worst = 1e4
    set worst_device = none
    foreach device xp_in xp_incas xp_copy xp_copycas
      set path = m.xmirror.{$device}.msky130_fd_pr__pfet_01v8_lvt
      let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
      echo "margin_mv_{$device}_$&millivolts = $&margin"
      if margin < worst
        let worst = margin
        set worst_device = $device
      end
    end
    * The lower NMOS device sits at about its saturation voltage under a cascode of 16 times its W/L,
    * so the stack's margin is its cascode's. Its own margin is printed as well.
    let ref_margin = 1000*(@m.xmirror.xn_ref.msky130_fd_pr__nfet_01v8[vds] - @m.xmirror.xn_ref.msky130_fd_pr__nfet_01v8[vdsat])
    echo "margin_mv_xn_ref_$&millivolts = $&ref_margin"
    let margin = 1000*(@m.xmirror.xn_refcas.msky130_fd_pr__nfet_01v8[vds] - @m.xmirror.xn_refcas.msky130_fd_pr__nfet_01v8[vdsat])
    echo "margin_mv_xn_refcas_$&millivolts = $&margin"
    if margin < worst
      let worst = margin
      set worst_device = xn_refcas
    end
    echo "mirror_margin_min_mv_$&millivolts = $&worst"
    echo "smallest mirror margin at $level V in: $worst_device"

    * OUTPUT COPIES AT THE RAMP ENDS
    * VCAP runs from about 0.35 V to 0.95 V with overshoot, so the charging copy is checked at the top and the sink at the bottom.
    set tag = "$&millivolts"
    alter vcharge dc = 0.95
    alter vsinkbias dc = 0.35
    op
    let worst = 1e4
    foreach device xp_ch1 xp_cc1
      set path = m.{$device}.msky130_fd_pr__pfet_01v8_lvt
      let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
      if margin < worst
        let worst = margin
      end
    end
    echo "charge_margin_min_mv_$tag = $&worst"
    * sink stack by its cascode, as above
    let worst = 1000*(@m.xn_sc1.msky130_fd_pr__nfet_01v8[vds] - @m.xn_sc1.msky130_fd_pr__nfet_01v8[vdsat])
    echo "sink_margin_min_mv_$tag = $&worst"
    alter vcharge dc = 0.65
    alter vsinkbias dc = 0.65
  end
end
.endc
.end
