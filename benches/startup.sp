megrim-fold start-up from discharged holds

.param vdd=3.3 vcore=1.2
.include benches/loop_common.inc
* the post script's --start in signoff/megrim.toml is this release time
.param seq_release=1.2u seq_rate=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda vcore xdut.x xdut.vbrk xdut.p1 bit bit_valid
tran 20n 14u
let x = v(xdut.x)
let vbrk = v(xdut.vbrk)
let p1 = v(xdut.p1)
wrdata loop.txt x vbrk p1 bit bit_valid
meas tran vdd_level find v(vdda) at=13.5u
meas tran vcore_level find v(vcore) at=13.5u
echo "vdd = $&vdd_level" > levels.txt
echo "vcore = $&vcore_level" >> levels.txt
.endc
.end
