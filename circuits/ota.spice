* Gosmet OTA: PMOS-input folded cascode, compensated at its output

.subckt gosmet_ota VDD VSS INP INN OUT NB NC PB

* TAIL
* half a PB unit (0.48 uA), keeps 0.26 V over its saturation voltage at 0.6 V in, slow_cold
xp_tail TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* The n-well is on VDD, not on TAIL. With the well on the source the pair sits too low at fast_hot and 0.05 V in.
* weak inversion for gm, L=1 for offset
xp_inp FOLDA INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_inn FOLDB INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDING SINKS
* 0.75 NB unit each, so every folded branch keeps about 0.55 uA
xn_sinka FOLDA NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
xn_sinkb FOLDB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58

* NMOS CASCODES
* same current density as the bias block's NC unit, so the folding nodes sit near 0.2 V
xn_casa MIRA NC FOLDA VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_casb OUT NC FOLDB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODE GATE
* The PMOS cascodes get their own gate here instead of PC. PC has about 0.5 V of overdrive at fast_hot and puts the diode-side cascode in triode.
* about 0.12 uA
xn_pcas PCAS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* twice the load density, so the loads keep 70 mV or more
xp_pcas PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS LOAD MIRROR
* long for matching
xp_loada TOPA MIRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_loadb TOPB MIRA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide and in weak inversion, so OUT swings to within 0.3 V of VDD
xp_pcasa MIRA PCAS TOPA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_pcasb OUT PCAS TOPB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMPENSATION
* 1.8 pF, loop unity gain 160 to 370 kHz
xc_comp OUT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gosmet_ota
