.subckt fold_buffer vdda vss in out vbn en

* sink switch
* the switch gate lags en by a slow ramp and a sharp inverter, so that it stays flat until well after TG1 opens
XMdelay1p late en vdda vdda sg13_hv_pmos w=0.3u l=8u $ weak charge of late is the turn-off lag
XMdelay1n late en vss vss sg13_hv_nmos w=0.3u l=0.45u $ quick turn-on
XClate late vss cap_cmim w=5u l=5u $ with the weak charge, the switch gate falls about 20 ns after en at tt
XMdelay2p gate late vdda vdda sg13_hv_pmos w=1u l=0.4u $ balanced inverter, so the gate does not droop while late ramps
XMdelay2n gate late vss vss sg13_hv_nmos w=0.5u l=0.45u $ balanced inverter
XMswitch out gate sink vss sg13_hv_nmos w=4u l=0.45u $ in the drain so that its resistance does not touch the mirror

* follower
XM4 vdda in out vss sg13_hv_nmos w=20.49u l=0.45u $ wide for a small level shift, in weak inversion at 4.6 uA, so C1 settles with about 10 ns
XM5 sink vbn vss vss sg13_hv_nmos w=4.55u l=2u $ 4.6 uA, sized with the map for its level shift and for the 50 kS/s power
.ends
