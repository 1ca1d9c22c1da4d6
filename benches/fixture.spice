* Gosmet macro on the bench: sources with their impedances, and the counter input as OUT load
* The deck sets .param vin, word and release before it includes this file.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 1u
rbias vdd ibias 100meg

* INPUT
vvin vin_source 0 {vin}
rvin vin_source vin 10k

.include controls.spice

* MACRO
xdut vdd 0 vin vh vl ibias vinit t0 t1 t2 t3 t4 t5 t6 t7 out gosmet

* COUNTER INPUT
xcounter out 0 0 vdd vdd counter_in sky130_fd_sc_hd__inv_2
cwire out 0 20f

* START
* VCAP starts at VL, as the reset clamp would leave it
.ic v(xdut.xcore.vcap)={vl}
