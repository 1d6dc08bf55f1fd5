* 1 uA reference from its own supply with a 20 MOhm output resistance
* The resistance returns to 0.75 V, near the pin's level, so that 1 uA reaches iref within about 1%.
.subckt bench_reference supply iref
ireference supply source 1u
rreference source level 20meg
vlevel level 0 0.75
rseries source iref 1k
* pad, protection and wire capacitance of the bench pin, without which the integrator can stall on the source node
cpad source 0 1p
.ends

* fold code on core-level pins, 8 unless a run sets fold_code
.param fold_code=8
.subckt default_code vcore vss code0 code1 code2 code3
* the bits are subcircuit parameters, so that a run's later fold_code still reaches them;
* written inline in the B-sources, the same expressions put 1.33, 0.67, 0.33 and 1 times vcore on the pins
.param bit0={fold_code - 2 * floor(fold_code / 2)}
.param bit1={floor(fold_code / 2) - 2 * floor(fold_code / 4)}
.param bit2={floor(fold_code / 4) - 2 * floor(fold_code / 8)}
.param bit3={floor(fold_code / 8) - 2 * floor(fold_code / 16)}
bcode0 drive0 vss v = v(vcore, vss) * {bit0}
bcode1 drive1 vss v = v(vcore, vss) * {bit1}
bcode2 drive2 vss v = v(vcore, vss) * {bit2}
bcode3 drive3 vss v = v(vcore, vss) * {bit3}
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k
.ends

* core-level control through a kit buffer and a level shifter
.subckt control_path vcore vdda vss source out outb
rsource source pad 1k
xbuffer drive pad vcore vss sg13g2_buf_1
xshifter vcore vdda vss drive out outb level_shifter
.ends
