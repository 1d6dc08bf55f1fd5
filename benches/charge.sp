* megrim-fold supply charge by block: the loop deck's circuit with one ammeter in each block's supply
* The run deck gives the kit's models at tt ahead of this file and the rate's part of the loop deck
* after it (benches/loop_slow.inc or benches/loop_fast.inc), which sets the release, the rate and the
* power window. With the kit's .lib lines written here with $PDK_ROOT, ngspice 45 did not find the
* standard cells' low-voltage devices, so the run deck writes the kit's paths out.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3 vcore=1.2

* schematic cells
.include cells/level_shifter.spice
.include cells/tgate.spice
.include cells/map_cell.spice
.include cells/fold_buffer.spice
.include cells/fold_bias.spice
.include cells/break_replica.spice
.include cells/strongarm.spice
.include cells/bit_out.spice

* sequencer and bench sources
.model seq_cosim d_cosim simulation="ivlng" sim_args=["cosim/megrim_seq_cosim.vvp"]
.include benches/sequencer.inc
.include benches/bench_sources.inc

* megrim_fold with fold_core opened, as the top wires them, with one ammeter in each block's supply
.subckt megrim_fold_metered vdda vcore vss iref code0 code1 code2 code3 phi1_c clr_c phi2_c strobe_c bias_c bit_c

* ammeters
vshift_bias vdda vdda_shift_bias 0
vshift_phi1 vdda vdda_shift_phi1 0
vshift_phi2 vdda vdda_shift_phi2 0
vshift_clear vdda vdda_shift_clear 0
vshift_strobe vdda vdda_shift_strobe 0
vbias vdda vdda_bias 0
vmap vdda vdda_map 0
vtg1 vdda vdda_tg1 0
vbuffer vdda vdda_buffer 0
vtg2 vdda vdda_tg2 0
vreplica vdda vdda_replica 0
vslicer vdda vdda_slicer 0
vbit vcore vcore_bit 0

* level shifters
Xshift_bias vcore vdda_shift_bias vss bias_c en enb level_shifter
Xshift_phi1 vcore vdda_shift_phi1 vss phi1_c p1 p1b level_shifter
Xshift_phi2 vcore vdda_shift_phi2 vss phi2_c p2 p2b level_shifter
Xshift_clear vcore vdda_shift_clear vss clr_c clr clrb level_shifter
Xshift_strobe vcore vdda_shift_strobe vss strobe_c strobe strobeb level_shifter

* bias
Xbias vdda_bias vss iref code0 code1 code2 code3 en vfold vbn fold_bias

* loop core, closed from xfb to x
Xmap vdda_map vss x y vfold vbn en enb map_cell
Xtg1 y hold p1 p1b vdda_tg1 vss tgate
XC2 hold vss cap_cmim w=12.5u l=12.5u
Xbuffer vdda_buffer vss hold out vbn en fold_buffer
Xtg2 out x p2 p2b vdda_tg2 vss tgate
XC1_1 x vss cap_cmim w=12.5u l=12.5u
XC1_2 x vss cap_cmim w=12.5u l=12.5u
XC1_3 x vss cap_cmim w=12.5u l=12.5u
XC1_4 x vss cap_cmim w=12.5u l=12.5u
XC1_5 x vss cap_cmim w=12.5u l=12.5u
XC1_6 x vss cap_cmim w=12.5u l=12.5u
XMclear x clr vss vss sg13_hv_nmos w=1u l=0.45u

* slicer
Xreplica vdda_replica vss vfold vbn en enb vbrk vthr break_replica
Xslicer vdda_slicer vss vthr x strobe q strongarm
Xbit vcore_bit vss q bit_c bit_out

* wire loads
XCx x vss cparasitic c=10f
XCvfold vfold vss cparasitic c=10f
XCvbrk vbrk vss cparasitic c=2f
XCvthr vthr vss cparasitic c=5f
XCq q vss cparasitic c=3f
.ends

* supplies ramped from 0 V in 1 us, one ground for both domains
vground vss 0 0
vanalog vdda 0 pwl(0 0 1u {vdd})
vcoresupply vcore 0 pwl(0 0 1u {vcore})

