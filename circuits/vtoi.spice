* Gosmet V-to-I: OTA, lvt follower and 600 kohm input resistor

.subckt gosmet_vtoi VDD VSS VIN INN SOURCE DRAIN NB NC PB

* LOOP AMPLIFIER
xota VDD VSS VIN INN GATE NB NC PB gosmet_ota

* FOLLOWER
* Sized for both ends of the range. The gate sits at 0.38 V at fast_hot and 0.05 V in, and at 1.25 V at slow_cold and 0.6 V in, which splits the OTA swing margin between its NMOS and PMOS cascodes.
xn_follow DRAIN GATE SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT RESISTOR
* six 100 kohm segments, length set by simulation for 600 kohm at tt, and 0.1 V per segment keeps the voltage coefficient small
xr1 SOURCE R1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.70
xr2 R1 R2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.70
xr3 R2 R3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.70
xr4 R3 R4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.70
xr5 R4 R5 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.70
xr6 R5 VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.70
.ends gosmet_vtoi
