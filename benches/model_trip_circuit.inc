* megrim_fold as the loop runs it, with C2 forced by the bench, for the model's trip search
* The phases reach megrim_fold's own level shifters through the sequencer's output buffers, and the
* clear, the buffer and TG2 set x on C1 from C2 as in the loop, so that the comparator's kick and the
* replica's windows act on the trip as they do in the loop.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/bench_sources.inc

* the top cell, which has no drawing of its own; its blocks come from the sign-off netlist
.include cells/megrim_fold.spice

* supplies
vanalog vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* 1 uA reference from its own supply
vreference supply_ref 0 {vdd}
xreference supply_ref iref bench_reference
.nodeset v(iref)=0.7

* default fold code 8
xcode vcore 0 code0 code1 code2 code3 default_code

* core-level phases from the deck's controls clear, bias, phi2, strobe_control and phi1, each 0 or 1,
* through the sequencer's buffers (sg13g2_buf_2, as in benches/sequencer.inc)
bclear clr_pre 0 v = v(vcore) * v(clear)
bbias bias_pre 0 v = v(vcore) * v(bias)
bphi2 phi2_pre 0 v = v(vcore) * v(phi2)
bstrobe strobe_pre 0 v = v(vcore) * v(strobe_control)
bphi1 phi1_pre 0 v = v(vcore) * v(phi1)
xbuffer_clr clr_c clr_pre vcore 0 sg13g2_buf_2
xbuffer_bias bias_c bias_pre vcore 0 sg13g2_buf_2
xbuffer_phi2 phi2_c phi2_pre vcore 0 sg13g2_buf_2
xbuffer_strobe strobe_c strobe_pre vcore 0 sg13g2_buf_2
xbuffer_phi1 phi1_c phi1_pre vcore 0 sg13g2_buf_2

xdut vdda vcore 0 iref code0 code1 code2 code3 phi1_c clr_c phi2_c strobe_c bias_c bit_c megrim_fold
xsink sink bit_c vcore 0 sg13g2_buf_1

* bench drive of C2, the held y, in place of TG1: a behavioural conductance that carries no current
* and no noise at 0
bforce xdut.xcore.hold 0 i = v(force) * (v(xdut.xcore.hold) - v(level)) / 100
