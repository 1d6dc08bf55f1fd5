* core-level control through a kit buffer and a level shifter
.subckt control_path vcore vdda vss source out outb
rsource source pad 1k
xbuffer drive pad vcore vss sg13g2_buf_1
xshifter vcore vdda vss drive out outb level_shifter
.ends
