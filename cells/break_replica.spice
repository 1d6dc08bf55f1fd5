.subckt break_replica vdda vss vfold vbn en enb vbrk vthr

* power switch
XMswitch rail enb vdda vdda sg13_hv_pmos w=3.3u l=0.4u $ a sixth of the map's switch
XMrail_park rail enb vss vss sg13_hv_nmos w=0.3u l=4u $ parks the rail at vss between windows, so that the operating point with the bias off has no floating node (it failed at ss, -40 C, 3.6 V without it); weak, so it draws little while the switch turns off

* fold branch at one sixth, one finger of each of the map's six, resistors as six of the map's segments in series
XM3 top vfold rail rail sg13_hv_pmos w=0.33u l=1u $ one finger of M3
XRy1 rail ry1 vss rppd w=0.5u l=13.33u $ six times Ry of the map in unit segments
XRy2 ry1 ry2 vss rppd w=0.5u l=13.33u
XRy3 ry2 ry3 vss rppd w=0.5u l=13.33u
XRy4 ry3 ry4 vss rppd w=0.5u l=13.33u
XRy5 ry4 ry5 vss rppd w=0.5u l=13.33u
XRy6 ry5 ry6 vss rppd w=0.5u l=13.33u
XRy7 ry6 ry7 vss rppd w=0.5u l=13.33u
XRy8 ry7 ry8 vss rppd w=0.5u l=13.33u
XRy9 ry8 ry9 vss rppd w=0.5u l=13.33u
XRy10 ry9 ry10 vss rppd w=0.5u l=13.33u
XRy11 ry10 ry11 vss rppd w=0.5u l=13.33u
XRy12 ry11 ry12 vss rppd w=0.5u l=13.33u
XRy13 ry12 ry13 vss rppd w=0.5u l=13.33u
XRy14 ry13 ry14 vss rppd w=0.5u l=13.33u
XRy15 ry14 ry15 vss rppd w=0.5u l=13.33u
XRy16 ry15 ry16 vss rppd w=0.5u l=13.33u
XRy17 ry16 ry17 vss rppd w=0.5u l=13.33u
XRy18 ry17 ry18 vss rppd w=0.5u l=13.33u
XRy19 ry18 ry19 vss rppd w=0.5u l=13.33u
XRy20 ry19 ry20 vss rppd w=0.5u l=13.33u
XRy21 ry20 ry21 vss rppd w=0.5u l=13.33u
XRy22 ry21 ry22 vss rppd w=0.5u l=13.33u
XRy23 ry22 ry23 vss rppd w=0.5u l=13.33u
XRy24 ry23 ry24 vss rppd w=0.5u l=13.33u
XRy25 ry24 ry25 vss rppd w=0.5u l=13.33u
XRy26 ry25 ry26 vss rppd w=0.5u l=13.33u
XRy27 ry26 ry27 vss rppd w=0.5u l=13.33u
XRy28 ry27 ry28 vss rppd w=0.5u l=13.33u
XRy29 ry28 ry29 vss rppd w=0.5u l=13.33u
XRy30 ry29 ry30 vss rppd w=0.5u l=13.33u
XRy31 ry30 ry31 vss rppd w=0.5u l=13.33u
XRy32 ry31 ry32 vss rppd w=0.5u l=13.33u
XRy33 ry32 ry33 vss rppd w=0.5u l=13.33u
XRy34 ry33 ry34 vss rppd w=0.5u l=13.33u
XRy35 ry34 ry35 vss rppd w=0.5u l=13.33u
XRy36 ry35 top vss rppd w=0.5u l=13.33u
XM1 top vbrk source vss sg13_hv_nmos w=0.837u l=1u $ one finger of M1
XRs1 source rs1 vss rppd w=0.5u l=13.33u $ six times Rs of the map in unit segments
XRs2 rs1 rs2 vss rppd w=0.5u l=13.33u
XRs3 rs2 rs3 vss rppd w=0.5u l=13.33u
XRs4 rs3 rs4 vss rppd w=0.5u l=13.33u
XRs5 rs4 rs5 vss rppd w=0.5u l=13.33u
XRs6 rs5 vss vss rppd w=0.5u l=13.33u
XMd top top stack vss sg13_hv_nmos w=5.408u l=0.45u $ one finger of Md

