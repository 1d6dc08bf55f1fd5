megrim-fold composite map, x to xfb with both phases held on

.param vdd=3.3 vcore=1.2
.include cells/map_cell.spice
.include cells/fold_buffer.spice
.include cells/tgate.spice
.include cells/fold_core.spice
.include cells/fold_bias.spice
.include cells/break_replica.spice

.include benches/bench_sources.inc

* supplies
vanalog vdda 0 {vdd}

* 1 uA reference from its own supply
vreference supply_ref 0 {vdd}
xreference supply_ref iref bench_reference

* default fold code 8, core-level pins
vcode_high code_high 0 {vcore}
xcode code_high 0 code0 code1 code2 code3 default_code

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

* break replica held on beside the core, with its threshold
xreplica vdda 0 vfold vbn en enb vbrk vthr break_replica
xwire_vbrk vbrk 0 cparasitic c=2f
xwire_vthr vthr 0 cparasitic c=5f

* M3 saturation probe
* a copy of M3 on copies of its terminal voltages, because an extracted core renumbers its devices
eprobe_drain probe_drain 0 xdut.y 0 1
eprobe_gate probe_gate 0 vfold 0 1
eprobe_source probe_source 0 xdut.xmap.rail 0 1
xprobe_m3 probe_drain probe_gate probe_source probe_source sg13_hv_pmos w=1.98u l=1u ng=6

* M1 and M5 saturation probes, the same way
eprobe_m1_drain probe_m1_drain 0 xdut.y 0 1
eprobe_m1_gate probe_m1_gate 0 x 0 1
eprobe_m1_source probe_m1_source 0 xdut.xmap.source 0 1
xprobe_m1 probe_m1_drain probe_m1_gate probe_m1_source 0 sg13_hv_nmos w=5.022u l=1u ng=6
eprobe_m5_drain probe_m5_drain 0 xdut.xbuffer.sink 0 1
eprobe_m5_gate probe_m5_gate 0 vbn 0 1
xprobe_m5 probe_m5_drain probe_m5_gate 0 0 sg13_hv_nmos w=4.55u l=2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x xfb xdut.y xdut.xmap.rail xdut.xmap.source xdut.xbuffer.sink vbrk vthr vdda @n.xprobe_m3.nsg13_hv_pmos[vdss] @n.xprobe_m1.nsg13_hv_nmos[vdss] @n.xprobe_m5.nsg13_hv_nmos[vdss]
dc vinput 0 2.2 1m
let f = v(xfb)
let y = v(xdut.y)
let m3_vsd = v(xdut.xmap.rail) - v(xdut.y)
let m3_vsd_sat = @n.xprobe_m3.nsg13_hv_pmos[vdss]
let m1_vds = v(xdut.y) - v(xdut.xmap.source)
let m1_vds_sat = @n.xprobe_m1.nsg13_hv_nmos[vdss]
let m5_vds = v(xdut.xbuffer.sink)
let m5_vds_sat = @n.xprobe_m5.nsg13_hv_nmos[vdss]
wrdata map.txt x f y m3_vsd m3_vsd_sat m1_vds m1_vds_sat m5_vds m5_vds_sat vbrk vdda vthr

* the same sweep with vdda and the reference supply 100 mV higher
let supply_high = v(vdda)[0] + 0.1
alter vanalog dc = $&supply_high
alter vreference dc = $&supply_high
dc vinput 0 2.2 1m
let f = v(xfb)
wrdata map_supply.txt x f vdda
.endc
.end
