.subckt map_cell vdda vss x y vfold vbn en enb

* power switch
* the switch gate lags enb by two slow inverters, so that TG1 is open before the map collapses
XMdelay1p late enb vdda vdda sg13_hv_pmos w=0.3u l=2u $ long channel sets the turn-off lag
XMdelay1n late enb vss vss sg13_hv_nmos w=0.3u l=2u $ long channel sets the turn-off lag
XMdelay2p gate late vdda vdda sg13_hv_pmos w=0.3u l=2u $ weak pull-up on the switch gate is the turn-off edge, about 5 ns after TG1 opens at tt
XMdelay2n gate late vss vss sg13_hv_nmos w=0.6u l=0.45u $ quick turn-on
XMswitch rail gate vdda vdda sg13_hv_pmos w=20u l=0.4u $ wide, so that M3 and Ry keep their headroom at the largest map current

* fold
* six fingers on every device, so that the break replica holds one finger of each
XM3 y vfold rail rail sg13_hv_pmos w=1.98u l=1u ng=6 $ shared load, 4 times the fold_bias diode, about 16 uA at the default code
XRy1 rail ry1 vss rppd w=0.5u l=13.33u $ six unit segments, 41.6 kOhm, set the falling slope against Rs and M1, and about 13 ns of settling on C2
XRy2 ry1 ry2 vss rppd w=0.5u l=13.33u
XRy3 ry2 ry3 vss rppd w=0.5u l=13.33u
XRy4 ry3 ry4 vss rppd w=0.5u l=13.33u
XRy5 ry4 ry5 vss rppd w=0.5u l=13.33u
XRy6 ry5 y vss rppd w=0.5u l=13.33u
XM1 y x source vss sg13_hv_nmos w=5.022u l=1u ng=6 $ common source, wide enough that Rs dominates its 1/gm
XRs source vss vss rppd w=0.5u l=13.33u $ one unit segment, 6.9 kOhm with 1/gm1 gives a falling slope of about -2.5
XMd y y stack vss sg13_hv_nmos w=32.448u l=0.45u ng=6 $ level-shift diode, cuts the follower off near the break point; wide for low 1/gm on the rising branch
XM2 vss x stack stack sg13_hv_pmos w=39.51u l=0.4u ng=6 $ source follower, body on its source; wide for a rising slope near 0.75
XMbleed stack vbn vss vss sg13_hv_nmos w=5.94u l=2u ng=6 $ 5.9 uA keeps the diode conducting as M2 cuts off, which narrows the rounded top of the map
.ends
