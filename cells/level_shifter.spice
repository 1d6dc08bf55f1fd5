.subckt level_shifter vcore vdda vss in out outb

* input inverter on the core supply
XM1 inb in vcore vcore sg13_hv_pmos w=2u l=0.4u $ 1.08 V drive leaves 0.3 V overdrive, wide to turn XM4 on fast and shorten its fight
XM2 inb in vss vss sg13_hv_nmos w=0.5u l=0.45u $ full 1.08 V gate drive, small is enough

* cross-coupled stage
XM3 left in vss vss sg13_hv_nmos w=2u l=0.45u $ must beat XM5 with a 1.08 V gate at ss, -40 C, 3.6 V
XM4 right inb vss vss sg13_hv_nmos w=2u l=0.45u $ mirror of XM3
XM5 left right vdda vdda sg13_hv_pmos w=0.3u l=1u $ weak so that the pull-downs win, short enough that the rising node is quick and crowbar stays low
XM6 right left vdda vdda sg13_hv_pmos w=0.3u l=1.2u $ longer than XM5, which with XMoff gives over 0.4 V of margin on the power-up state

* off state without vcore
* with vcore at 0 V both pull-downs are off and the pair would come up in either state. XMoff pulls right low once left rises, so vdda alone brings out low and every stage it drives stays off.
XMoff right left vss vss sg13_hv_nmos w=0.3u l=0.45u $ short, so that it wins the race against XM6 as vdda ramps; off whenever out is high

* output buffers
* each output is buffered from the node of its own sense through a minimum inverter, so the slow rising node sees a small gate and the driver gets a sharp edge
XM7 middle right vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ minimum, only drives XM9 and XM10
XM8 middle right vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, only drives XM9 and XM10
XM9 out middle vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ 30 fF in about 1 ns, small to keep charge per edge low
XM10 out middle vss vss sg13_hv_nmos w=0.3u l=0.45u $ 30 fF in about 1 ns with a full 3.3 V gate
XM11 middleb left vdda vdda sg13_hv_pmos w=0.3u l=0.4u $ same as XM7
XM12 middleb left vss vss sg13_hv_nmos w=0.3u l=0.45u $ same as XM8
XM13 outb middleb vdda vdda sg13_hv_pmos w=0.6u l=0.4u $ same as XM9
XM14 outb middleb vss vss sg13_hv_nmos w=0.3u l=0.45u $ same as XM10

* estimated wire loads
XC1 inb vss cparasitic c=1f $ short local wire
XC2 left vss cparasitic c=1f $ short local wire
XC3 right vss cparasitic c=1f $ short local wire
XC4 middle vss cparasitic c=1f $ short local wire
XC5 middleb vss cparasitic c=1f $ short local wire
.ends
