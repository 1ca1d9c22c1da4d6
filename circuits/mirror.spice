* Gosmet input mirror and sink reference

.subckt gosmet_mirror VDD VSS IN NGATE

* Both mirrors are self-cascoded: each cascode shares its device's gate and has 16 times its W/L, so the device keeps about 0.1 V.
* A cascode gate from PC would leave the input cascode in triode at fast_hot and low current, because lvt |Vth| is only 0.21 V there.
* The core copies these pairs exactly and ties their gates to IN and NGATE.

* MIRROR INPUT
* W/L of 1 keeps IN near 0.85 V at slow_cold and 1 uA, and the area serves matching
xp_in PIN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_incas IN IN PIN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* UNIT COPY
xp_copy PCOPY IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_copycas NGATE IN PCOPY VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* SINK REFERENCE
* long and narrow for matching and low gm per current, since the sink error counts twice
xn_ref NMID NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_refcas NGATE NGATE NMID VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends gosmet_mirror
