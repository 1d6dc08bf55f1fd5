* megrim_fold in the loop with the sequencer, its supplies and its sources, for the loop and start-up
* decks; the including deck gives the cells and defines the co-simulation seq_cosim
.include cells/megrim_fold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/sequencer.inc
.include benches/bench_sources.inc

* supplies ramped from 0 V in 1 us, one ground for both domains
* a bench sets a later start after including this file, because the last .param of a name wins
.param vdda_start=0 vcore_start=0
vground vss 0 0
vanalog vdda 0 pwl(0 0 1u {vdd}) td={vdda_start}
vcoresupply vcore 0 pwl(0 0 1u {vcore}) td={vcore_start}

* 1 uA reference from its own supply, rising with vdda
vreference supply_ref 0 pwl(0 0 1u {vdd}) td={vdda_start}
xreference supply_ref iref bench_reference

* default fold code 8, core-level pins
xcode vcore 0 code0 code1 code2 code3 default_code

xdut vdda vcore 0 iref code0 code1 code2 code3 phi1_c clr_c phi2_c strobe_c bias_c bit_c megrim_fold

* supply power
bpower power 0 v=-i(vanalog)*v(vdda)*1e6
