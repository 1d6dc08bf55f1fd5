* DC map of the loop core at the loop deck's corner: a copy of the extracted core with its own bias,
* both phases held on and x swept, in a deck of its own
* The loop deck's sequencer is co-simulated, and d_cosim serves one analysis in an ngspice run, so
* this sweep cannot share the loop's run.
vcopy vdda_copy 0 {vdd}
vcopy_reference copy_supply_ref 0 {vdd}
xcopy_reference copy_supply_ref copy_iref bench_reference
vcopy_core copy_vcore 0 {vcore}
xcopy_code copy_vcore 0 copy_code0 copy_code1 copy_code2 copy_code3 default_code
rcopy_on vdda_copy copy_on 1k
rcopy_off copy_off 0 1k
vsweep copy_x_source 0 0
rsweep copy_x_source copy_x 1k
xcopy_bias vdda_copy 0 copy_iref copy_code0 copy_code1 copy_code2 copy_code3 copy_on copy_vfold copy_vbn fold_bias
xcopy vdda_copy 0 copy_x copy_xfb copy_vfold copy_vbn copy_on copy_off copy_on copy_off copy_off copy_on copy_off fold_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save copy_x copy_xfb
dc vsweep 0 2.2 1m
let x = v(copy_x)
let f = v(copy_xfb)
wrdata sweep.txt x f
.endc
