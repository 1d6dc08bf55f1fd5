megrim-fold composite map, x to xfb with both phases held on

.param vdd=3.3 vcore=1.2
.include cells/map_cell.spice
.include cells/fold_buffer.spice
.include cells/tgate.spice
.include cells/fold_core.spice
.include cells/fold_bias.spice

* supplies
vanalog vdda 0 {vdd}

* 1 uA reference from its own supply, 20 MOhm source resistance
vreference supply_ref 0 {vdd}
ireference supply_ref ref_source 1u
rreference supply_ref ref_source 20meg
rref_series ref_source iref 1k

* default fold code 8, core-level pins
vcode_high code_high 0 {vcore}
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code_high code3 1k

* phases held on, clear off, at 3.3 V
vheld_on held_on 0 {vdd}
ren held_on en 1k
renb enb 0 1k
rp1 held_on p1 1k
rp1b p1b 0 1k
rp2 held_on p2 1k
rp2b p2b 0 1k
rclear clr 0 1k

* input
vinput x_source 0 0
rinput x_source x 1k

xbias vdda 0 iref code0 code1 code2 code3 en vfold vbn fold_bias
xdut vdda 0 x xfb vfold vbn en enb p1 p1b clr p2 p2b fold_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x xfb xdut.y xdut.xmap.rail @n.xdut.xmap.xm3.nsg13_hv_pmos[vdss]
dc vinput 0 2.2 1m
let f = v(xfb)
let y = v(xdut.y)
let m3_vsd = v(xdut.xmap.rail) - v(xdut.y)
let m3_vsd_sat = @n.xdut.xmap.xm3.nsg13_hv_pmos[vdss]
wrdata map.txt x f y m3_vsd m3_vsd_sat
.endc
.end
