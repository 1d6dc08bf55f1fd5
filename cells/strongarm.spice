.subckt strongarm vdda vss inp inn clk q

* input pair and tail
XM1 drainp inp tail vss sg13_hv_nmos w=0.5u l=0.45u $ near minimum, gate capacitance floating on the 1.5 pF hold stays under 1.2 fF
XM2 drainn inn tail vss sg13_hv_nmos w=0.5u l=0.45u $ matches XM1
XM3 tail clk vss vss sg13_hv_nmos w=2u l=0.45u $ fast tail pull-down for a quick decision at ss_cold

* regenerative pair
XM4 outp outn drainp vss sg13_hv_nmos w=1u l=0.45u $ latch gain, small enough to keep the kick on the inputs low
XM5 outn outp drainn vss sg13_hv_nmos w=1u l=0.45u $ matches XM4
XM6 outp outn vdda vdda sg13_hv_pmos w=1u l=0.4u $ restores the losing side to vdda
XM7 outn outp vdda vdda sg13_hv_pmos w=1u l=0.4u $ matches XM6

* reset with clk low
XM8 outp clk vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ precharges outp within a few ns
XM9 outn clk vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ matches XM8
XM10 drainp clk vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ minimum, clears the memory of the last decision on drainp
XM11 drainn clk vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ matches XM10

* output inverters
* the latch is buffered so that both outputs see the same load whatever the held bit, because a direct nand latch loaded them unequally and gave the comparator hysteresis
XM12 setp outp vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ minimum, equal light load on outp
XM13 setp outp vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, equal light load on outp
XM14 setn outn vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ mirror of XM12
XM15 setn outn vss vss sg13_hv_nmos w=0.3u l=0.45u $ mirror of XM13

* nor latch, set by setp high
XM16 q setn stackq vdda sg13_hv_pmos w=1.2u l=0.4u $ series pair, four times minimum to drive bit_out
XM17 stackq qb vdda vdda sg13_hv_pmos w=1.2u l=0.4u $ series pair, four times minimum to drive bit_out
XM18 q setn vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, resets q
XM19 q qb vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, holds q low
XM20 qb setp stackqb vdda sg13_hv_pmos w=1.2u l=0.4u $ mirror of XM16
XM21 stackqb q vdda vdda sg13_hv_pmos w=1.2u l=0.4u $ mirror of XM17
XM22 qb setp vss vss sg13_hv_nmos w=0.3u l=0.45u $ mirror of XM18
XM23 qb q vss vss sg13_hv_nmos w=0.3u l=0.45u $ mirror of XM19

* estimated wire loads, equal on both halves
XC1 tail vss cparasitic c=1f $ short local wire
XC2 drainp vss cparasitic c=1f $ short local wire
XC3 drainn vss cparasitic c=1f $ short local wire
XC4 outp vss cparasitic c=1f $ short local wire
XC5 outn vss cparasitic c=1f $ short local wire
XC6 setp vss cparasitic c=1f $ short local wire
XC7 setn vss cparasitic c=1f $ short local wire
XC8 qb vss cparasitic c=1f $ short local wire
.ends
