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

* fold diode
XMenable vfold en tap vss sg13_hv_nmos w=1u l=0.45u $ cuts the branch current outside the bias window
XMdiode vfold vfold vdda vdda sg13_hv_pmos w=0.5u l=1u $ M3 in the map is 4 times this
XMpullup vfold en vdda vdda sg13_hv_pmos w=0.5u l=0.4u $ holds M3 off between windows

* wire loads
XCvfold vfold vss cparasitic c=8f
XChold vbn vss cap_cmim w=25.8u l=25.8u $ 1 pF, ten times the gates that switch on vbn
XCvbn vbn vss cparasitic c=8f
.ends
