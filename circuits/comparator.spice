.subckt gosmet_comparator VDD VSS VCAP VH VL VINIT NB NC PB PC CHG CHGB OUT

* HIGH THRESHOLD PAIR
* enabled while charging
xn_hen   ntail charging VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable, a few mV at 1 uA
xn_htail ncom NB ntail VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one NB unit, 1 uA
xn_hcap  hcap VCAP ncom VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps 0.35 V on the tail at VH
xn_href  href VH ncom VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xn_hcap
xp_hcapd hcap hcap VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gates for a fast mirror pole
xp_hcapo hightrip hcap VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1, low drain load on hightrip
xp_hrefd href href VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xp_hcapd
xp_hrefo hfold href VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
xn_hfold hfold hfold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gates for a fast mirror pole
xn_hsink hightrip hfold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1, low drain load on hightrip
xn_hoff  hightrip discharging VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, only holds hightrip low

* LOW THRESHOLD PAIR
* enabled while discharging
* The NMOS mirrors are cascoded because the fold sits near VDD, where their drain voltage would move the trip point with the supply.
xp_len   ptail charging VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable, a few mV at 1 uA
xp_ltail pcas ltailg ptail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PB unit size, 1 uA from the local rail
xp_lcasc pcom PC pcas VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PC cascode at tail density, flat current over the supply
xp_lcap  lcap VCAP pcom VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ well on VDD, tail keeps 0.67 V at VL
xp_lref  lref VL pcom VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xp_lcap
xn_lcapc lcap NC lcapx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NC unit density, holds lcapx at 0.2 V
xn_lcapd lcapx lcap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gates for a fast mirror pole
xn_lcapo lfoldx lcap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
xn_lcapk lfold NC lfoldx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xn_lcapc
xn_lrefc lref NC lrefx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xn_lcapc
xn_lrefd lrefx lref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xn_lcapd
xn_lrefo lowtripx lref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1:1
xn_lrefk lowtrip NC lowtripx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xn_lcapc, low drain load on lowtrip
xp_lfold lfold lfold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L=2 against the drain-voltage gain of xp_lsrc
xp_lsrc  lowtrip lfold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:1, sits 1.4 V below its diode's drain at the trip point
xn_loff  lowtrip charging VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, only holds lowtrip low

* LOW TRIP SENSE
* LOWTRIP rises when VCAP falls below VL and is sensed against VSS, as HIGHTRIP is. A PMOS against
* VDD trips on a 0.2 V swing at fast_hot and leaks into the state node well before VL.
xn_lsense lowset lowtrip VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xn_trip
xp_lsetb  lowset PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter PB unit holds LOWSET at VDD

* LOW PAIR TAIL RAIL
* The PB rail gains about 5% from 1.62 to 1.98 V, so the tail is mirrored from a cascoded NB copy instead.
* The copy runs only while discharging. Its rail settles in about 40 ns at typical, well inside the shortest ramp.
xn_lben  lbiass discharging VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable, a few mV at 0.5 uA
xn_lbias lbiasx NB lbiass VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half NB unit, 0.5 uA
xn_lbiasc ltailg NC lbiasx VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ NC unit density
xp_lbiasd ltailg ltailg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1:2 into the tail, PB unit density

* STATE LATCH
* Each trip node is sensed by one device against its own rail, so the decision point does not move with VDD.
xn_trip  state hightrip VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt trips on a short swing of hightrip
xp_trip  state lowset rblock VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ standard Vth, since an lvt one leaks past the keeper at fast_hot; LOWSET swings rail to rail
xp_block rblock VINIT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens the set-high path during VINIT
xn_init  state VINIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ overrides the 0.25 uA keeper
xp_keepb keepp PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter PB unit limits the keeper
xp_keep  state stateb keepp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, standard Vth for low leakage at fast_hot
xn_keep  state stateb keepn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xn_keepb keepn NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ quarter NB unit limits the keeper
* The trip device lets go as soon as VCAP turns around, about 10 ns after the decision, and the
* limited keeper alone can leave the state near mid-rail at fast_hot. CHARGE follows the state
* two inverters later and kicks it the rest of the way through this capacitor.
xc_kick  charge state sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                            $ 9 fF against an estimated 8 fF on the state node
xp_inv   stateb state VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives three inverters
xn_inv   stateb state VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* STEERING OUTPUTS
* internal copies switch the pairs
xp_chg   charge stateb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives CHGB and the hand-over delay
xn_chg   charge stateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xp_chgo  CHG stateb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ about 10 fF of steering gate
xn_chgo  CHG stateb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ about 10 fF of steering gate
xp_chgb  CHGB charge VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ about 10 fF of steering gate
xn_chgb  CHGB charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ about 10 fF of steering gate

* HAND-OVER DELAY
* The pairs are swapped some 40 ns (estimated) after the state changes, once the latch has fully switched,
* so an idle clamp never pulls on a trip node while the latch is still deciding. The delay is
* outside the timing path, since CHG and OUT come from the fast side.
xp_hos   handoverp PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter PB unit, 0.25 uA
xp_ho    handover charge handoverp VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xn_ho    handover charge handovern VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xn_hos   handovern NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ quarter NB unit, 0.25 uA
xc_ho    handover VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                          $ 9 fF, 0.25 uA slews it to mid-rail in about 40 ns by hand estimate
xp_chgl  charging handover VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the enables
xn_chgl  charging handover VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
xp_disl  discharging charging VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives the idle clamps
xn_disl  discharging charging VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum

* OUTPUT INVERTER
xp_out   OUT stateb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inv_2 input and 20 fF of wire
xn_out   OUT stateb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inv_2 input and 20 fF of wire
.ends gosmet_comparator
