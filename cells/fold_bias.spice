.subckt fold_bias vdda vss iref code0 code1 code2 code3 en vfold vbn

* reference
XMref iref iref vss vss sg13_hv_nmos w=1u l=2u $ 1 uA reference diode, long channel for matching
XRfilter iref vbn vss rppd w=0.5u l=40u $ 21 kOhm and 1 pF keep the switching kick of the sink and bleed gates off the reference

* weighted branches
XMleg0 leg0 vbn vss vss sg13_hv_nmos w=0.5u l=2u $ unit branch, 0.5 uA
XMleg1 leg1 vbn vss vss sg13_hv_nmos w=1u l=2u $ 1 uA
XMleg2 leg2 vbn vss vss sg13_hv_nmos w=2u l=2u $ 2 uA
XMleg3 leg3 vbn vss vss sg13_hv_nmos w=4u l=2u $ 4 uA, the default code 8 alone
XMcode0 tap code0 leg0 vss sg13_hv_nmos w=1u l=0.45u $ core-level gate, only has to pass a few uA
XMcode1 tap code1 leg1 vss sg13_hv_nmos w=1u l=0.45u $ as XMcode0
XMcode2 tap code2 leg2 vss sg13_hv_nmos w=1u l=0.45u $ as XMcode0
XMcode3 tap code3 leg3 vss sg13_hv_nmos w=2u l=0.45u $ twice as wide for the largest leg

* delayed enable
* enable lags en by two slow inverters, so that M3 stays on until TG1 is open even when bias_c falls 1 ns before phi1_c
XMdelay1p late en vdda vdda sg13_hv_pmos w=0.3u l=4u $ long channel adds to the turn-off lag
XMdelay1n late en vss vss sg13_hv_nmos w=0.3u l=0.45u $ quick turn-on
XMdelay2p enable late vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ quick turn-on
XMdelay2n enable late vss vss sg13_hv_nmos w=0.3u l=8u $ weak pull-down on enable is the turn-off edge, vfold rises 3.7 ns after TG1 opens at ff, 3.6 V, -40 C

* fold diode
XMenable vfold enable tap vss sg13_hv_nmos w=1u l=0.45u $ cuts the branch current outside the bias window
XMdiode vfold vfold vdda vdda sg13_hv_pmos w=0.5u l=1u $ M3 in the map is 4 times this
XMpullup vfold enable vdda vdda sg13_hv_pmos w=0.5u l=0.4u $ holds M3 off between windows

* wire loads
XCvfold vfold vss cparasitic c=8f
XClate late vss cparasitic c=1f
XCenable enable vss cparasitic c=2f
XChold vbn vss cap_cmim w=25.8u l=25.8u $ 1 pF, ten times the gates that switch on vbn
XCvbn vbn vss cparasitic c=8f
.ends
