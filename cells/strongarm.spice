.subckt strongarm vdda vss inp inn clk q

* clock buffer
* every clocked gate of the cell switches on clki, and the kick dummies sit between clki
* and its copy clkd, so the dummies lose their channels on the same edge as the pair
* gains its own, and the strobe net sees one small inverter. Source and drain of a dummy
* on one net stalled ngspice's integrator on that net at ff_hot.
* The rising strobe edge is held back by a slow pull-down ahead of two sharp stages, so that
* TG2 is open before the pair turns on: phi2_c falls and strobe_c rises on one clock edge.
* The turn-on delay is 3.8 to 4.1 ns over tt, ss_cold and ff_hot (strongarm bench, sa_decision_ns
* against the cell without it, hand runs); the falling edge, which resets the cell, is not delayed.
XMd1p clka clk vdda vdda sg13_hv_pmos w=1u l=0.4u $ small load on the strobe net, quick reset edge
XMd1n clka clk vss vss sg13_hv_nmos w=0.3u l=8u $ slow fall sets the turn-on delay
XMd1c vss clka vss vss sg13_hv_nmos w=2u l=2u $ gate capacitance on clka, about 3 ns of turn-on delay with XMd1n
XMd2p clkc clka vdda vdda sg13_hv_pmos w=1u l=0.4u $ restores a sharp edge
XMd2n clkc clka vss vss sg13_hv_nmos w=0.5u l=0.45u $ restores a sharp edge
XMb1p clkb clkc vdda vdda sg13_hv_pmos w=1u l=0.4u $ the old first stage, now driven by the sharp clkc, sized as before
XMb1n clkb clkc vss vss sg13_hv_nmos w=0.5u l=0.45u $ the old first stage, now driven by the sharp clkc, sized as before
XMb2p clki clkb vdda vdda sg13_hv_pmos w=2u l=0.4u $ drives the tail, the resets and the dummies' sources
XMb2n clki clkb vss vss sg13_hv_nmos w=1u l=0.45u $ pulls clki down for the reset edge
XMb3p clkd clkb vdda vdda sg13_hv_pmos w=2u l=0.4u $ drives the dummies' drains, a copy of XMb2p
XMb3n clkd clkb vss vss sg13_hv_nmos w=1u l=0.45u $ copy of XMb2n

* input pair and tail
XM1 drainp inp tail vss sg13_hv_nmos w=8u l=4u $ 32 um2 for a threshold mismatch near 2 mV sigma, pair and latch together (kit: 7 mV um per device)
XM2 drainn inn tail vss sg13_hv_nmos w=8u l=4u $ matches XM1
XM3 tail clki vss vss sg13_hv_nmos w=2u l=0.45u $ fast tail pull-down for a quick decision at ss_cold
XMtr tail clki vdda vdda sg13_hv_pmos w=1u l=0.4u $ lifts the tail to vdda in reset, so the pair's channel charge returns at once and x keeps no residue

* kick cancellation
* Each input pair device draws about 30 fC of channel charge from its gate as the tail
* falls, which on vbrk's 0.2 pF is a 70 to 110 mV dip and as much trip offset. A dummy
* with source and drain on the buffered clock has its channel in reset and loses it on the strobe edge,
* giving the charge back. Same type and length as the pair, so it tracks the threshold;
* the width is about 0.6 of the pair's, for the pair's saturated channel plus its overlap.
XMk1 clki inp clkd vss sg13_hv_nmos w=4.8u l=4u $ cancels XM1's channel charge on inp
XMk2 clki inn clkd vss sg13_hv_nmos w=4.8u l=4u $ matches XMk1 on inn

* regenerative pair
XM4 outp outn drainp vss sg13_hv_nmos w=3u l=2u $ 6 um2, its threshold mismatch reaches the input divided by the pair's gain
XM5 outn outp drainn vss sg13_hv_nmos w=3u l=2u $ matches XM4
XM6 outp outn vdda vdda sg13_hv_pmos w=2u l=1u $ restores the losing side to vdda, 2 um2 for mismatch
XM7 outn outp vdda vdda sg13_hv_pmos w=2u l=1u $ matches XM6

* reset with clki low
XM8 outp clki vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ precharges outp within a few ns
XM9 outn clki vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ matches XM8
XM10 drainp clki vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ minimum, clears the memory of the last decision on drainp
XM11 drainn clki vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ matches XM10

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
XC9 clki vss cparasitic c=2f $ local wire to the dummies and the tail
XC10 clkd vss cparasitic c=2f $ local wire to the dummies
.ends
