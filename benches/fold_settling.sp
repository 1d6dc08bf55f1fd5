fold settling testbench, y on C2 at the end of phase 1 against the DC map

.param vdd=3.3 vcore=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/level_shifter.spice
.include cells/tgate.spice
.include cells/map_cell.spice
.include cells/fold_buffer.spice
.include cells/fold_core.spice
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

* default fold code 8
xcode vcore 0 code0 code1 code2 code3 default_code

* bias in cycles 1 to 3, phase 2 in cycle 1, phase 1 in cycle 3, no clear
vbias bias_c 0 pulse(0 {vcore} 125n 1n 1n 374n 1u)
vphi2 phi2_c 0 pulse(0 {vcore} 125n 1n 1n 124n 1u)
vphi1 phi1_c 0 pulse(0 {vcore} 375n 1n 1n 124n 1u)
xbias_path vcore vdda 0 bias_c en enb control_path
xphi2_path vcore vdda 0 phi2_c p2 p2b control_path
xphi1_path vcore vdda 0 phi1_c p1 p1b control_path
rclear clr 0 1k

* x levels, one per iteration, moved in cycle 6
* the control block sets vlevel1 to vlevel3 from the DC sweep before the transient.
* A lead-in iteration at level 2 leaves C2 at a real map output for iteration 1.
vlevel1 level1 0 1
vlevel2 level2 0 1
vlevel3 level3 0 1
bx x_source 0 v=v(level2) + (v(level1) - v(level2)) * min(1, max(0, (time - 750n) / 1n)) + (v(level2) - v(level1)) * min(1, max(0, (time - 1750n) / 1n)) + (v(level3) - v(level2)) * min(1, max(0, (time - 2750n) / 1n))
rx x_source x 1k

xbias vdda 0 iref code0 code1 code2 code3 en vfold vbn fold_bias
xdut vdda 0 x xfb vfold vbn en enb p1 p1b clr p2 p2b fold_core

* held-on copy on its own supply for the DC map
vcopy vdda_copy 0 {vdd}
vcopy_reference copy_supply_ref 0 {vdd}
xcopy_reference copy_supply_ref copy_iref bench_reference
xcopy_code vcore 0 copy_code0 copy_code1 copy_code2 copy_code3 default_code
rcopy_on vdda_copy copy_on 1k
rcopy_off copy_off 0 1k
vsweep copy_x_source 0 0
rsweep copy_x_source copy_x 1k
xcopy_bias vdda_copy 0 copy_iref copy_code0 copy_code1 copy_code2 copy_code3 copy_on copy_vfold copy_vbn fold_bias
xcopy vdda_copy 0 copy_x copy_xfb copy_vfold copy_vbn copy_on copy_off copy_on copy_off copy_off copy_on copy_off fold_core

.control
set num_threads=1

* DC map and its slope
save copy_x copy_xfb xcopy.y
dc vsweep 0.5 2.2 1m
let xs = v(copy_x)
let fs = v(copy_xfb)
let ys = v(xcopy.y)
let slope = deriv(fs)
let points = length(fs)

* levels on the falling branch
* the map has no point as steep as -6 (Ry against Rs sets its falling slope near -3),
* so the steep level is the steepest point of the sweep
let peak = 0
let index = 1
while index < points
  if fs[index] > fs[peak]
    let peak = index
  end
  let index = index + 1
end
let steep = peak
let start = -1
let index = peak
while index < points - 2
  if slope[index] < slope[steep]
    let steep = index
  end
  if start < 0
    if slope[index] <= -2
      let start = index
    end
  end
  let index = index + 1
end
if start < 0
  echo "error: the falling branch never reaches a slope of -2"
  quit
end
let middle = -1
let target = (slope[steep] - 2) / 2
let index = start
while index <= steep
  if middle < 0
    if slope[index] <= target
      let middle = index
    end
  end
  let index = index + 1
end

* carried into the transient as strings, because the sweep's vectors stay in its plot
let level = xs[start]
let level_slope = slope[start]
let level_y = ys[start]
set x1 = "$&level"
set slope1 = "$&level_slope"
set y1 = "$&level_y"
let level = xs[steep]
let level_slope = slope[steep]
let level_y = ys[steep]
set x2 = "$&level"
set slope2 = "$&level_slope"
set y2 = "$&level_y"
let level = xs[middle]
let level_slope = slope[middle]
let level_y = ys[middle]
set x3 = "$&level"
set slope3 = "$&level_slope"
set y3 = "$&level_y"
alter vlevel1 dc = $x1
alter vlevel2 dc = $x2
alter vlevel3 dc = $x3

* lead-in and three iterations
* C2 is read 1 ns before p1 falls through half supply. TG1's pair and dummies move
* C2 by about a millivolt within the edge, which is injection and not settling.
save p1 xdut.hold vdda
tran 0.5n 3.6u
let p1_rel = v(p1) / v(vdda)
let open1 = -1
let open2 = -1
let open3 = -1
meas tran open1 when p1_rel=0.5 fall=2
meas tran open2 when p1_rel=0.5 fall=3
meas tran open3 when p1_rel=0.5 fall=4
let ordered = (open1 gt 0) * (open2 gt open1) * (open3 gt open2)
if ordered = 0
  echo "error: phase 1 edges not found"
  quit
end
let read1 = open1 - 1n
let read2 = open2 - 1n
let read3 = open3 - 1n
meas tran held1 find v(xdut.hold) at=$&read1
meas tran held2 find v(xdut.hold) at=$&read2
meas tran held3 find v(xdut.hold) at=$&read3
let error1 = (held1 - $y1) * 1000
let error2 = (held2 - $y2) * 1000
let error3 = (held3 - $y3) * 1000
echo "settle_x1_v = $x1"
echo "settle_slope1 = $slope1"
echo "settle_error1_mv = $&error1"
echo "settle_x2_v = $x2"
echo "settle_slope2 = $slope2"
echo "settle_error2_mv = $&error2"
echo "settle_x3_v = $x3"
echo "settle_slope3 = $slope3"
echo "settle_error3_mv = $&error3"
.endc

.end
