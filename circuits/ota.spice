* Gosmet OTA: PMOS-input folded cascode, compensated at its output

.subckt gosmet_ota VDD VSS INP INN OUT NB NC PB

* TAIL
* Two units of the sink rail's reference, so that the sinks keep their excess over the tail on every sample.
* At W=2 and W=1 L=2 the tail-to-rail ratio had 9% sigma, and about 3% of samples at ss lost the whole excess,
* which left the loop unregulated below 0.1 V in. L=8 carries about 40% less a square than L=2, hence W/L of 0.8.
xp_tail1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58    ; 52 um2 unit, 0.25 uA, ratio to the rail 2% sigma
xp_tail2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58    ; second unit, its own instance for its own mismatch draw

* INPUT PAIR
* The n-well is on VDD, not on TAIL. With the well on the source the pair sits too low at fast_hot and 0.05 V in.
* The pair sets most of the offset, 0.65 mV sigma by the kit's coefficient over 560 um2 (estimate).
xp_inp FOLDA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=4 ad=40.6 as=40.6 pd=280.58 ps=280.58    ; 560 um2, about 0.65 mV sigma
xp_inn FOLDB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=4 ad=40.6 as=40.6 pd=280.58 ps=280.58    ; matched to xp_inp

* FOLDING SINK RAIL
* The sinks mirror a PB copy, as the tail does, so the folded current (sink less half the tail) tracks
* over the corners. Sinks copied from NB carried less than the pair at fast_hot and starved the cascodes.
xp_sref SREF PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58      ; one tail unit, 0.25 uA
xn_sref SREF SREF SREFX VSS sky130_fd_pr__nfet_01v8 w=7.2 l=20 ad=2.088 as=2.088 pd=14.98 ps=14.98    ; the sinks' stack at 0.72 of their W, still in their width bin
xn_sref_low SREFX SREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=20 ad=2.088 as=2.088 pd=14.98 ps=14.98    ; matched to xn_sref

* FOLDING SINKS
* Each sink is two L=20 devices in series, the longest the models bin, for 400 um2 at 1.39 times the rail.
* The excess over the tail (about 37%) sets the folded current that the cascodes and loads carry. At 1.25 times
* the rail it was 24% with the unit tail, which cost 4 degrees of phase margin and 80 mV of PMOS cascode margin at fast_hot.
xn_sinka FOLDA SREF SINKA VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; upper half of a 400 um2 sink
xn_sinka_low SINKA SREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; lower half
xn_sinkb FOLDB SREF SINKB VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; matched to xn_sinka
xn_sinkb_low SINKB SREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; matched to xn_sinka_low

* NMOS CASCODES
* lvt cascodes on SREF hold the folding nodes near 0.2 V at every corner. With NC as their gate the
* output cascode kept only 31 mV at fast_hot and 0.05 V in, so NC is not used here.
xn_casa MIRA SREF FOLDA VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; lvt on SREF, keeps FOLDA near 0.2 V
xn_casb OUT SREF FOLDB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58    ; matched to xn_casa

* PMOS CASCODE GATE
* The PMOS cascodes get their own gate here instead of PC. PC has about 0.5 V of overdrive at fast_hot and puts the diode-side cascode in triode.
xn_pcas PCAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; about 70 nA
xp_pcas PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; twice the load density, so the loads keep 50 mV or more

* PMOS LOAD MIRROR
* long and in strong inversion at about 0.1 uA, so their gm is a sixth of the pair's
xp_loada TOPA MIRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=16 ad=0.73 as=0.73 pd=5.58 ps=5.58    ; L=16 in strong inversion, gm a sixth of the pair
xp_loadb TOPB MIRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=16 ad=0.73 as=0.73 pd=5.58 ps=5.58    ; matched to xp_loada
* wide and in weak inversion, so OUT swings to within 0.3 V of VDD
xp_pcasa MIRA PCAS TOPA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; wide, weak inversion for output swing
xp_pcasb OUT PCAS TOPB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; matched to xp_pcasa

* FOLD CLAMPS AND SLEW BOOST
* With a large error one input device carries more than its sink, and its folding node used to climb to TAIL
* with the pair in triode, which took up to 20 us to undo. Each clamp takes that excess at about 0.6 V instead,
* and sixteen times the clamp current drives OUT in the direction that ends the error. The folding nodes sit
* near 0.2 V in range, far under the clamps' threshold, so the clamps and the boost draw pA there. Only the
* clamps and two small sense devices load the folding nodes; the gain of sixteen is in mirrors away from them.
xn_clampa FOLDA FOLDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; standard Vt, off at 0.2 V at fast_hot
xn_clampb FOLDB FOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; matched to xn_clampa
xn_sensea BOOSTA FOLDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; twice xn_clampa
xn_senseb BOOSTB FOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.84 ad=0.24 as=0.24 pd=2.26 ps=2.26    ; matched to xn_sensea
* standard-Vt PMOS, so OUT sees no lvt leakage
xp_boostda BOOSTA BOOSTA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; mirror input
xp_boostma DOWN BOOSTA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; eight times xp_boostda
xn_downd DOWN DOWN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              ; turns the A side's boost around
xn_down OUT DOWN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               ; 1:1, pulls OUT down
xp_boostdb BOOSTB BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; matched to xp_boostda
xp_up OUT BOOSTB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58              ; eight times xp_boostdb, pushes OUT up

* COMPENSATION
* about 4 pF by area against the pair's 0.8 pF on the follower source, loop unity gain 90 to 180 kHz
xc_comp OUT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends gosmet_ota
