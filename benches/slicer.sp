slicer testbench at 1 MS/s, kickback onto the break replica

.param vdd=3.3 vcore=1.2
* one iteration of the sequencer at 1 MS/s
.param period=1u
.csparam iteration=1u
.csparam max_step=50n

.include benches/slicer_body.inc

.end
