* Gosmet trim capacitor: base array, 6-bit fine and 2-bit coarse arrays, bottom-plate switches

* UNIT
* every capacitor of the array is this MIM square, so base and bits can be drawn in common centroid
.subckt gosmet_trimcap_unit TOP BOTTOM
xc TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4    $ 25 fF with the 0.15 um edge growth, 0.7% of C(64)
.ends gosmet_trimcap_unit

* BINARY GROUPS
.subckt gosmet_trimcap_x2 TOP BOTTOM
x0 TOP BOTTOM gosmet_trimcap_unit
x1 TOP BOTTOM gosmet_trimcap_unit
.ends gosmet_trimcap_x2

.subckt gosmet_trimcap_x4 TOP BOTTOM
x0 TOP BOTTOM gosmet_trimcap_x2
x1 TOP BOTTOM gosmet_trimcap_x2
.ends gosmet_trimcap_x4

.subckt gosmet_trimcap_x8 TOP BOTTOM
x0 TOP BOTTOM gosmet_trimcap_x4
x1 TOP BOTTOM gosmet_trimcap_x4
.ends gosmet_trimcap_x8

.subckt gosmet_trimcap_x16 TOP BOTTOM
x0 TOP BOTTOM gosmet_trimcap_x8
x1 TOP BOTTOM gosmet_trimcap_x8
.ends gosmet_trimcap_x16

.subckt gosmet_trimcap_x32 TOP BOTTOM
x0 TOP BOTTOM gosmet_trimcap_x16
x1 TOP BOTTOM gosmet_trimcap_x16
.ends gosmet_trimcap_x32

.subckt gosmet_trimcap_x64 TOP BOTTOM
x0 TOP BOTTOM gosmet_trimcap_x32
x1 TOP BOTTOM gosmet_trimcap_x32
.ends gosmet_trimcap_x64

.subckt gosmet_trimcap_array VCAP VSS PLATE0 PLATE1 PLATE2 PLATE3 PLATE4 PLATE5 PLATE6 PLATE7

* BASE
* 59 units. The count sets code 64 to 500 kHz at tt on the extracted core, once the comparator
* delay, the series resistor and the rest of the VCAP capacitance are counted.
xbase32 VCAP VSS gosmet_trimcap_x32
xbase16 VCAP VSS gosmet_trimcap_x16
xbase8 VCAP VSS gosmet_trimcap_x8
xbase2 VCAP VSS gosmet_trimcap_x2
xbase1 VCAP VSS gosmet_trimcap_unit

* FINE BITS
xbit0 VCAP PLATE0 gosmet_trimcap_unit
xbit1 VCAP PLATE1 gosmet_trimcap_x2
xbit2 VCAP PLATE2 gosmet_trimcap_x4
xbit3 VCAP PLATE3 gosmet_trimcap_x8
xbit4 VCAP PLATE4 gosmet_trimcap_x16
xbit5 VCAP PLATE5 gosmet_trimcap_x32

* COARSE BITS
xbit6 VCAP PLATE6 gosmet_trimcap_x32
xbit7 VCAP PLATE7 gosmet_trimcap_x64
.ends gosmet_trimcap_array

.subckt gosmet_trimcap_switches VSS PLATE0 PLATE1 PLATE2 PLATE3 PLATE4 PLATE5 PLATE6 PLATE7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7

* 0.42 um of width per unit keeps the on-resistance times capacitance the same for every bit
* (about 0.1 ns), and an open bit hangs a junction in proportion to its weight on its plates.
xsw0 PLATE0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw1 PLATE1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw2 PLATE2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsw3 PLATE3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xsw4 PLATE4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
xsw5 PLATE5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.90 as=3.90 pd=27.46 ps=27.46
xsw6 PLATE6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.90 as=3.90 pd=27.46 ps=27.46
xsw7 PLATE7 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.80 as=7.80 pd=54.34 ps=54.34
.ends gosmet_trimcap_switches

.subckt gosmet_trimcap VDD VSS VCAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
xarray VCAP VSS plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 gosmet_trimcap_array
xswitch VSS plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7
+ gosmet_trimcap_switches
.ends gosmet_trimcap
