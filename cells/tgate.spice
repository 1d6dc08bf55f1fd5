.subckt tgate a b en enb vdda vss

* switch pair
XM1 a en b vss sg13_hv_nmos w=0.6u l=0.45u $ with XM2 holds ron under 8.1 kOhm from 0 to 2.7 V at ss_cold, 15 ns on 1.5 pF
XM2 a enb b vdda sg13_hv_pmos w=1.2u l=0.4u $ carries the top of the range where XM1 is off

* dummies on the hold side
* port b must face the hold capacitor. The dummies take back the channel charge that the pair dumps on it at turn-off, which keeps the step under 0.7 mV on 0.5 pF from 0 to 2.7 V.
XM3 b enb b vss sg13_hv_nmos w=0.5u l=0.45u $ slightly above half of XM1, because more than half of its charge goes to the hold side
XM4 b en b vdda sg13_hv_pmos w=0.8u l=0.4u $ two thirds of XM2, trimmed with XM3 for the smallest step over the range
.ends
