slicer testbench at 50 kS/s, kickback onto the break replica's threshold after 19.6 us idle

.param vdd=3.3 vcore=1.2
* one iteration of the sequencer at 50 kS/s: bias in cycles 1 to 3, strobe in cycle 2,
* then 156 idle cycles, so the replica and its 0.2 pF holds sit idle for 19.6 us
.param period=20u
.csparam iteration=20u
* 200 ns at most between points in idle, so the droop of vbrk and vthr is followed
.csparam max_step=200n

.include benches/slicer_body.inc

.end
