bias skew testbench, C2 held after phase 1 with bias_c 1 ns early, on time and 1 ns late

.param vdd=3.3 vcore=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/level_shifter.spice
.include cells/tgate.spice
.include cells/map_cell.spice
.include cells/fold_buffer.spice
.include cells/fold_core.spice
.include cells/fold_bias.spice

.include benches/bench_sources.inc

* loop core with its bias and control paths
* every copy has its own reference and paths, so that only the bias_c edge differs
.subckt skew_copy vdda vcore bias_c phi2_c phi1_c x_source
vreference supply_ref 0 {vdd}
xreference supply_ref iref bench_reference
xcode vcore 0 code0 code1 code2 code3 default_code
xbias_path vcore vdda 0 bias_c en enb control_path
xphi2_path vcore vdda 0 phi2_c p2 p2b control_path
xphi1_path vcore vdda 0 phi1_c p1 p1b control_path
rclear clr 0 1k
xload_en en 0 cparasitic c=5f
xload_enb enb 0 cparasitic c=10f
rx x_source x 1k
xbias vdda 0 iref code0 code1 code2 code3 en vfold vbn fold_bias
xcore vdda 0 x xfb vfold vbn en enb p1 p1b clr p2 p2b fold_core
.ends

* supplies
* the copies' supplies rise in the first 20 ns, so the DC sweep and the transient start from
* unpowered copies. ngspice fails to converge on three powered copies at some sweep points
* and corners. Each reference has its own supply, so vbn is settled from the start.
vanalog vdda 0 pwl(0 0 20n {vdd})
vcoresupply vcore 0 pwl(0 0 20n {vcore})

* phases of two iterations
* phi1_c falls at 500 ns. The copies' bias_c falls 1 ns before it, with it and 1 ns after it.
vphi2 phi2_c 0 pulse(0 {vcore} 125n 1n 1n 124n 1u)
vphi1 phi1_c 0 pulse(0 {vcore} 375n 1n 1n 124n 1u)
vbias_early bias_early 0 pulse(0 {vcore} 125n 1n 1n 373n 1u)
vbias_on_time bias_on_time 0 pulse(0 {vcore} 125n 1n 1n 374n 1u)
vbias_late bias_late 0 pulse(0 {vcore} 125n 1n 1n 375n 1u)

* x held on the falling branch in iteration 1 and on the rising branch in iteration 2
* the control block sets both levels from the DC sweep before the transient
vfalling falling 0 1
vrising rising 0 1
bx x_source 0 v=v(falling) + (v(rising) - v(falling)) * min(1, max(0, (time - 750n) / 1n))

xearly vdda vcore bias_early phi2_c phi1_c x_source skew_copy
xon_time vdda vcore bias_on_time phi2_c phi1_c x_source skew_copy
xlate vdda vcore bias_late phi2_c phi1_c x_source skew_copy

* held-on copy on its own supplies for the DC map, powered only in the DC sweep
vcopy vdda_copy 0 dc {vdd} pwl(0 0)
vcopy_reference copy_supply_ref 0 dc {vdd} pwl(0 0)
xcopy_reference copy_supply_ref copy_iref bench_reference
vcopy_core copy_vcore 0 dc {vcore} pwl(0 0)
xcopy_code copy_vcore 0 copy_code0 copy_code1 copy_code2 copy_code3 default_code
rcopy_on vdda_copy copy_on 1k
rcopy_off copy_off 0 1k
vsweep copy_x_source 0 0
rsweep copy_x_source copy_x 1k
xcopy_bias vdda_copy 0 copy_iref copy_code0 copy_code1 copy_code2 copy_code3 copy_on copy_vfold copy_vbn fold_bias
xcopy vdda_copy 0 copy_x copy_xfb copy_vfold copy_vbn copy_on copy_off copy_on copy_off copy_off copy_on copy_off fold_core

.control
set num_threads=1

* DC map and its slope
save copy_x copy_xfb
dc vsweep 0.2 2.2 2m
let xs = v(copy_x)
let fs = v(copy_xfb)
let slope = deriv(fs)
let points = length(fs)

let peak = 0
let index = 1
while index < points
  if fs[index] > fs[peak]
    let peak = index
  end
  let index = index + 1
end

* falling level where df/dx first reaches -2.5, else the steepest point
let steep = peak
let falling = -1
let index = peak
while index < points - 2
  if slope[index] < slope[steep]
    let steep = index
  end
  if falling < 0
    if slope[index] <= -2.5
      let falling = index
    end
  end
  let index = index + 1
end
if falling < 0
  let falling = steep
end

