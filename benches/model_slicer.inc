* the slicer alone, for the model's trip search
* vbrk comes from a source at the DC break through the replica's hold capacitance, and x is
* driven onto its hold between strobes and left floating over each decision.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/bench_sources.inc

* supplies
vanalog vdda 0 {vdd}
vcoresupply vcore 0 {vcore}

* strobe through a kit buffer and a level shifter
xstrobe_path vcore vdda 0 strobe_c strobe strobeb control_path

* break and its hold
xbreak_feed break vbrk 0 rhigh w=0.5u l=10u
xbreak_hold vbrk 0 cap_cmim w=11.5u l=11.5u
xwire_vbrk vbrk 0 cparasitic c=5f

* held x
xhold x 0 cap_cmim w=31.5u l=31.5u
xwire_x x 0 cparasitic c=10f
bforce x 0 i = v(force) * (v(x) - v(level)) / 100

* comparator, read by bit_out into a standard cell
xslicer vdda 0 vbrk x strobe q strongarm
xwire_q q 0 cparasitic c=3f
xbit vcore 0 q bit_c bit_out
xsink sink bit_c vcore 0 sg13g2_buf_1