* follower replica
* M2's copy is diode-connected through a switch, so its gate sits where the map's input would be at the break.
* Between windows the switch opens and the copy's drain junction, which forward-biases once its well falls, hangs on sense instead of vbrk.
XM2 sense vbrk stack stack sg13_hv_pmos w=6.585u l=0.4u $ one finger of M2
XMsense_switch vbrk en sense vss sg13_hv_nmos w=0.5u l=0.45u $ passes only the hold bleed, so a small switch drops under a millivolt
XMstack_bleed stack vbn vss vss sg13_hv_nmos w=0.99u l=2u $ one finger of the map's diode bleed
XMbleed hold_bleed vbn vss vss sg13_hv_nmos w=0.7u l=2.5u $ about 0.56 uA puts vbrk within 4 mV of the map peak at tt
XRtap1 vbrk tap1 vss rhigh w=0.5u l=10u $ five rhigh segments, about 160 kOhm at 27 C, carry the hold bleed and set vbrk - tap for the threshold below
XRtap2 tap1 tap2 vss rhigh w=0.5u l=10u
XRtap3 tap2 tap3 vss rhigh w=0.5u l=10u
XRtap4 tap3 tap4 vss rhigh w=0.5u l=10u
XRtap5 tap4 tap vss rhigh w=0.5u l=10u
XMbleed_switch tap en hold_bleed vss sg13_hv_nmos w=0.5u l=0.45u $ opens the bleed between windows, so vbrk holds on its capacitor instead of draining and tap rests at vbrk
XChold vbrk vss cap_cmim w=11.5u l=11.5u $ 0.2 pF holds the break between windows, so that it starts each window near its level

* threshold above the break
* The map's bit is biased towards 1 (a(b - 1) < 1 over most of the orbit), so the slicer compares x
* with vthr, which sits a step above vbrk. vthr is the output of a follower whose input pair is
* unequal: the NMOS pair shares one tail and the PMOS mirror gives each side half of it, and the wide
* side's gate sits on tap, below vbrk by the hold bleed's drop across Rtap, so that
* vthr - vbrk = Vgs(Mthr_b) - Vgs(Mthr_a) - Ibleed Rtap.
* At 85 C with vdda near 3.0 V the orbit splits into two bands that it visits in turn, with the map's
* fixed point in the gap between them, and a threshold in that gap gives a bit that strictly alternates.
* The step therefore climbs steeply with temperature, so that at 85 C the trip lies in the foot of the
* upper band and that it falls below the median in the cold. Three terms set that slope: Mthr_a deep in
* weak inversion, the drop across rhigh, whose resistance falls about 0.23 %/K, and Mthr_b in moderate
* inversion. Mthr_a alone has body effect, so the step also falls about 45 mV per volt of vdda
* (design notes, Threshold in the upper band at 85 C).
XMthr_a mirror tap common vss sg13_hv_nmos w=100u l=0.8u $ deep weak inversion for the step's temperature slope; its gate on tap draws no current; 80 um2 for matching
XMthr_b out vthr common common sg13_hv_nmos w=2.2u l=8u $ moderate inversion, W sets the step: 0.1 um more lowers it about 8 mV; 8 um long so vthr settles by the strobe
XMthr_box common vdda vss isolbox w=7.1u l=12.2u $ Mthr_b's p-well over a buried n-layer on vdda, 2.1 um beyond the gate on each side
XMthr_tail common vbn vss vss sg13_hv_nmos w=2.75u l=2u $ 2.75 uA: the slicer trips within 2 mV of vthr's DC level at tt, where 2.5 uA left it 6.4 mV high; no switch, since the rail is off between windows
XMthr_load mirror mirror rail rail sg13_hv_pmos w=4u l=4u $ mirror diode, long for matching
XMthr_mirror out mirror rail rail sg13_hv_pmos w=4u l=4u $ matches XMthr_load
XMthr_switch vthr en out vss sg13_hv_nmos w=0.5u l=0.45u $ carries no DC current; opens between windows, so vthr keeps its level and no PMOS drain hangs on it
XMthr_park out enb vss vss sg13_hv_nmos w=0.3u l=4u $ parks out at vss between windows, so every window starts from one level and the operating point with the bias off has no floating node; weak, so that it takes no charge from vthr while the switch opens
XCthr vthr vss cap_cmim w=11.5u l=11.5u $ 0.2 pF takes the comparator's kickback

* wire loads
XCtop top vss cparasitic c=3f
XCstack stack vss cparasitic c=2f
XCcommon common vss cparasitic c=2f
XCtap tap vss cparasitic c=2f
XCmirror mirror vss cparasitic c=2f
XCout out vss cparasitic c=2f
.ends
