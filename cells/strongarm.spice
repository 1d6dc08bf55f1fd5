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

* nand latch, set by outp low
XM12 q outp vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ drives bit_out and a short wire
XM13 q qb vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ holds q high
XM14 q outp stackq vss sg13_hv_nmos w=0.6u l=0.45u $ series pair, twice minimum
XM15 stackq qb vss vss sg13_hv_nmos w=0.6u l=0.45u $ series pair, twice minimum
XM16 qb outn vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ mirror of XM12, loads outn as XM12 loads outp
XM17 qb q vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ mirror of XM13
XM18 qb outn stackqb vss sg13_hv_nmos w=0.6u l=0.45u $ mirror of XM14
XM19 stackqb q vss vss sg13_hv_nmos w=0.6u l=0.45u $ mirror of XM15
.ends
