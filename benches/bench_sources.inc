* 1 uA reference sunk from its own supply through a 20 MOhm source resistance
.subckt bench_reference supply iref
ireference supply source 1u
rreference supply source 20meg
rseries source iref 1k
* pad, protection and wire capacitance of the bench pin, without which the integrator can stall on the source node
cpad source 0 1p
.ends

* default fold code 8 on core-level pins
.subckt default_code vcore vss code0 code1 code2 code3
rcode0 code0 vss 1k
rcode1 code1 vss 1k
rcode2 code2 vss 1k
rcode3 vcore code3 1k
.ends

* core-level control through a kit buffer and a level shifter
.subckt control_path vcore vdda vss source out outb
rsource source pad 1k
xbuffer drive pad vcore vss sg13g2_buf_1
xshifter vcore vdda vss drive out outb level_shifter
.ends