* 1 uA reference from its own supply, default fold code 8
vreference supply_ref 0 pwl(0 0 1u {vdd})
xreference supply_ref iref bench_reference
xcode vcore 0 code0 code1 code2 code3 default_code

xdut vdda vcore 0 iref code0 code1 code2 code3 phi1_c clr_c phi2_c strobe_c bias_c bit_c megrim_fold_metered

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* block supplies, and the devices that split the map and the replica
save i(vanalog) v.xdut.vshift_bias#branch v.xdut.vshift_phi1#branch v.xdut.vshift_phi2#branch
+ v.xdut.vshift_clear#branch v.xdut.vshift_strobe#branch v.xdut.vbias#branch v.xdut.vmap#branch
+ v.xdut.vtg1#branch v.xdut.vbuffer#branch v.xdut.vtg2#branch v.xdut.vreplica#branch
+ v.xdut.vslicer#branch v.xdut.vbit#branch xsequencer.clk clr_c vdda vcore
+ @n.xdut.xmap.xm3.nsg13_hv_pmos[ids] @n.xdut.xmap.xry1.nr1[ibody] @n.xdut.xmap.xm1.nsg13_hv_nmos[ids]
+ @n.xdut.xmap.xm2.nsg13_hv_pmos[ids] @n.xdut.xmap.xmbleed.nsg13_hv_nmos[ids]
+ @n.xdut.xreplica.xm3.nsg13_hv_pmos[ids] @n.xdut.xreplica.xry1.nr1[ibody]
+ @n.xdut.xreplica.xmthr_load.nsg13_hv_pmos[ids] @n.xdut.xreplica.xmthr_mirror.nsg13_hv_pmos[ids]
tran 20n $&record_stop

let supply = -i(vanalog)
let shift_bias = v.xdut.vshift_bias#branch
let shift_phi1 = v.xdut.vshift_phi1#branch
let shift_phi2 = v.xdut.vshift_phi2#branch
let shift_clear = v.xdut.vshift_clear#branch
let shift_strobe = v.xdut.vshift_strobe#branch
let fold_bias = v.xdut.vbias#branch
let map_cell = v.xdut.vmap#branch
let tg1 = v.xdut.vtg1#branch
let fold_buffer = v.xdut.vbuffer#branch
let tg2 = v.xdut.vtg2#branch
let break_replica = v.xdut.vreplica#branch
let strongarm = v.xdut.vslicer#branch
let bit_out = v.xdut.vbit#branch
let map_m3 = @n.xdut.xmap.xm3.nsg13_hv_pmos[ids]
* r3_cmc counts ibody from its second terminal to its first, so Ry's current from the rail is its negative
let map_ry = -@n.xdut.xmap.xry1.nr1[ibody]
let map_m1 = @n.xdut.xmap.xm1.nsg13_hv_nmos[ids]
let map_m2 = @n.xdut.xmap.xm2.nsg13_hv_pmos[ids]
let map_bleed = @n.xdut.xmap.xmbleed.nsg13_hv_nmos[ids]
let replica_m3 = @n.xdut.xreplica.xm3.nsg13_hv_pmos[ids]
let replica_ry = -@n.xdut.xreplica.xry1.nr1[ibody]
let replica_vthr = @n.xdut.xreplica.xmthr_load.nsg13_hv_pmos[ids] + @n.xdut.xreplica.xmthr_mirror.nsg13_hv_pmos[ids]
let clock = v(xsequencer.clk)
let clear = v(clr_c)
let analog = v(vdda)
let core = v(vcore)
wrdata charge.txt supply shift_bias shift_phi1 shift_phi2 shift_clear shift_strobe fold_bias map_cell tg1
+ fold_buffer tg2 break_replica strongarm bit_out map_m3 map_ry map_m1 map_m2 map_bleed replica_m3
+ replica_ry replica_vthr clock clear analog core

echo "power_from = $&power_from" > window.txt
echo "power_to = $&power_to" >> window.txt
.endc
