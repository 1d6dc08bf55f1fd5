slicer testbench, kickback onto the break replica

.param vdd=3.3 vcore=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/level_shifter.spice
.include cells/fold_bias.spice
.include cells/break_replica.spice
.include cells/strongarm.spice
.include cells/bit_out.spice

.include benches/control_path.inc

* supplies
vanalog vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* 1 uA reference from its own supply, 20 MOhm source resistance
vreference supply_ref 0 {vdd}
ireference supply_ref ref_source 1u
rreference supply_ref ref_source 20meg
rref_series ref_source iref 1k

* default fold code 8
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 vcore code3 1k

* bias in cycles 1 to 3 and strobe in cycle 2 of every 1 us iteration
vbias bias_c 0 pulse(0 {vcore} 125n 1n 1n 374n 1u)
vstrobe strobe_c 0 pulse(0 {vcore} 250n 1n 1n 124n 1u)
xbias_path vcore vdda 0 bias_c en enb control_path
xstrobe_path vcore vdda 0 strobe_c strobe strobeb control_path

* gates of the map and buffer on en and enb
xload_en en 0 cparasitic c=5f
xload_enb enb 0 cparasitic c=5f

* switched bias and replica
xbias vdda 0 iref code0 code1 code2 code3 en vfold vbn fold_bias
xreplica vdda 0 vfold vbn en enb vbrk break_replica
xwire_vbrk vbrk 0 cparasitic c=5f

* held-on copy on its own supply for the DC break
vcopy vdda_copy 0 {vdd}
vcopy_reference copy_supply_ref 0 {vdd}
icopy_reference copy_supply_ref copy_ref_source 1u
rcopy_reference copy_supply_ref copy_ref_source 20meg
rcopy_ref_series copy_ref_source copy_iref 1k
rcopy_code0 copy_code0 0 1k
rcopy_code1 copy_code1 0 1k
rcopy_code2 copy_code2 0 1k
rcopy_code3 vcore copy_code3 1k
rcopy_on vdda_copy copy_en 1k
rcopy_off copy_enb 0 1k
xcopy_bias vdda_copy 0 copy_iref copy_code0 copy_code1 copy_code2 copy_code3 copy_en copy_vfold copy_vbn fold_bias
xcopy_replica vdda_copy 0 copy_vfold copy_vbn copy_en copy_enb copy_vbrk break_replica

* held x
* the staircase rises one step in cycle 6 of every iteration from an offset below
* the DC break, both set by the control block. The 1 MOhm feed (1.5 us on 1.5 pF)
* lets x follow the steps yet holds the kick on x within a few percent over a strobe.
vstair_start stair_start 0 -0.14
vstair_step stair_step 0 0.012
bstair stair 0 v=v(copy_vbrk) + v(stair_start) + v(stair_step) * (floor(max(0, time - 750n) / 1u) + min(1, 200 * (max(0, time - 750n) / 1u - floor(max(0, time - 750n) / 1u))))
xfeed stair x 0 rhigh w=0.5u l=368u
xhold x 0 cap_cmim w=31.5u l=31.5u
xwire_x x 0 cparasitic c=10f

* comparator, read by bit_out into a standard cell
xslicer vdda 0 vbrk x strobe q strongarm
xwire_q q 0 cparasitic c=3f
xbit vcore 0 q bit_c bit_out
xsink sink bit_c vcore 0 sg13g2_buf_1

.control
set num_threads=1
save v(strobe) v(q) v(x) v(vbrk) v(copy_vbrk) v(vdda)

* coarse pass in 12 mV steps from 140 mV under the break, then a fine pass in
* 2 mV steps from 14 mV under the coarse trip
let pass = 1
let strobes = 16
set stop_time = 16u
while pass <= 2
  if pass = 2
    alter vstair_start dc = $coarse_start
    alter vstair_step dc = 0.002
    let strobes = 15
    set stop_time = 15u
  end
  tran 2n $stop_time
  let strobe_rel = v(strobe) / v(vdda)
  let q_rel = v(q) / v(vdda)

  * first strobe whose decision differs from the one before
  let found = 0
  let count = 1
  let last_q = -1
  while count < strobes
    meas tran edge when strobe_rel=0.5 rise=$&count
    let sample = edge - 1n
    let read = edge + 110n
    meas tran x_now find v(x) at=$&sample
    meas tran q_now find q_rel at=$&read
    if found = 0
      if last_q > -1
        if abs(q_now - last_q) > 0.5
          let trip_edge = edge
          let trip_x = (x_now + x_last) / 2
          let found = 1
        end
      end
    end
    let last_q = q_now
    let x_last = x_now
    let count = count + 1
  end
  if found = 0
    echo "error: the decision never changed over the staircase of pass $&pass"
    quit
  end
  meas tran vbrk_dc find v(copy_vbrk) at=$&trip_edge
  let start = trip_x - vbrk_dc - 0.014
  set coarse_start = "$&start"
  let pass = pass + 1
end

* vbrk is read 1 ns ahead of the strobe edge, because its kick starts within the edge
let before = trip_edge - 1n
meas tran vbrk_strobe find v(vbrk) at=$&before
let decision = -1
meas tran decision when q_rel=0.5 cross=1 from=$&trip_edge
let trip_mv = (trip_x - vbrk_dc) * 1000
let decision_ns = (decision - trip_edge) * 1e9
echo "trip_minus_vbrk_mv = $&trip_mv"
echo "vbrk_dc_v = $&vbrk_dc"
echo "vbrk_at_strobe_v = $&vbrk_strobe"
if decision > trip_edge
  echo "decision_ns = $&decision_ns"
else
  echo "error: q did not settle after the strobe at the trip"
end
.endc

.end
