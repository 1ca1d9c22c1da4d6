* Gosmet V-to-I loop gain, Middlebrook injection at the OTA inverting input

.include $ROOT/circuits/vtoi.spice

* VOLTAGE INJECTION COPY
vdd1 vdd1 0 {vdd}
ibias1 vdd1 nb1 1u
rbias1 vdd1 nb1 100meg
vsrc1 src1 0 {vin}
rin1 src1 in1 10k
xbias1 vdd1 0 nb1 nc1 pb1 pc1 gosmet_bias
xvtoi1 vdd1 0 in1 inn1 source1 drain1 nb1 nc1 pb1 gosmet_vtoi
xmirror1 vdd1 0 drain1 ngate1 nb1 pb1 0 gosmet_mirror
vinject inn1 source1 dc 0 ac 1

* CURRENT INJECTION COPY
vdd2 vdd2 0 {vdd}
ibias2 vdd2 nb2 1u
rbias2 vdd2 nb2 100meg
vsrc2 src2 0 {vin}
rin2 src2 in2 10k
xbias2 vdd2 0 nb2 nc2 pb2 pc2 gosmet_bias
xvtoi2 vdd2 0 in2 inn2 source2 drain2 nb2 nc2 pb2 gosmet_vtoi
xmirror2 vdd2 0 drain2 ngate2 nb2 pb2 0 gosmet_mirror
vshort inn2 source2 dc 0
iinject 0 source2 dc 0 ac 1

* CHARGING OUTPUT LOAD ON THE MIRROR GATE
xp_ch1 ch1 drain1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xp_cc1 chout drain1 ch1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_ch2 ch2 drain1 vdd1 vdd1 sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xp_cc2 chout drain1 ch2 vdd1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_ch3 ch3 drain2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xp_cc3 chout drain2 ch3 vdd2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xp_ch4 ch4 drain2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=28.8 l=12 ad=8.352 as=8.352 pd=58.18 ps=58.18
xp_cc4 chout drain2 ch4 vdd2 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
vcharge chout 0 0.65

* Two copies of the loop run in one AC analysis. The first takes a series voltage and the second a shunt current at the break, and Middlebrook's formula combines the two ratios.
.control
save v(inn1) v(source1) i(vshort)
ac dec 40 100 100meg
let tv = -v(source1)/v(inn1)
let ti = (1 + i(vshort))/(-i(vshort))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase_deg find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=100
let pm = 180 + unity_phase_deg
let unity_khz = unity_hz/1e3
echo "pm_deg = $&pm"
echo "unity_khz = $&unity_khz"
.endc
.end
