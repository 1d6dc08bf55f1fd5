megrim-fold loop at 50 kS/s, 8 iterations from reset release

.param vdd=3.3 vcore=1.2
.include benches/loop_common.inc
.include benches/open_loop_copy.inc
* the post script's --start in signoff/megrim.toml is this release time
.param seq_release=2u seq_rate=1

* iterations 2 to 8 are seven whole periods from 22 us
.meas tran power_uw avg v(power) from=22u to=162u

.csparam record_stop=163u
.csparam level_time=162u
.include benches/loop_record.inc
.end
