* open-loop copy on its own supply, phases held on, swept during the transient
vcopy vdda_copy 0 {vdd}
vcopy_reference copy_supply_ref 0 {vdd}
xcopy_reference copy_supply_ref copy_iref bench_reference
xcopy_code vcore 0 copy_code0 copy_code1 copy_code2 copy_code3 default_code
rcopy_on vdda_copy copy_on 1k
rcopy_off copy_off 0 1k
* staircase of 5 mV steps every 125 ns from 3 us, each step rising in 5 ns
bsweep copy_x_source 0 v=0.005*min(440, floor(max(0, time-3u)/125n) + min(1, 25*(max(0, time-3u)/125n - floor(max(0, time-3u)/125n))))
rsweep copy_x_source copy_x 1k
xcopy_bias vdda_copy 0 copy_iref copy_code0 copy_code1 copy_code2 copy_code3 copy_on copy_vfold copy_vbn fold_bias
xcopy vdda_copy 0 copy_x copy_xfb copy_vfold copy_vbn copy_on copy_off copy_on copy_off copy_off copy_on copy_off fold_core
