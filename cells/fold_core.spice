.subckt fold_core vdda vss x xfb vfold vbn en enb p1 p1b clr p2 p2b

* map and first hold
Xmap vdda vss x y vfold vbn en enb map_cell
Xtg1 y hold p1 p1b vdda vss tgate
XC2 hold vss cap_cmim w=12.5u l=12.5u $ 0.25 pF with M4 gives 0.3 pF, about 15 ns against Ry at ss with wcs
Xbuffer vdda vss hold out vbn en fold_buffer

* second hold and clear
Xtg2 out xfb p2 p2b vdda vss tgate
* six units of C2 in parallel, 1.5 pF, kT/C near 53 uV and kickback under 1 mV
XC1_1 xfb vss cap_cmim w=12.5u l=12.5u
XC1_2 xfb vss cap_cmim w=12.5u l=12.5u
XC1_3 xfb vss cap_cmim w=12.5u l=12.5u
XC1_4 xfb vss cap_cmim w=12.5u l=12.5u
XC1_5 xfb vss cap_cmim w=12.5u l=12.5u
XC1_6 xfb vss cap_cmim w=12.5u l=12.5u
XMclear xfb clr vss vss sg13_hv_nmos w=1u l=0.45u $ empties 1.5 pF to a few uV within a cycle
.ends
