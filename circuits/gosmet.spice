* Gosmet voltage-to-frequency converter macro

.subckt gosmet VDD VSS VIN VH VL IBIAS VINIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 OUT

xbias VDD VSS IBIAS NC PB PC gosmet_bias
xvtoi VDD VSS VIN FORCE FORCE IIN IBIAS NC PB gosmet_vtoi
xmirror VDD VSS IIN NGATE IBIAS PB VINIT gosmet_mirror
xcore VDD VSS VH VL VINIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 OUT IIN NGATE IBIAS NC PB PC
+ gosmet_core

* WIRE LOADS
* estimates for the mirror gate and sink gate nets that run from the mirror into the core
cw_iin IIN VSS 20f
cw_ngate NGATE VSS 20f
.ends gosmet
