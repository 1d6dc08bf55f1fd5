buffer step testbench, C1 charged from clear in phase 2

.param vdd=3.3 vcore=1.2
.param level1=1.2 level2=2.0 level3=2.7

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/level_shifter.spice
.include cells/tgate.spice
.include cells/fold_buffer.spice
.include cells/fold_bias.spice

.include benches/bench_sources.inc

* supplies
vanalog vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* 1 uA reference from its own supply
vreference supply_ref 0 {vdd}
xreference supply_ref iref bench_reference
* the reference node is high-impedance, and at sf and fs the operating point can run away on it without a start value
.nodeset v(iref)=0.7
.options gminsteps=60 srcsteps=60

* default fold code 8
xcode vcore 0 code0 code1 code2 code3 default_code

* clear in cycle 0, bias in cycles 1 to 3, phase 2 in cycle 1, phase 1 in cycle 3
vclear clr_c 0 pulse(0 {vcore} 0 1n 1n 124n 1u)
vbias bias_c 0 pulse(0 {vcore} 125n 1n 1n 374n 1u)
vphi2 phi2_c 0 pulse(0 {vcore} 125n 1n 1n 124n 1u)
vphi1 phi1_c 0 pulse(0 {vcore} 375n 1n 1n 124n 1u)
xclear_path vcore vdda 0 clr_c clr clrb control_path
xbias_path vcore vdda 0 bias_c en enb control_path
xphi2_path vcore vdda 0 phi2_c p2 p2b control_path
xphi1_path vcore vdda 0 phi1_c p1 p1b control_path

* gates of the map and replica on en and enb
xload_en en 0 cparasitic c=5f
xload_enb enb 0 cparasitic c=10f

xbias vdda 0 iref code0 code1 code2 code3 en vfold vbn fold_bias

* C2 loaded through TG1 from a bench source
* the source moves in cycle 6, so C2 takes level k in iteration k - 1 and the
* buffer reads it in iteration k
vlevel y_source 0 pwl(0 {level1} 750n {level1} 751n {level2} 1750n {level2} 1751n {level3})
ry y_source y 1k
xwire_y y 0 cparasitic c=5f
xtg1 y hold p1 p1b vdda 0 tgate
xc2 hold 0 cap_cmim w=12.5u l=12.5u
xwire_hold hold 0 cparasitic c=4f

* buffer path to C1, sizes as in fold_core
xbuffer vdda 0 hold out vbn en fold_buffer
xwire_out out 0 cparasitic c=4f
xtg2 out x p2 p2b vdda 0 tgate
xc1 x 0 cap_cmim w=31.5u l=31.5u
xclear x clr 0 0 sg13_hv_nmos w=1u l=0.45u
xwire_x x 0 cparasitic c=6f

* held-on copies on their own supply, one for each level
vcopy vdda_copy 0 {vdd}
vcopy_reference copy_supply_ref 0 {vdd}
xcopy_reference copy_supply_ref copy_iref bench_reference
xcopy_code vcore 0 copy_code0 copy_code1 copy_code2 copy_code3 default_code
rcopy_on vdda_copy copy_on 1k
xcopy_bias vdda_copy 0 copy_iref copy_code0 copy_code1 copy_code2 copy_code3 copy_on copy_vfold copy_vbn fold_bias
vcopy_level1 copy_in1 0 {level1}
vcopy_level2 copy_in2 0 {level2}
vcopy_level3 copy_in3 0 {level3}
xcopy1 vdda_copy 0 copy_in1 copy_out1 copy_vbn copy_on fold_buffer
xcopy2 vdda_copy 0 copy_in2 copy_out2 copy_vbn copy_on fold_buffer
xcopy3 vdda_copy 0 copy_in3 copy_out3 copy_vbn copy_on fold_buffer

.control
set num_threads=1
save p2 x hold vdda copy_in1 copy_in2 copy_in3 copy_out1 copy_out2 copy_out3
tran 0.5n 3.3u
let p2_rel = v(p2) / v(vdda)

* phase 2 of iterations 1 to 3
* x is read 1 ns before p2 falls through half supply, ahead of TG2's own charge
let errors = vector(3)
let settles = vector(3)
let shifts = vector(3)
let k = 1
while k <= 3
  let edge = k + 1
  let start = -1
  let stop = -1
  meas tran start when p2_rel=0.5 rise=$&edge
  meas tran stop when p2_rel=0.5 fall=$&edge
  let found = (start gt 0) * (stop gt start)
  if found = 0
    echo "error: phase 2 of iteration $&k not found"
    quit
  end
  let read = stop - 1n
  meas tran x_final find v(x) at=$&read
  meas tran hold_final find v(hold) at=$&read
  meas tran level find v(copy_in$&k) at=$&read
  meas tran reference find v(copy_out$&k) at=$&read

  * last exit from a 1 mV band around the final value
  let band_low = x_final - 1m
  let band_high = x_final + 1m
  meas tran band_exit when v(x)=$&band_low cross=last from=$&start to=$&read
  meas tran x_top max v(x) from=$&start to=$&read
  if x_top > band_high
    let exit_high = -1
    meas tran exit_high when v(x)=$&band_high cross=last from=$&start to=$&read
    if exit_high > band_exit
      let band_exit = exit_high
    end
  end

  let errors[k - 1] = (x_final - reference) * 1000
  let settles[k - 1] = (band_exit - start) * 1e9
  let shifts[k - 1] = (hold_final - level) * 1000
  let k = k + 1
end

let error1 = errors[0]
let error2 = errors[1]
let error3 = errors[2]
let settle1 = settles[0]
let settle2 = settles[1]
let settle3 = settles[2]
let shift1 = shifts[0]
let shift2 = shifts[1]
let shift3 = shifts[2]
echo "buffer_error1_mv = $&error1"
echo "buffer_settle_ns1 = $&settle1"
echo "buffer_c2_shift1_mv = $&shift1"
echo "buffer_error2_mv = $&error2"
echo "buffer_settle_ns2 = $&settle2"
echo "buffer_c2_shift2_mv = $&shift2"
echo "buffer_error3_mv = $&error3"
echo "buffer_settle_ns3 = $&settle3"
echo "buffer_c2_shift3_mv = $&shift3"
.endc

.end
