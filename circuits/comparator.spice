.subckt gosmet_comparator VDD VSS VCAP VH VL VINIT NB NC PB PC CHG CHGB OUT

* LOCAL PMOS RAIL
* T sources and the PMOS tail run from their own diode, fed by an NB copy, so their currents do not follow VDD as PB does
xn_pbias pbias NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quarter NB unit, 0.27 uA at tt; 0.98 to 1.17 of a quarter over the skews, where W=0.5 L=2 ran 0.84 to 1.28
xp_pbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong inversion, unit of the T sources

* HIGH THRESHOLD PAIR
* enabled while charging, drains folded into F1 and F2
xn_hen   ntail q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable
xn_htail ncom NB ntail VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 1.2 uA
xn_hcap  f1 VCAP ncom VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ 24 um2 for about 1.6 mV sigma, lvt keeps the tail out of triode
xn_href  f2 VH ncom VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ matched to xn_hcap

* LOW THRESHOLD PAIR
* enabled while discharging, drains into the sources of the NMOS cascodes
xp_len   ptail q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable, gate swings rail to rail
xp_ltail pcom pbias ptail VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 1 uA
xp_lcap  z2 VCAP pcom VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161  $ 160 um2, lvt PMOS needs ten times the NMOS area
xp_lref  z1 VL pcom VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=161 ps=161  $ matched to xp_lcap

* SUMMING STAGE
* Both pairs share one folded cascode. A trip of either pair raises X, so one sense path serves both.
* Each T side must carry more than the high pair's whole 1.2 uA tail, or F2 sinks to the tail while VCAP is far
* under VH and the trip waits for F2 to climb back. TB is switched off while discharging, since the low pair needs
* only the 0.6 uA base.
xp_ta1 f1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=16 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ 0.6 uA (0.65 at tt), long for matching
xp_ta2 f2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=16 ad=1.39 as=1.39 pd=10.2 ps=10.2  $ matched to xp_ta1
* one switch a side, because a shared source node lets TB1 and TB2 pass current between F1 and F2 when off
xp_tbs1 tbs1 qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on while charging
xp_tbs2 tbs2 qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on while charging
xp_tb1 f1 pbias tbs1 VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=16 ad=2.78 as=2.78 pd=19.8 ps=19.8  $ 1.2 uA (1.3 at tt), so a side carries 1.5 times the 1.2 uA tail
xp_tb2 f2 pbias tbs2 VDD sky130_fd_pr__pfet_01v8_lvt w=9.6 l=16 ad=2.78 as=2.78 pd=19.8 ps=19.8  $ matched to xp_tb1
xp_k1 y1 PC f1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small drain on X and Y1
xp_k2 x PC f2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xp_k1
* lvt cascodes sit Z near 0.4 V, so the long mirror below stays saturated
xn_c1 y1 NC z1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ lvt cascode on NC, Z near 0.4 V
xn_c2 x NC z2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ matched to xn_c1
xn_b1 z1 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=12 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 20 um2 in strong inversion, kept static by the link
xn_b2 z2 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=12 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ matched to xn_b1

* LINK
* While X sits below Y1 the link carries half the difference current from Y1 to X, so the mirror gate stays
* still and X waits about 0.1 V under its trip level instead of at VSS. Above Y1 it carries at most 2.5 nA.
xp_lkr  vg PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 25 nA into the replica
xp_lkx  x PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ the same 25 nA into X balances it
xn_lkr  vg vg y1 VSS sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.22 as=1.22 pd=8.98 ps=8.98  $ ten times the link
xn_link y1 vg x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ a tenth of xn_lkr

* SENSE
* X is compared with Y1. The X side is 1.25 times wider, which trips the sense a few mV of X early, a fraction
* of a millivolt at the input. VH holds the drain of the X side through a cascode so that its current does not
* follow VDD. That cascode also caps the pair's common source once X is high. A W=2 L=0.15 cascode held it
* near 0.3 V, where the Y1 device stayed on and took part of the tail, so TN rose slowly on some mismatch samples.
xn_stail scom NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 uA
xn_sx  sdx x scom VSS sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.3 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ 0.6 um2 a side, the sense offset reaches the input through the link
xn_sxc sd VH sdx VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, so Y1's side turns off
xn_sy  tn y1 scom VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 0.8 of xn_sx, the early sense trip
xp_sd  sd sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, SD and TN stay fast
xp_so  soc sd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to xp_sd
xp_soc tn PC soc VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cascode, same reason

