* Gosmet V-to-I: OTA, lvt follower and 600 kohm input resistor

.subckt gosmet_vtoi VDD VSS VIN INN SOURCE DRAIN NB NC PB

* LOOP AMPLIFIER
xota VDD VSS VIN INN GATE NB NC PB gosmet_ota

* FOLLOWER
* Sized for both ends of the range. The gate sits at 0.38 V at fast_hot and 0.05 V in, and at 1.25 V at slow_cold and 0.6 V in, which splits the OTA swing margin between its NMOS and PMOS cascodes.
xn_follow DRAIN GATE SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; lvt, W=2 for the gate levels at both ends of the range

* INPUT RESISTOR
* res_xhigh_po from SOURCE over res_high_po to VSS, 600 kohm at tt. Their first-order temperature
* coefficients cancel (about -2.47e-3/K for the res_xhigh_po body, +0.51e-3/K for res_high_po), and both
* sheets move about 15% at the passive corners, so the split holds there as well. An n-well section moves
* 27% at those corners against 15% and ran the trim out of range.
* The res_xhigh_po part is one strip. Its behavioural body turns negative above some hundreds of volts, and on
* mismatch samples a six-segment string settled there with its inner nodes near 1e9 V. The drain junction of an
* idle PMOS holds SOURCE below VDD, because the kit's diode_pd2nw_05v5 moved the follower current by up to 7% there.
* The kit gives res_high_po no voltage coefficient.
xr SOURCE MID VSS sky130_fd_pr__res_xhigh_po w=0.69 l=31.7    ; about 100 kohm, its share set by the drift bench
xr_high MID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=501.7    ; about 500 kohm at the narrowest width, least area
xp_clamp SOURCE VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; minimum size, only its drain junction is used
* MID is an inner node of the pair. With nothing on it, an operating point settled with MID near -1,200 V and
* the res_xhigh_po body negative. The drain junctions of two idle devices hold it within a diode drop of the rails.
xp_clamp_mid MID VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; as xp_clamp
xn_clamp_mid MID VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; L=1 for little channel leakage when hot
.ends gosmet_vtoi
