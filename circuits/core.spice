* Gosmet oscillating core: timing capacitor, charge and discharge, window comparator

.subckt gosmet_core VDD VSS VH VL VINIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 OUT
+ PGATE NGATE NB NC PB PC

* CHARGING OUTPUT
* two copies of the mirror's input stack give 2 Iin, always on
* The mirror devices are sized with the mirror's input stack; see the mirror's netlist for W, L and area.
xp_chg0  chg0 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18  ; mirror device, as xp_in
xp_chgc0 VCAP PGATE chg0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58     ; self-cascode top
xp_chg1  chg1 PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18  ; mirror device, as xp_in
xp_chgc1 VCAP PGATE chg1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58     ; self-cascode top

* DISCHARGING SINK
* four copies of the sink reference give 4 Iin into SINK
* The sink devices are sized with the sink reference; see the mirror's netlist.
xn_sinkc0 SINK NGATE sink0 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; self-cascode top
xn_sink0  sink0 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58           ; sink device, as xn_ref
xn_sinkc1 SINK NGATE sink1 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; copy of xn_sinkc0
xn_sink1  sink1 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58           ; copy of xn_sink0
xn_sinkc2 SINK NGATE sink2 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; copy of xn_sinkc0
xn_sink2  sink2 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58           ; copy of xn_sink0
xn_sinkc3 SINK NGATE sink3 VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         ; copy of xn_sinkc0
xn_sink3  sink3 NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58           ; copy of xn_sink0

* STEERING
* The sink never stops: while charging it is steered to VDD, so its cascode node does not
* collapse and the discharge starts at full current.
xn_dis  SINK CHGB VCAP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            ; 4 uA at full scale drops under 10 mV
xn_park SINK CHG VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; same as xn_dis, so SINK sees one load

* RESET CLAMP
* holds VCAP at VL while VINIT is high
xn_clamp VCAP VINIT VL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; 2 Iin through it moves VCAP under 1 mV

* TIMING CAPACITOR
* The comparator sees VCAP, which leads the capacitor's own voltage by I Rc, so each crossing comes Rc C
* early. 4 Rc C takes back most of the 2 (tdH + tdL) delay term of the extracted core at every corner.
* Rc is high_po, whose model is linear. The kit's xhigh_po body has a voltage term that turns its resistance
* negative some tens of volts across it; a Newton step at a trip landed there on a mismatch sample and VTOP ran
* to hundreds of volts. Rc no longer shares R's poly; a 5% shift of Rc against R moves the trim's slope
* ratio by about 0.13%, estimated from T = R C (VH - VL) / VIN - 4 Rc C at C(64), not simulated.
xrc VCAP VTOP VSS sky130_fd_pr__res_high_po w=0.35 l=16.6      ; 17.5 kohm, Rc C of about 70 ns at C(64)
xcap VDD VSS VTOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 gosmet_trimcap

* WINDOW COMPARATOR
xcomp VDD VSS VCAP VH VL VINIT NB NC PB PC CHG CHGB OUT gosmet_comparator
.ends gosmet_core
