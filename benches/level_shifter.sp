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

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdda) v(vcore) i(vsupply)
tran 20p 1u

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
.endc

.end