* SET AND RESET
* TN rises from near VSS at a trip and is judged by an NMOS against VSS, so the switching point does not follow VDD.
* Each path also needs its arm node, which rises only after its pair has pulled X back under Y1. Once the latch
* starts to follow a trip, SHOLD or RHOLD keeps its path conducting in place of TN until the arm node is
* cleared, so a slow trip at 0.05 V in cannot leave the latch at its balance point.
xp_sload sn PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.1 uA, no static current
xn_sarm  sn ald sna VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, logic stack on a 0.1 uA load
xn_strip sna tn snb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ the trip devices all share this size
xn_shold sna q snb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, in parallel with xn_strip
xn_sinit snb initb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ no set during VINIT
xp_rload rn PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xp_sload
xn_rarm  rn ahd rna VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xn_sarm
xn_rtrip rna tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xn_strip
xn_rhold rna qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xn_shold

* ARM DELAYS
* An arm node charges only while TJB is low, that is once TN has fallen under the level at which one trip-sized
* NMOS still sinks 0.1 uA. The trip stack needs TN higher than that, so a path never acts on the sense output of
* the trip that ended the last phase. The 12 nA source arms a path on its own after about 1.5 us, for a phase in
* which TN never fell (release of VINIT with VCAP at VL).
* The switch sits on the VDD side of the sources, so that closing it dumps no charge onto the arm node.
* The clear is limited to 0.25 uA and keeps the path that has just tripped armed for about 100 ns. A clear at full
* strength left the latch stuck or let it fall back at 0.05 V in.
xp_tjl   tj PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 0.1 uA, the trip paths' load
xn_tj    tj tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ the trip devices' size, one gate on TN
xp_tji   tjb tj VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum inverter
xn_tji   tjb tj VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum inverter
xp_ahsrc ahd PB ahs VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 12 nA, half the link source
xp_ahfs  ahf PB ahs VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=4 ad=0.305 as=0.305 pd=3.1 ps=3.1  $ 125 nA, five link sources
xp_ahtn  ahd tjb ahf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ on while TN is low
xp_ahsw  ahs CHGB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum switch, on while charging
xn_ahclr ahd CHGB ahl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum switch, clears AHD while discharging
xn_ahlim ahl NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ quarter NB unit, clears in about 100 ns
xc_ah    ahd VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ about 18 fF, sets the arm delay with the 125 nA source
xp_alsrc ald PB als VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xp_ahsrc
xp_alfs  alf PB als VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=4 ad=0.305 as=0.305 pd=3.1 ps=3.1  $ matched to xp_ahfs
xp_altn  ald tjb alf VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xp_ahtn
xp_alsw  als CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xp_ahsw
xn_alclr ald CHG all VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ matched to xn_ahclr
xn_allim all NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matched to xn_ahlim
xc_al    ald VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ matched to xc_ah

* STATE LATCH
* NAND pair, Q high while charging. The inputs that switch first sit next to VSS, so that no stack node is left
* floating when the device above it turns off, which kicked those nodes 0.2 V under VSS.
xp_qs  q sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xp_qf  q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xn_qf  q qb qm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xn_qs  qm sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xp_qbr qb rn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xp_qbf qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xp_qbi qb initb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xn_qbf qb q qbm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xn_qbi qbm initb qbn VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ its junctions steady QBM and QBN
xn_qbr qbn rn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum-size latch
xp_init initb VINIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum inverter
xn_init initb VINIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum inverter

* OUTPUTS
xp_chg  CHG qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ about 10 fF of steering gate
xn_chg  CHG qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of xp_chg
xp_chgb CHGB q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ about 10 fF of steering gate
xn_chgb CHGB q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half of xp_chgb
xp_out  OUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ inv_2 input and 20 fF of wire
xn_out  OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xp_out
.ends gosmet_comparator
