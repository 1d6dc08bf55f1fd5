* megrim_fold with its loop opened by bench drives, for the model's DC and iteration decks
* Every deck of one run includes this file unchanged, so that a mismatch sample draws
* the same devices in each of them.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/bench_sources.inc

* supplies
vanalog vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* 1 uA reference from its own supply
vreference supply_ref 0 {vdd}
xreference supply_ref iref bench_reference
.nodeset v(iref)=0.7

* default fold code 8
xcode vcore 0 code0 code1 code2 code3 default_code

* phases at 3.3 V from the deck's controls clear, bias, phi2, strobe and phi1, each 0 or 1
* Ideal drives stand in for the level shifters, which took 60 % of the iteration deck's time.
bclear clr 0 v = v(vdda) * v(clear)
bclear_bar clrb 0 v = v(vdda) * (1 - v(clear))
bbias en 0 v = v(vdda) * v(bias)
bbias_bar enb 0 v = v(vdda) * (1 - v(bias))
bphi2 p2 0 v = v(vdda) * v(phi2)
bphi2_bar p2b 0 v = v(vdda) * (1 - v(phi2))
bstrobe strobe 0 v = v(vdda) * v(strobe_control)
bphi1 p1 0 v = v(vdda) * v(phi1)
bphi1_bar p1b 0 v = v(vdda) * (1 - v(phi1))

* bias, core and slicer as in megrim_fold
xbias vdda 0 iref code0 code1 code2 code3 en vfold vbn fold_bias
xcore vdda 0 x xfb vfold vbn en enb p1 p1b clr p2 p2b fold_core
xreplica vdda 0 vfold vbn en enb vbrk vthr break_replica
xslicer vdda 0 vthr x strobe q strongarm
xbit vcore 0 q bit_c bit_out
xsink sink bit_c vcore 0 sg13g2_buf_1

* wire loads as in megrim_fold
xwire_x x 0 cparasitic c=10f
xwire_vfold vfold 0 cparasitic c=10f
xwire_vbrk vbrk 0 cparasitic c=2f
xwire_vthr vthr 0 cparasitic c=5f
xwire_q q 0 cparasitic c=3f

* bench drives
* Both are behavioural conductances, which carry no current and no noise at 0,
* so an open drive neither discharges C1 nor adds to the holds' noise.
bforce x 0 i = v(force) * (v(x) - v(level)) / 100
bloop xfb x i = v(loop) * (v(xfb) - v(x)) / 1
