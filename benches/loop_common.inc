* cells
.include cells/level_shifter.spice
.include cells/tgate.spice
.include cells/map_cell.spice
.include cells/fold_buffer.spice
.include cells/fold_core.spice
.include cells/fold_bias.spice
.include cells/break_replica.spice
.include cells/strongarm.spice
.include cells/bit_out.spice
.include cells/megrim_fold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/sequencer.inc

* supplies ramped from 0 V in 1 us, one ground for both domains
vground vss 0 0
vanalog vdda 0 pwl(0 0 1u {vdd})
vcoresupply vcore 0 pwl(0 0 1u {vcore})

* 1 uA reference from its own supply, 20 MOhm source resistance
vreference supply_ref 0 pwl(0 0 1u {vdd})
ireference supply_ref ref_source 1u
rreference supply_ref ref_source 20meg
rref_series ref_source iref 1k

* default fold code 8, core-level pins
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 vcore code3 1k

xdut vdda vcore 0 iref code0 code1 code2 code3 phi1_c clr_c phi2_c strobe_c bias_c bit_c megrim_fold

* supply power
bpower power 0 v=-i(vanalog)*v(vdda)*1e6
