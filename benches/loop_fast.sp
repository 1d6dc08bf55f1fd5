megrim-fold loop at 1 MS/s, 60 iterations from reset release

.param vdd=3.3 vcore=1.2
.include benches/loop_common.inc
.include benches/open_loop_copy.inc
* the post script's --start in signoff/megrim.toml is this release time
.param seq_release=2u seq_rate=0

.meas tran power_uw avg v(power) from=12u to=62u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda vcore xdut.x xdut.xcore.hold xdut.p1 xdut.p2 xdut.xcore.xmap.gate xdut.xcore.xbuffer.gate bit bit_valid power copy_x_source copy_x copy_xfb
tran 20n 64u
let x = v(xdut.x)
let c2 = v(xdut.xcore.hold)
let p1 = v(xdut.p1)
let p1sw = v(vdda) - v(xdut.xcore.xmap.gate)
let p2 = v(xdut.p2)
let p2sw = v(xdut.xcore.xbuffer.gate)
let copy_source = v(copy_x_source)
let copy_f = v(copy_xfb)
wrdata loop.txt x c2 p1 p1sw p2 p2sw bit bit_valid copy_source copy_x copy_f
meas tran vdd_level find v(vdda) at=63u
meas tran vcore_level find v(vcore) at=63u
echo "vdd = $&vdd_level" > levels.txt
echo "vcore = $&vcore_level" >> levels.txt
.endc
.end
