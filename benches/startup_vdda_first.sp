megrim-fold start-up with vdda 10 us before vcore

.param vdd=3.3 vcore=1.2
.include benches/loop_common.inc
* vcore is up at 11 us, which is the post script's --start in signoff/megrim.toml
.param vcore_start=10u
.param seq_release=11.2u seq_rate=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda vcore i(vanalog) xdut.x xdut.vbrk xdut.p1 xdut.en bit bit_valid
tran 20n 24u
let x = v(xdut.x)
let vbrk = v(xdut.vbrk)
let p1 = v(xdut.p1)
wrdata loop.txt x vbrk p1 bit bit_valid
meas tran vdd_level find v(vdda) at=23.5u
meas tran vcore_level find v(vcore) at=23.5u
echo "vdd = $&vdd_level" > levels.txt
echo "vcore = $&vcore_level" >> levels.txt

* vdda alone, from 2 us after its ramp to 1 us before vcore starts
let supply = -i(vanalog)
meas tran vdda_only avg supply from=3u to=9u
meas tran vdda_only_en max v(xdut.en) from=3u to=9u
let idle_vdda_only_na = vdda_only * 1e9
echo "idle_vdda_only_na = $&idle_vdda_only_na"
echo "vdda_only_en_v = $&vdda_only_en"

* idle of three iterations after start-up, from 300 ns after TG1 opens to 50 ns before the clear
* the first 300 ns are left out, because the current from the window still decays there
let p1_rel = p1 / vdd_level
let total = 0
let iteration = 1
while iteration <= 3
  let open = -1
  meas tran open when p1_rel=0.5 fall=$&iteration td=19u
  if open < 19u
    echo "error: phase 1 edge $&iteration after 19 us not found"
    quit
  end
  let start = open + 300n
  let stop = open + 450n
  meas tran idle avg supply from=$&start to=$&stop
  let total = total + idle
  let iteration = iteration + 1
end
let idle_running_na = total / 3 * 1e9
echo "idle_running_na = $&idle_running_na"
.endc
.end
