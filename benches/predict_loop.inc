* megrim_fold running free at 1 MS/s from power-up, for the model's one-step prediction
* The sequencer's core-level phases come from ideal sources, each 0 or 1 times vcore; the
* level shifters, bias, loop core, replica and slicer are the product's own.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/bench_sources.inc

* the top cell, which has no drawing of its own; its blocks come from the sign-off netlist
.include cells/megrim_fold.spice

* supplies ramped from 0 V in 1 us, so that the operating point has no floating hold
vanalog vdda 0 pwl(0 0 1u {vdd})
vcoresupply vcore 0 pwl(0 0 1u {vcore})

* 1 uA reference from its own supply
vreference supply_ref 0 pwl(0 0 1u {vdd})
xreference supply_ref iref bench_reference

* default fold code 8
xcode vcore 0 code0 code1 code2 code3 default_code

* core-level phases from the deck's controls clear, bias, phi2, strobe_control and phi1
bclear clr_c 0 v = v(vcore) * v(clear)
bbias bias_c 0 v = v(vcore) * v(bias)
bphi2 phi2_c 0 v = v(vcore) * v(phi2)
bstrobe strobe_c 0 v = v(vcore) * v(strobe_control)
bphi1 phi1_c 0 v = v(vcore) * v(phi1)

xdut vdda vcore 0 iref code0 code1 code2 code3 phi1_c clr_c phi2_c strobe_c bias_c bit_c megrim_fold
xsink sink bit_c vcore 0 sg13g2_buf_1
