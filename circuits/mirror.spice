* Gosmet input mirror and sink reference

.subckt gosmet_mirror VDD VSS IN NGATE NB PB VINIT

* Both mirrors are self-cascoded: each cascode shares its device's gate, so no cascode bias has to span 83 nA to 1 uA.
* A cascode gate from PC would leave the input cascode in triode at fast_hot and low current, because lvt |Vth| is only 0.21 V there.
* The core copies these pairs exactly and ties their gates to IN and NGATE.
* A ratio error that stays the same over the range is a gain error, which the trim removes; one that moves with
* the current bends the curve. The gate area is also what the input current alone must charge when the input
* comes back into range: at 960 um2 a PMOS and 400 um2 an NMOS, the mirror gate carried about 30 pF and the sink
* reference about 17 pF, and the return from 0 V to 0.6 V took 7.45 full-scale periods at fast_hot against 4.
* The PMOS now have 346 um2 (sigma of Vth 0.59 mV by the kit's coefficient) and the NMOS 128 um2 (0.30 mV), and
* the return takes about 3.1 periods (overload bench). Each finger stays 7 um wide or more, in the width bin of
* the whole device, and every L stays in the kit's 8 to 20 um bin.

* MIRROR INPUT
* W/L of 2.4 keeps the stack at 0.18 V or more at 83 nA and fs_hot_1v62. At W/L of 24 the charge ratio moved 5% over the range at fast_hot.
xp_in PIN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18    ; W/L of 2.4 over 346 um2, four 7.2 um fingers in the layout
xp_incas IN IN PIN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; ten times the W/L, small drain on VCAP in the core

* UNIT COPY
xp_copy PCOPY IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18    ; copy of xp_in
xp_copycas NGATE IN PCOPY VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; copy of xp_incas, cascoded since a sink error counts twice

* SINK REFERENCE
* W/L of 2 over 128 um2: at 83 nA it is in weak inversion as the W/L of 1 before it was, so gm over I, which
* sets the jitter, moves little, and at 1 uA its gm is higher on a third of the gate. Two 8 um fingers, as each sink.
* The cascode is 8 times its W/L, so xn_ref runs 5 to 37 mV under its saturation voltage (vtoi bench). Each sink
* copies the pair, so the bottom devices see the same drain voltage, and the sink ratio moves up to 1.0% over the
* range (fs_hot_1v62). Wider cascodes hang their drains on the steered sink node: W=32 moved the supply row to
* 1.62% at fast_hot, and W=64 put 0.36 pF more on VCAP while discharging.
xn_ref NMID NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58    ; W/L of 2 over 128 um2
xn_refcas NGATE NGATE NMID VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    ; 8 times the W/L, the sinks' cascode
* START-UP AND KEEPER
* The mirror gate carries its capacitance to VDD and rides up with the supply ramp, and with no input current
* (VIN at 0 V) it floats to VDD and takes the sink reference down with the copy. Coming back from there took
* about 8 us at 0.6 V in. The mirror gate is pulled toward a level that its detector sets at about 40 nA of
* mirror current, under half the least operating current, and is held there whenever the input carries less.
* In range the detector output sits at VDD and the pull is off. The sink reference follows through the copy,
* and its own pull acts only while VINIT is high, so both rails start from below their operating values.
xn_ithc PDET NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58             ; about 25 nA from NB; a stack of two W=0.42 L=20 lost convergence at ss
xp_pdet PDET IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58          ; W/L of 2, trips with the mirror near 40 nA
xp_ppull VSS PDET IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42          ; follower that pulls IN down while PDET is low
xp_nth NDET PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42           ; about 10 nA from PB
xn_ndet NDET NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58             ; W/L of 1, trips with the reference (W/L 2) near 20 nA
xn_npush NSW NDET NGATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42           ; follower that pushes NGATE up while NDET is high
xn_nsw VDD VINIT NSW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42            ; VINIT switch
.ends gosmet_mirror
