level shifter testbench

.param vdd=3.3 vcore=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/level_shifter.spice

* supplies
vsupply vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* core-level input through a kit buffer
vstim stim 0 pulse(0 {vcore} 100n 1n 1n 400n 1u)
rstim stim pad 1k
xbuffer in pad vcore 0 sg13g2_buf_1

* shifter with its gate loads
xshifter vcore vdda 0 in out outb level_shifter
xloadout out 0 cparasitic c=30f
xloadoutb outb 0 cparasitic c=30f

* unpowered core domain
* a second shifter sees vdda rise in 1 us with vcore held at 0 V, and must come up with out low
vunpowered_supply vdda_alone 0 pwl(0 0 1u {vdd})
vunpowered_core vcore_off 0 0
xunpowered_buffer in_off pad_off vcore_off 0 sg13g2_buf_1
rpad_off pad_off 0 1k
xunpowered vcore_off vdda_alone 0 in_off out_off outb_off level_shifter
xloadout_off out_off 0 cparasitic c=30f
xloadoutb_off outb_off 0 cparasitic c=30f

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdda) v(vcore) i(vsupply) v(out_off) v(outb_off) i(vunpowered_supply)
tran 20p 2u

let inrel = v(in) / v(vcore)
let outrel = v(out) / v(vdda)
let supply = -i(vsupply)
meas tran rise_delay trig inrel val=0.5 rise=1 targ outrel val=0.5 rise=1
meas tran fall_delay trig inrel val=0.5 fall=1 targ outrel val=0.5 fall=1
meas tran charge_rise integ supply from=80n to=300n
meas tran charge_fall integ supply from=480n to=700n
meas tran idle_high avg supply from=380n to=480n
meas tran idle_low avg supply from=880n to=980n

let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9
let rise_pc = charge_rise * 1e12
let fall_pc = charge_fall * 1e12
let idle_na = max(abs(idle_high), abs(idle_low)) * 1e9
echo "ls_rise_delay_ns = $&rise_ns"
echo "ls_fall_delay_ns = $&fall_ns"
echo "ls_charge_rise_pc = $&rise_pc"
echo "ls_charge_fall_pc = $&fall_pc"
echo "ls_idle_na = $&idle_na"

* state with vcore at 0 V, from 0.5 us after the ramp
meas tran unpowered_out max v(out_off) from=1.5u to=2u
meas tran unpowered_outb min v(outb_off) from=1.5u to=2u
let unpowered_supply = -i(vunpowered_supply)
meas tran unpowered_idle avg unpowered_supply from=1.5u to=2u
let unpowered_na = unpowered_idle * 1e9
echo "ls_unpowered_out_v = $&unpowered_out"
echo "ls_unpowered_outb_v = $&unpowered_outb"
echo "ls_unpowered_na = $&unpowered_na"
.endc

.end
