slicer testbench at 1 MS/s, kickback onto the break replica's threshold

.param vdd=3.3 vcore=1.2
* one iteration of the sequencer at 1 MS/s
.param period=1u
.csparam iteration=1u
* a 50 ns step let ngspice stall on the strobe edge in some mismatch samples
.csparam max_step=5n

.include benches/slicer_body.inc

.end
