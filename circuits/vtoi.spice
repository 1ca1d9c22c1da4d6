* Gosmet V-to-I: OTA, lvt follower and 600 kohm input resistor

.subckt gosmet_vtoi VDD VSS VIN INN SOURCE DRAIN NB NC PB

* LOOP AMPLIFIER
xota VDD VSS VIN INN GATE NB NC PB gosmet_ota

* FOLLOWER
* Sized for both ends of the range. The gate sits at 0.38 V at fast_hot and 0.05 V in, and at 1.25 V at slow_cold and 0.6 V in, which splits the OTA swing margin between its NMOS and PMOS cascodes.
xn_follow DRAIN GATE SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; lvt, W=2 for the gate levels at both ends of the range

* INPUT RESISTOR
* One strip, length set by simulation for 600 kohm at tt. The kit's res_xhigh_po turns negative above some
* hundreds of volts, and on mismatch samples the operating point settled there, with the follower off and the
* inner nodes of a six-segment string near 1e9 V. The strip has no inner node, and the drain junction of an idle
* PMOS holds SOURCE below VDD. The kit's pd2nw diode moved the follower current by up to 7% in that place.
xr SOURCE VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l=190.2    ; 600 kohm at tt in one strip
xp_clamp SOURCE VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; minimum size, only its drain junction is used
.ends gosmet_vtoi
