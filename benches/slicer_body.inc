.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/level_shifter.spice
.include cells/fold_bias.spice
.include cells/break_replica.spice
.include cells/strongarm.spice
.include cells/bit_out.spice

.include benches/bench_sources.inc

* supplies
vanalog vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* 1 uA reference from its own supply
vreference supply_ref 0 {vdd}
xreference supply_ref iref bench_reference

* default fold code 8
xcode vcore 0 code0 code1 code2 code3 default_code

* bias in cycles 1 to 3 and strobe in cycle 2 of every iteration
* vhold adds vcore to bias_c only for the operating point that reads the DC break
vbias bias_pulse 0 pulse(0 {vcore} 125n 1n 1n 374n {period})
vhold bias_c bias_pulse 0
vstrobe strobe_c 0 pulse(0 {vcore} 250n 1n 1n 124n {period})
xbias_path vcore vdda 0 bias_c en enb control_path
xstrobe_path vcore vdda 0 strobe_c strobe strobeb control_path

* gates of the map and buffer on en and enb
xload_en en 0 cparasitic c=5f
xload_enb enb 0 cparasitic c=5f

* switched bias and replica
xbias vdda 0 iref code0 code1 code2 code3 en vfold vbn fold_bias
xreplica vdda 0 vfold vbn en enb vbrk vthr break_replica
xwire_vbrk vbrk 0 cparasitic c=2f
xwire_vthr vthr 0 cparasitic c=5f

* held x
* The staircase holds its start level for the first two iterations, while vbrk and vthr
* come up from the operating point with the bias off, then rises one step in
* cycle 6 of every iteration. The control block sets the start and the step from
* the DC threshold of this same replica, so a mismatch sample compares the trip point
* with its own break and threshold. The 200 kOhm feed (0.3 us on 1.5 pF) lets x settle between
* strobes and is far too slow to take the kick off x within a decision.
vstair_start stair_start 0 0.9
vstair_step stair_step 0 0.02
bstair stair 0 v=v(stair_start) + v(stair_step) * max(0, floor(max(0, time - 750n) / {period}) + min(1, (max(0, time - 750n) / {period} - floor(max(0, time - 750n) / {period})) * {period} / 5n) - 2)
xfeed stair x 0 rhigh w=0.5u l=74u
xhold x 0 cap_cmim w=31.5u l=31.5u
xwire_x x 0 cparasitic c=10f

* comparator, read by bit_out into a standard cell
xslicer vdda 0 vthr x strobe q strongarm
xwire_q q 0 cparasitic c=3f
xbit vcore 0 q bit_c bit_out
xsink sink bit_c vcore 0 sg13g2_buf_1

.control
set num_threads=1
* figures of the 50 kS/s deck carry _slow in their names
set suffix = ""
if iteration > 5u
  set suffix = "_slow"
end
save v(strobe) v(q) v(x) v(vbrk) v(vthr) v(vdda) v(vcore)

* vectors made before the first analysis live in the const plot, which every later plot sees
let vc = 0
let vbrk_dc = 0
let vthr_dc = 0
let pass = 1
let start = 0
let step = 0.02
let strobes = 11
let stop = 0
let found = 0
let count = 1
let last_q = -1
let x_last = 0
let trip_edge = 0
let trip_x = 0

* DC break and threshold of this replica: bias held on for an operating point
op
let vc = v(vcore)
alter vhold dc = $&vc
op
let vbrk_dc = v(vbrk)
let vthr_dc = v(vthr)
alter vhold dc = 0

* three passes over a staircase: 25 mV steps from 150 mV under the DC threshold,
* then 5 mV steps from 15 mV under the first trip, then 1 mV steps from 3.5 mV
* under the second. The first two strobes of each pass only bring vbrk and vthr to
* their periodic state and are not read.
let start = vthr_dc - 0.15
let step = 0.025
let strobes = 11
while pass <= 3
  alter vstair_start dc = $&start
  alter vstair_step dc = $&step
  let stop = strobes * iteration
  tran 2n $&stop 0 $&max_step
  let strobe_rel = v(strobe) / v(vdda)
  let q_rel = v(q) / v(vdda)

  * first strobe whose decision differs from the one before
  let found = 0
  let count = 3
  let last_q = -1
  while count <= strobes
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
  if pass = 1
    let start = trip_x - 0.015
    let step = 0.005
    let strobes = 9
  end
  if pass = 2
    let start = trip_x - 0.0035
    let step = 0.001
    let strobes = 10
  end
  let pass = pass + 1
end

* vthr is read 1 ns ahead of the strobe edge, because its kick starts within the edge
let before = trip_edge - 1n
let after = trip_edge + 30n
meas tran vbrk_strobe find v(vbrk) at=$&before
meas tran vthr_strobe find v(vthr) at=$&before
let idle_end = trip_edge - 126n
meas tran vthr_idle_end find v(vthr) at=$&idle_end
meas tran vthr_low min v(vthr) from=$&before to=$&after
let decision = -1
meas tran decision when q_rel=0.5 cross=1 from=$&trip_edge
let trip_mv = (trip_x - vbrk_dc) * 1000
let step_mv = (vthr_dc - vbrk_dc) * 1000
let trip_thr_mv = (trip_x - vthr_dc) * 1000
let trip_strobe_mv = (trip_x - vthr_strobe) * 1000
let brk_short_mv = (vbrk_strobe - vbrk_dc) * 1000
let short_mv = (vthr_strobe - vthr_dc) * 1000
let kick_mv = (vthr_low - vthr_strobe) * 1000
let decision_ns = (decision - trip_edge) * 1e9
echo "trip_minus_vbrk{$suffix}_mv = $&trip_mv"
echo "vthr_minus_vbrk{$suffix}_mv = $&step_mv"
echo "trip_minus_vthr{$suffix}_mv = $&trip_thr_mv"
echo "trip_minus_vthr_strobe{$suffix}_mv = $&trip_strobe_mv"
echo "vbrk_dc{$suffix}_v = $&vbrk_dc"
echo "vthr_dc{$suffix}_v = $&vthr_dc"
echo "vthr_at_strobe{$suffix}_v = $&vthr_strobe"
echo "vthr_idle_end{$suffix}_v = $&vthr_idle_end"
echo "vbrk_short{$suffix}_mv = $&brk_short_mv"
echo "vthr_short{$suffix}_mv = $&short_mv"
echo "vthr_kick{$suffix}_mv = $&kick_mv"
if decision > trip_edge
  echo "decision{$suffix}_ns = $&decision_ns"
else
  echo "error: q did not settle after the strobe at the trip"
end
.endc
