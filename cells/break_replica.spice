.subckt break_replica vdda vss vfold vbn en enb vbrk

* power switch
XMswitch rail enb vdda vdda sg13_hv_pmos w=2.5u l=0.4u $ an eighth of the map's switch

* fold branch at one eighth
XM3 top vfold rail rail sg13_hv_pmos w=0.3u l=1.2u $ M3 of the map over 8, lengthened to stay above minimum width
XRy rail top vss rppd w=0.5u l=640u $ Ry of the map times 8
XM1 top vbrk source vss sg13_hv_nmos w=0.63u l=1u $ M1 of the map over 8
XRs source vss vss rppd w=0.5u l=104u $ Rs of the map times 8
XMd top top stack vss sg13_hv_nmos w=4.06u l=0.45u $ level-shift diode of the map over 8

* follower replica
* M2's copy is diode-connected through a switch, so its gate sits where the map's input would be at the break.
* Between windows the switch opens and the copy's drain junction, which forward-biases once its well falls, hangs on sense instead of vbrk.
XM2 sense vbrk stack stack sg13_hv_pmos w=4.94u l=0.4u $ M2 of the map over 8
XMsense_switch vbrk en sense vss sg13_hv_nmos w=0.5u l=0.45u $ passes only the hold bleed, so a small switch drops under a millivolt
XMstack_bleed stack vbn vss vss sg13_hv_nmos w=0.74u l=2u $ the map's diode bleed over 8
XMbleed hold_bleed vbn vss vss sg13_hv_nmos w=0.3u l=2.5u $ about 0.12 uA puts vbrk at the map peak at tt
XMbleed_switch vbrk en hold_bleed vss sg13_hv_nmos w=0.5u l=0.45u $ opens the bleed between windows, so vbrk holds on its capacitor instead of draining
XChold vbrk vss cap_cmim w=11.5u l=11.5u $ 0.2 pF takes the comparator's kickback

* wire loads
XCtop top vss cparasitic c=3f
XCstack stack vss cparasitic c=2f
.ends
