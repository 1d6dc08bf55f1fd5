.subckt megrim_fold vdda vcore vss iref code0 code1 code2 code3 phi1_c clr_c phi2_c strobe_c bias_c bit_c

* level shifters
Xshift_bias vcore vdda vss bias_c en enb level_shifter
Xshift_phi1 vcore vdda vss phi1_c p1 p1b level_shifter
Xshift_phi2 vcore vdda vss phi2_c p2 p2b level_shifter
Xshift_clear vcore vdda vss clr_c clr clrb level_shifter
Xshift_strobe vcore vdda vss strobe_c strobe strobeb level_shifter

* bias and loop, closed from xfb to x
Xbias vdda vss iref code0 code1 code2 code3 en vfold vbn fold_bias
Xcore vdda vss x x vfold vbn en enb p1 p1b clr p2 p2b fold_core

* slicer
* inp takes the threshold and inn the held x, so that bit_c is 1 for x above the threshold
Xreplica vdda vss vfold vbn en enb vbrk vthr break_replica
Xslicer vdda vss vthr x strobe q strongarm
Xbit vcore vss q bit_c bit_out

* wire loads
XCx x vss cparasitic c=10f
XCvfold vfold vss cparasitic c=10f
XCvbrk vbrk vss cparasitic c=2f
XCvthr vthr vss cparasitic c=5f
XCq q vss cparasitic c=3f
.ends
