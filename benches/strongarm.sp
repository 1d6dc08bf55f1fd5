strongarm comparator testbench

.param vdd=3.3 vcore=1.2
.param vref=1.0

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/level_shifter.spice
.include cells/strongarm.spice
.include cells/bit_out.spice

* supplies
vsupply vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* strobe, 125 ns every 1 us, through a kit buffer and a level shifter
vstim stim 0 pulse(0 {vcore} 500n 1n 1n 124n 1u)
rstim stim pad 1k
xbuffer strobe pad vcore 0 sg13g2_buf_1
xshifter vcore vdda 0 strobe clk clkb level_shifter
xloadclkb clkb 0 cparasitic c=30f

* reference side, stand-in for the break replica
vbreak breaksource 0 {vref}
xrbreak breaksource vbrk 0 rhigh w=0.5u l=10u
xcbreak vbrk 0 cap_cmim w=11.5u l=11.5u

* hold node
* the feed is 3 MOhm, 4.5 us on 1.5 pF, so the kick stays on the node over one strobe. The source is flat for the kick measurement and then rises in 2 mV steps between strobes.
vstair stairsource 0 pwl(0 {vref-0.03} 2.7u {vref-0.03}
+ 2.701u {vref-0.028} 3.7u {vref-0.028} 3.701u {vref-0.026} 4.7u {vref-0.026} 4.701u {vref-0.024}
+ 5.7u {vref-0.024} 5.701u {vref-0.022} 6.7u {vref-0.022} 6.701u {vref-0.020} 7.7u {vref-0.020}
+ 7.701u {vref-0.018} 8.7u {vref-0.018} 8.701u {vref-0.016} 9.7u {vref-0.016} 9.701u {vref-0.014}
+ 10.7u {vref-0.014} 10.701u {vref-0.012} 11.7u {vref-0.012} 11.701u {vref-0.010} 12.7u {vref-0.010}
+ 12.701u {vref-0.008} 13.7u {vref-0.008} 13.701u {vref-0.006} 14.7u {vref-0.006} 14.701u {vref-0.004}
+ 15.7u {vref-0.004} 15.701u {vref-0.002} 16.7u {vref-0.002} 16.701u {vref} 17.7u {vref}
+ 17.701u {vref+0.002} 18.7u {vref+0.002} 18.701u {vref+0.004} 19.7u {vref+0.004} 19.701u {vref+0.006}
+ 20.7u {vref+0.006} 20.701u {vref+0.008} 21.7u {vref+0.008} 21.701u {vref+0.010} 22.7u {vref+0.010}
+ 22.701u {vref+0.012} 23.7u {vref+0.012} 23.701u {vref+0.014} 24.7u {vref+0.014} 24.701u {vref+0.016}
+ 25.7u {vref+0.016} 25.701u {vref+0.018} 26.7u {vref+0.018} 26.701u {vref+0.020} 27.7u {vref+0.020}
+ 27.701u {vref+0.022} 28.7u {vref+0.022} 28.701u {vref+0.024} 29.7u {vref+0.024} 29.701u {vref+0.026}
+ 30.7u {vref+0.026} 30.701u {vref+0.028} 31.7u {vref+0.028} 31.701u {vref+0.030})
xrhold stairsource x 0 rhigh w=0.5u l=1103u
xchold x 0 cap_cmim w=31.6u l=31.6u

* comparator, q read by bit_out into a standard cell
xcomparator vdda 0 vbrk x clk q strongarm
xwireq q 0 cparasitic c=2f
xbit vcore 0 q bitcore bit_out
xsink sink bitcore vcore 0 sg13g2_buf_1
xloadbit bitcore 0 cparasitic c=20f

.control
set num_threads=1
save v(clk) v(q) v(x) v(vbrk) v(vdda) v(bitcore) v(breaksource)
tran 0.5n 34u

let clkrel = v(clk) / v(vdda)
let qrel = v(q) / v(vdda)

* kick on the floating hold over the second strobe
meas tran kickrise when clkrel=0.5 rise=2
meas tran kickfall when clkrel=0.5 fall=2
let kickstart = kickrise - 2n
let kickstop = kickfall + 10n
meas tran xbefore find v(x) at=$&kickstart
meas tran xafter find v(x) at=$&kickstop
let kick_mv = (xafter - xbefore) * 1000

* trip point from the first strobe whose decision differs from the one before
meas tran vbreakdc find v(breaksource) at=1u
let found = 0
let strobe = 3
let lastq = -1
while strobe < 33
  meas tran edge when clkrel=0.5 rise=$&strobe
  let sample = edge - 2n
  let read = edge + 100n
  meas tran xnow find v(x) at=$&sample
  meas tran qnow find qrel at=$&read
  if found = 0
    if lastq > -1
      if abs(qnow - lastq) > 0.5
        * trip taken halfway between the two strobes around the change
        let tripmv = ((xnow + xlast) / 2 - vbreakdc) * 1000
        meas tran qvalid when qrel=0.5 cross=1 from=$&edge
        let decision = (qvalid - edge) * 1e9
        let found = 1
      end
    end
  end
  let lastq = qnow
  let xlast = xnow
  let strobe = strobe + 1
end

if found = 1
  echo "sa_trip_offset_mv = $&tripmv"
  echo "sa_decision_ns = $&decision"
else
  echo "error: q never changed over the staircase"
end
echo "sa_kick_c1_mv = $&kick_mv"
.endc

.end