* rising level 0.4 V below the peak
let rising = 0
let index = 0
while index < peak
  if xs[index] <= xs[peak] - 0.4
    let rising = index
  end
  let index = index + 1
end
if rising = 0
  echo "error: the sweep does not reach 0.4 V below the peak"
  quit
end

let level = xs[falling]
let level_slope = slope[falling]
set x1 = "$&level"
set slope1 = "$&level_slope"
let level = xs[rising]
let level_slope = slope[rising]
set x2 = "$&level"
set slope2 = "$&level_slope"
alter vfalling dc = $x1
alter vrising dc = $x2

* two iterations
save vdda xon_time.p1 xon_time.vfold xearly.vfold xearly.xcore.hold xon_time.xcore.hold xlate.xcore.hold
tran 0.5n 2u
let p1_rel = v(xon_time.p1) / vecmax(v(vdda))
let gap = v(vdda) - v(xon_time.vfold)
let gap_early = v(vdda) - v(xearly.vfold)
let open1 = -1
let open2 = -1
meas tran open1 when p1_rel=0.5 fall=1
meas tran open2 when p1_rel=0.5 fall=2
let ordered = (open1 gt 400n) * (open1 lt 600n) * (open2 gt 1400n) * (open2 lt 1600n)
if ordered = 0
  echo "error: phase 1 edges not found"
  quit
end

* vfold turn-off, vdda - vfold through half its value 2 ns before TG1 opens
* the search starts 20 ns before TG1 opens, because the lead can be negative
let errors = vector(8)
let leads = vector(2)
let leads_early = vector(2)
let held = vector(2)
let iteration = 1
while iteration <= 2
  if iteration = 1
    let open = open1
    let idle_end = 999n
  else
    let open = open2
    let idle_end = 1999n
  end
  let before = open - 2n
  let start = open - 20n
  let after = open + 5n
  meas tran on_gap find gap at=$&before
  meas tran on_gap_early find gap_early at=$&before
  let half = on_gap / 2
  let half_early = on_gap_early / 2
  let off = -1
  let off_early = -1
  meas tran off when gap=$&half fall=1 td=$&start
  meas tran off_early when gap_early=$&half_early fall=1 td=$&start
  if off < start
    echo "error: vfold turn-off not found in iteration $&iteration"
    quit
  end
  if off_early < start
    echo "error: vfold turn-off of the early copy not found in iteration $&iteration"
    quit
  end
  let leads[iteration - 1] = (off - open) * 1e9
  let leads_early[iteration - 1] = (off_early - open) * 1e9

  * C2 a few ns after TG1 opens and at the end of the idle
  meas tran early_open find v(xearly.xcore.hold) at=$&after
  meas tran on_time_open find v(xon_time.xcore.hold) at=$&after
  meas tran late_open find v(xlate.xcore.hold) at=$&after
  meas tran early_idle find v(xearly.xcore.hold) at=$&idle_end
  meas tran on_time_idle find v(xon_time.xcore.hold) at=$&idle_end
  meas tran late_idle find v(xlate.xcore.hold) at=$&idle_end
  let base = (iteration - 1) * 4
  let errors[base] = (early_open - on_time_open) * 1000
  let errors[base + 1] = (late_open - on_time_open) * 1000
  let errors[base + 2] = (early_idle - on_time_idle) * 1000
  let errors[base + 3] = (late_idle - on_time_idle) * 1000
  let held[iteration - 1] = on_time_open
  let iteration = iteration + 1
end

let worst = vecmax(abs(errors))
let lead = vecmin(leads)
let lead_early = vecmin(leads_early)
echo "skew_x1_v = $x1"
echo "skew_slope1 = $slope1"
echo "skew_x2_v = $x2"
echo "skew_slope2 = $slope2"
let value = held[0]
echo "skew_c2_falling_v = $&value"
let value = held[1]
echo "skew_c2_rising_v = $&value"
let value = errors[0]
echo "c2_early_falling_open_mv = $&value"
let value = errors[1]
echo "c2_late_falling_open_mv = $&value"
let value = errors[2]
echo "c2_early_falling_idle_mv = $&value"
let value = errors[3]
echo "c2_late_falling_idle_mv = $&value"
let value = errors[4]
echo "c2_early_rising_open_mv = $&value"
let value = errors[5]
echo "c2_late_rising_open_mv = $&value"
let value = errors[6]
echo "c2_early_rising_idle_mv = $&value"
let value = errors[7]
echo "c2_late_rising_idle_mv = $&value"
echo "c2_skew_error_mv = $&worst"
echo "vfold_lead_ns = $&lead"
echo "vfold_lead_early_ns = $&lead_early"
.endc

.end
