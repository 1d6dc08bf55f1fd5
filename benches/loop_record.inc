* record of the loop decks, run to record_stop with the supplies read at level_time and the supply
* power averaged from power_from to power_to
* fold_core is simulated from its extraction, where the map's switch gate is the flat net xmap_gate
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda vcore xdut.x xdut.xcore.hold xdut.p1 xdut.p2 xdut.xcore.xmap_gate xdut.xslicer.clki xdut.vfold bit bit_valid power
tran 20n $&record_stop
let x = v(xdut.x)
let c2 = v(xdut.xcore.hold)
let p1 = v(xdut.p1)
let p1sw = v(vdda) - v(xdut.xcore.xmap_gate)
let p2 = v(xdut.p2)
let strobe = v(xdut.xslicer.clki)
let m3_drive = v(vdda) - v(xdut.vfold)
wrdata loop.txt x c2 p1 p1sw p2 strobe m3_drive bit bit_valid
meas tran vdd_level find v(vdda) at=$&level_time
meas tran vcore_level find v(vcore) at=$&level_time
meas tran power_uw avg v(power) from=$&power_from to=$&power_to
echo "vdd = $&vdd_level" > levels.txt
echo "vcore = $&vcore_level" >> levels.txt
echo "power_uw = $&power_uw" >> levels.txt
.endc
