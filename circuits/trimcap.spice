* Gosmet trim capacitor: base array, 6-bit fine and 2-bit coarse arrays, bottom-plate switches

* UNIT CELL
* Every unit is the same MIM square with its own minimum switch, so base and bits keep one
* ratio of plate to switch and the array can be drawn in common centroid.
.subckt gosmet_trimcap_cell TOP GATE VSS
xc TOP plate sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4                              ; 25 fF with the 0.15 um edge growth, 0.7% of C(64)
xn plate GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, so an open bit hangs about 1 fF of junction on its plate
.ends gosmet_trimcap_cell

* BINARY GROUPS
.subckt gosmet_trimcap_x2 TOP GATE VSS
x0 TOP GATE VSS gosmet_trimcap_cell
x1 TOP GATE VSS gosmet_trimcap_cell
.ends gosmet_trimcap_x2

.subckt gosmet_trimcap_x4 TOP GATE VSS
x0 TOP GATE VSS gosmet_trimcap_x2
x1 TOP GATE VSS gosmet_trimcap_x2
.ends gosmet_trimcap_x4

.subckt gosmet_trimcap_x8 TOP GATE VSS
x0 TOP GATE VSS gosmet_trimcap_x4
x1 TOP GATE VSS gosmet_trimcap_x4
.ends gosmet_trimcap_x8

.subckt gosmet_trimcap_x16 TOP GATE VSS
x0 TOP GATE VSS gosmet_trimcap_x8
x1 TOP GATE VSS gosmet_trimcap_x8
.ends gosmet_trimcap_x16

.subckt gosmet_trimcap_x32 TOP GATE VSS
x0 TOP GATE VSS gosmet_trimcap_x16
x1 TOP GATE VSS gosmet_trimcap_x16
.ends gosmet_trimcap_x32

.subckt gosmet_trimcap_x64 TOP GATE VSS
x0 TOP GATE VSS gosmet_trimcap_x32
x1 TOP GATE VSS gosmet_trimcap_x32
.ends gosmet_trimcap_x64

.subckt gosmet_trimcap VDD VSS VCAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7

* BASE
* 80 units with their switches held on. The count sets code 64 to 500 kHz at tt once the
* comparator delay and the rest of the VCAP capacitance are counted.
xbase64 VCAP VDD VSS gosmet_trimcap_x64
xbase16 VCAP VDD VSS gosmet_trimcap_x16

* FINE BITS
xbit0 VCAP TRIM0 VSS gosmet_trimcap_cell
xbit1 VCAP TRIM1 VSS gosmet_trimcap_x2
xbit2 VCAP TRIM2 VSS gosmet_trimcap_x4
xbit3 VCAP TRIM3 VSS gosmet_trimcap_x8
xbit4 VCAP TRIM4 VSS gosmet_trimcap_x16
xbit5 VCAP TRIM5 VSS gosmet_trimcap_x32

* COARSE BITS
xbit6 VCAP TRIM6 VSS gosmet_trimcap_x32
xbit7 VCAP TRIM7 VSS gosmet_trimcap_x64

.ends gosmet_trimcap
