* Gosmet bias: IBIAS diode, NMOS and PMOS rails, cascode gates

.subckt gosmet_bias VDD VSS IBIAS NC PB PC

* NMOS RAIL
* the IBIAS pin is the NMOS rail (NB), and a W=2 L=2 copy of this diode sinks 1 uA
xn_ref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 1 uA unit diode, the NB rail

* PMOS RAIL
* half current into a half-width diode, so a W=4 L=2 lvt source gives 1 uA
* The NB copy is self-cascoded, so PB no longer follows VDD. A cascode gate from NC would close a loop
* through PB with a state of no current, and the bias block would need a start-up circuit.
xn_pb  PBX IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98    ; wider for the 0.1 V it keeps
xn_pbc PB IBIAS PBX VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; self-cascode top
xp_ref PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; half of a W=4 unit

* NMOS CASCODE GATE
* 0.25 uA into a long narrow diode sits NC about 0.2 V above NB
xp_nc  NC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; quarter PB unit, 0.25 uA into the NC diode
xn_nc  NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; 0.25 uA at high density

* PMOS CASCODE GATE
xn_pc  PC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58    ; quarter NB unit, 0.25 uA into the PC diode
xp_pc  PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; PC about 0.28 V below PB
.ends gosmet_bias
