* gosmet bias rails against unit loads and the comparator's PC cascode
vdd vdd 0 {vdd}
ibias vdd nb 1u
rbias vdd nb 100meg
xb vdd 0 nb nc pb pc gosmet_bias

* UNIT LOADS
xn1 dn nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vn vdd dn 0
xn2 dc nc sn 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 sn nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc vdd dc 0
xp1 dp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vp dp 0 0

* PC LOAD
* The comparator's summing cascodes and its sense cascode sit on PC. VINIT holds the comparator with VCAP at VL,
* where the low pair is balanced and the sense output may sit at either rail, so only the summing
* cascodes' margins are printed.
.include $ROOT/circuits/comparator.spice
vvcap vcap 0 {vl}
vvh vh 0 {vh}
vvl vl 0 {vl}
vvinit vinit 0 {vdd}
xcomp vdd 0 vcap vh vl vinit nb nc pb pc chg chgb out gosmet_comparator

.control
op
echo "nb_v = $&v(nb)"
echo "nc_v = $&v(nc)"
echo "pb_v = $&v(pb)"
echo "pc_v = $&v(pc)"
echo "ncas_source_v = $&v(sn)"
let in = i(vn)*1e6
let ip = i(vp)*1e6
echo "nmos_unit_ua = $&in"
echo "pmos_unit_ua = $&ip"

* PB RAIL CURRENT
* the diode's own current, free of the unit load's drain voltage
let pb_rail = 1e6*abs(@m.xb.xp_ref.msky130_fd_pr__pfet_01v8_lvt[id])
echo "pb_rail_ua = $&pb_rail"

* MARGINS ON PC
foreach device xp_k1 xp_k2
  set path = m.xcomp.{$device}.msky130_fd_pr__pfet_01v8_lvt
  let margin = 1000*(abs(@{$path}[vds]) - abs(@{$path}[vdsat]))
  echo "pc_margin_mv_{$device} = $&margin"
end
.endc
.end
