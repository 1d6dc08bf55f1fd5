megrim-fold loop at 1 MS/s, 60 iterations from reset release

.param vdd=3.3 vcore=1.2
.include benches/loop_common.inc
.include benches/open_loop_copy.inc
* the post script's --start in signoff/megrim.toml is this release time
.param seq_release=2u seq_rate=0

.meas tran power_uw avg v(power) from=12u to=62u

.csparam record_stop=64u
.csparam level_time=63u
.include benches/loop_record.inc
.end
