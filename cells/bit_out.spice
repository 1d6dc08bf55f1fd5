.subckt bit_out vcore vss a y
XM1 y a vcore vcore sg13_hv_pmos w=2u l=0.4u $ only 0.3 V of overdrive at ss_cold, wide for a standard cell input plus 20 fF in a few ns
XM2 y a vss vss sg13_hv_nmos w=0.5u l=0.45u $ its gate sees the full 3.3 V, small is enough
.ends
