# megrim-fold

megrim-fold is an analog entropy source for a microcontroller's random-number peripheral on IHP SG13G2. A discrete-time chaotic map iterates a held voltage x, and a StrongARM comparator slices each x(n) against a threshold set above the map's break point by a replica of its fold branch, handing one raw bit per iteration to 1.2 V core logic. The map is the three-transistor tent map of Dudek and Juncu ("An area and power efficient discrete-time chaos generator circuit", section 2.1) in sg13_hv devices: a PMOS source follower and an NMOS common-source branch share one current-source load, whose gate voltage sets the fold. A resistor ratio sets the falling slope. Every analog stage is powered only inside a 375 ns window per iteration, so the power falls with the rate, which a pin selects between 1 MS/s and 50 kS/s. The IP sits in the 3.3 V analog domain.

## Block diagram

```
 iref, code[3:0] --> fold_bias --vfold, vbn--+------------------+
 bias_c --LS--> en ---------^                |                  |
                                      break_replica --vthr--+   |
                                                            |   v
       +--> map_cell --y--TG1(phi1)--C2--fold_buffer--TG2(phi2)--+
       |                                                         |
       x <------------- C1, cleared by clr_c --------------------+
       |
       +--> strongarm(inp = vthr, inn = x, clk = strobe_c) --q--> bit_out (vcore) --> bit_c
 phi1_c, phi2_c, clr_c, strobe_c --LS--> 3.3 V gate nets    fold_core = map, buffer, TG1, TG2, clear, C1, C2
```

bit_c is 1 when x(n) is above the threshold vthr, which the break replica holds above the break point vbrk: 139 to 204 mV above it at the three corners and 122 to 231 mV over their supply and temperature ends, near the level that divides the map's orbit into equal halves in the cold and in the foot of the orbit's upper band at 85 C, where the orbit splits into two bands, and falling with vdda (design notes, Threshold in the upper band at 85 C).

| Port of megrim_fold | Domain | Function |
|---|---|---|
| vdda | 3.0 to 3.6 V | analog supply |
| vcore | 1.08 to 1.32 V | core supply of bit_out |
| vss | | ground of both domains |
| iref | analog | sinks the 1 uA reference from its own supply |
| code0 to code3 | core level | fold code, default 8 (code3 high) |
| bias_c, clr_c, phi2_c, strobe_c, phi1_c | core level | phases from the sequencer |
| bit_c | core level | the comparator's decision, 1 for x above the threshold vthr |

| Port of megrim_seq | Direction | Function |
|---|---|---|
| clk | in | 8 MHz clock |
| rst_n | in | reset, asserted asynchronously and released on a clock edge through two flip-flops |
| en | in | runs the iterations; taken at an iteration boundary |
| rate | in | 0 for 1 MS/s (8 cycles), 1 for 50 kS/s (160 cycles); taken at an iteration boundary |
| bit_c | in | from megrim_fold |
| bias_c, clr_c, phi2_c, strobe_c, phi1_c | out | registered phases |
| bit, bit_valid | out | the raw bit, registered at the end of cycle 3, and its one-cycle strobe |

The output bit is an escaped identifier in SystemVerilog (`\bit`), because bit is a keyword.

The sequencer (rtl/megrim_seq.sv) makes the five control signals from an 8 MHz clock, one iteration at a time.

| Cycle of 125 ns | bias_c | clr_c | phi2_c | strobe_c | phi1_c | What happens |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0 | 0 | 0 | C1 cleared to vss |
| 1 | 1 | 0 | 1 | 0 | 0 | bias, map and buffer on; the buffer writes x(n) = f(x(n-1)) onto C1 |
| 2 | 1 | 0 | 0 | 1 | 0 | comparator slices x(n) against vthr |
| 3 | 1 | 0 | 0 | 0 | 1 | the map's output y(n) is sampled onto C2 |
| 4 and on | 0 | 0 | 0 | 0 | 0 | idle, 4 cycles at 1 MS/s and 156 at 50 kS/s |

The bit is registered at the end of cycle 3 and bit_valid is high in cycle 4.

## Results

The loop core (fold_core: map, buffer, TG1, TG2, the clear switch, C1 and C2) is drawn by layout/fold_core.py and simulated from its extraction; every other block is simulated as transistors from its SPICE netlist, with estimated wire loads. The model rows are judged on the Python model of the map, built from simulations of those blocks. Unless a row says otherwise, the figures of megrim.toml's rows are from a hand run of `signoff run signoff/megrim.toml` on the sources of commit fc45197, the command that CI runs, which failed only on the items of the pending list; the model's rows and model_trip_loop are from hand runs of the model bench at the three corners and of loop_fast at tt and ff_hot on the sources of commit 57ab436, whose trip search runs megrim_fold as the loop does (design notes, The model's trip against the loop's), and the circuit has not changed since fc45197; the figures of fold_core.toml (core_fold_span, DRC and LVS) are from the CI run of `.ci/run` on a clean clone of commit c787af1, which ended SIGNOFF PASS for it, and the drawn core has not changed since. Against the figures this table gave before (run on commit 1b31b9c) two things changed: the bench reference now delivers the 1 uA that the documents give, where its 20 MOhm returned to its own supply and added 0.13 uA, which moved every figure a little, and the threshold stage of the break replica climbs more steeply with temperature (design notes, Threshold in the upper band at 85 C), which moved the slicer and model rows and the loop's bits. doc/datasheet.md gives the same figures as a reference manual.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| map_fold_span, core_fold_span: span of df/dx <= -2 (map, extracted core) | at least 400 mV | 509 mV | 547 mV | 433 mV |
| chaos_typical, fast_period: shortest period in 60 iterations at 1 MS/s (loop_fast) | at least 17 | 60 (none found) | 60 | 60 |
| fast_ones, fast_zeros: bits of each value in 60 (loop_fast) | at least 15 each | 28 and 32 | 31 and 29 | 23 and 37 |
| fast_bit_period: shortest period of the 60 raw bits (loop_fast) | at least 17 | 60 (none found) | 60 | 60 |
| fast_bit_period_hot_low: the same at tt and ff with 3.0 V and 85 C | at least 17 | 2, unmet | | 20 (ff, 3.0 V, 85 C) |
| fast_track: largest \|x(n+1) - f(x(n))\| at 1 MS/s (loop_fast) | at most 10 mV | 6.55 mV | 5.43 mV | 7.54 mV |
| slow_track: the same over 8 iterations at 50 kS/s (loop_slow) | at most 10 mV | 6.20 mV | 5.24 mV | 7.41 mV |
| strobe_lead_fast, strobe_lead_slow: comparator tail after TG2 opens (loop benches) | at least 2 ns | 4.55 ns | 4.00 ns | 4.74 ns |
| startup: iterations to the first x(n) above the break (startup) | at most 8 | 3 | 2 | 3 |
| fast_period_mismatch, fast_ones_mismatch, fast_zeros_mismatch: 10 samples at tt (loop_fast) | at least 17, 15, 15 | period 60 in all ten samples; ones 25 to 33, zeros 27 to 35 | | |
| slow_power: vdda power at 50 kS/s (loop_slow) | at most 5 uW, tt | 4.88 uW | | |
| fast_power: vdda power at 1 MS/s (loop_fast), stretch | at most 30 uW, tt | 99.0 uW, unmet | | |
| map_lyapunov: DC map exponent, kT/C noise estimate (map) | at least 0.2 | 0.370 | 0.346 | 0.275 |
| map_lyapunov_ends: the same at vdda 3.0 and 3.6 V with -40 and 85 C | at least 0.2 | -1.13 to 0.35 over the 12 ends, six unmet (period 3 at -40 C) | | |
| map_ones, map_ones_ends: DC map ones fraction against vbrk (map) | 0.45 to 0.55 | 0.635, unmet | 0.662, unmet | 0.644, unmet; 0.333 to 0.683 at the ends |
| map_lyapunov_mismatch, map_ones_mismatch: the same in 30 samples at tt (map) | at least 0.2; 0.45 to 0.55 | 0.168 in one sample, unmet, 0.339 to 0.404 in the others; 0.609 to 0.662, unmet | | |
| vfold_lead, vfold_lead_ends: TG1 opening to vfold's turn-off, bias_c 1 ns early (bias_skew) | at least 2 ns | 4.64 ns | 4.36 ns | 4.96 ns; 2.77 ns at the worst end |
| skew_c2, skew_c2_ends: C2 error with bias_c 1 ns early or late (bias_skew) | at most 1 mV | 0.299 mV | 0.248 mV | 0.249 mV; 1.803 mV at the worst end, three ends unmet |
| startup_vdda_first, startup_vcore_first: escape with the supplies 10 us apart | at most 8 | 3 and 3 | 2 and 2 | 3 and 3 |
| idle currents: vdda only, and between windows after start-up | at most 10 and 150 nA | 0.19 to 2.3 nA and 2.2 to 4.6 nA over the corners | | |
| shifter_unpowered: vdda current of a level shifter without vcore | at most 10 nA | 0.036 nA | 0.012 nA | 0.19 nA |
| slicer_offset_mismatch: trip point minus vthr, 30 samples at tt (slicer) | -10 to +10 mV, 3 sigma | -4.65 to +8.92 mV (3 sigma about the mean) | | |
| slicer_threshold_mismatch: trip point minus vbrk, 30 samples at tt (slicer) | 120 to 210 mV, 3 sigma | 161.9 to 198.2 mV (3 sigma about the mean) | | |
| model_lyapunov: the model's exponent (model) | at least 0.2 | 0.370 | 0.349 | 0.268 |
| model_lyapunov_mismatch: the same in 30 samples at tt (model) | at least 0.2 | 0.319 to 0.402 | | |
| model_ones: the model's ones fraction, counted at the trip that the loop has (model) | 0.45 to 0.55 | 0.479 | 0.499 | 0.435, unmet |
| model_ones_hot_ends: the same at 85 C with vdda at 3.0 and 3.6 V (model) | 0.45 to 0.55 | 0.445, unmet, and 0.453 | 0.493 and 0.472 | 0.449 and 0.435, unmet |
| model_ones_vcore_ends: the same at the 12 ends with vcore at 1.08 and 1.32 V (model) | 0.45 to 0.55 | 0.453 to 0.499 at 8 of the 24 points; 0.333 at the eight period-3 points, 0.378 and 0.390 at ff, -40 C, 3.0 V, and 0.444 to 0.450 at tt and ff, 85 C, 3.0 V and 0.435 at ff, 85 C, 3.6 V, unmet | | |
| model_min_entropy: most-common-value estimate (model), stretch | at least 0.8 | 0.938 | 0.993 | 0.820 |
| model_nist, model_nist_hot_ends: ea_non_iid on the same bits (model) | above 0 (at least 0.001) | 0.108 | 0.179 | 0.033; 0.027 to 0.104 at the 85 C ends |
| model_trip_loop, model_trip_loop_hot_low: the model's trip outside the loop's bracket of x(n) read 0 and 1 (loop_fast) | at most 3 mV | 0 mV (176.1 mV above vbrk, inside 148.5 to 204.3); 0 mV at 3.0 V, 85 C (233.7, inside 222.2 to 234.0) | 0 mV (142.2, inside 135.7 to 155.1; CI run on commit 242d2d2) | 0 mV (203.8, inside 198.1 to 207.8); 0 mV at ff, 3.0 V, 85 C (234.5, inside 227.1 to 240.4) |
| predict_rms: the model's one-step prediction against the loop at 1 MS/s (predict, extracted core) | at most 5 mV | 1.53 mV | | |
| seq_bench, seq_reset: failures and unknown outputs (seq_tb, Icarus) | 0 | 0 and 0 | | |
| flow_setup, flow_hold, flow_route: after ORFS routing, slow and fast with a 5% derate (seq_flow) | slack at least 0, no violations | 99.24 ns, 0.124 ns, 0 | | |

The tracking and skew rows, lost on the first drawing of the core through wiring couplings onto the floating holds, are met at the three corners on the second drawing, whose shields cover x, xfb and hold (design notes, Shields on the held nets). skew_c2_ends stays open at three cold ends. The drawn core passes DRC with no error and matches LVS, on 10134 um2 (doc/fold_core_layout.png).

The map bench also prints the shape of the composite map, on the extracted core, from the same run of megrim.toml on the sources of commit fc45197.

| Map figure (map bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak c, f(c) | 1.052, 1.661 V | 0.942, 1.658 V | 1.152, 1.657 V |
| lowest orbit point f(f(c)), floor | 0.300, 0.091 V | 0.070, 0.004 V | 0.608, 0.235 V |
| y at the peak | 2.52 V | 2.63 V | 2.40 V |
| smallest Vsd margin of M3 over the orbit | 356 mV | 14 mV | 716 mV |
| smallest Vds margins of M1 and M5 over the orbit | 88, 105 mV | -16, -100 mV | 276, 390 mV |
| mean slope, rising and falling over the orbit | 0.72, -2.41 | 0.80, -2.35 | 0.59, -2.28 |
| a(b - 1) from those slopes | 1.02 | 1.08 | 0.76 |
| rounded top width, where abs(f') < 0.5 | 184 mV | 140 mV | 227 mV |
| peak's third iterate below the peak, in top widths | -0.50 | -0.36 | -0.91 |
| shallowest 10 mV chord from the steep edge to f(c) + 50 mV | -1.25 | -0.43 | -1.98 |
| vbrk minus the peak | 7.3 mV | -14.4 mV | 28.7 mV |
| vthr minus vbrk, the slicer's threshold step | 180.2 mV | 139.3 mV | 204.0 mV |
| ones fraction of the DC map against vthr (the model's rows count against its measured trip) | 0.471 | 0.495 | 0.420 |
| change of f(c) per volt of vdda | 0.27 V/V | 0.30 V/V | 0.27 V/V |

Block benches, run one at a time with `signoff sim signoff/megrim.toml BENCH --corner tt` (hand runs). The level shifter was run on commit de678b2 and has not changed since; the comparator, with its turn-on delay, was run on commit ee95a80. `make crossings` records the same benches at the crossings of the operating range in doc/crossings.rst.

| Bench | Figure | tt |
|---|---|---|
| slicer | trip point minus DC vthr; trip point minus DC vbrk; vthr at the strobe against DC (sources of commit fc45197, extracted core) | 1.44 mV; 181.7 mV; 1.2393 against 1.2395 V |
| fold_settling | y on C2 at the end of phase 1 minus DC y, where df/dx is -2.0, -2.6 and -2.3 (commit f379d50, extracted core) | 6.6, 1.3 and 6.8 mV |
| buffer_step | x on C1 at the end of phase 2 minus the buffer's DC output, for C2 at 1.2, 2.0 and 2.7 V (commit f379d50, schematic) | 1.3, 0.6 and 1.0 mV |
| level_shifter | delay rising and falling; vdda charge per rising and falling edge, 30 fF on each output | 1.11 and 0.88 ns; 0.153 and 0.157 pC |
| strongarm | trip offset; decision time from the strobe, with the 3.8 to 4.1 ns turn-on delay; net kick on a floating 1.5 pF input | -0.51 mV; 12.0 ns; 0.24 mV |

The loop benches (loop_fast and loop_slow) are commands of megrim/loop.py that run two decks at each corner or sample: megrim_fold in the loop with the sequencer co-simulated in Icarus, and a DC sweep of an open-loop copy of the extracted core, whose f the tracking figure takes. In the mismatch samples the copy has its own mismatch draw, so track_mv is not a tracking figure there, and no row uses it. At the corners loop_fast also runs the model's DC deck and trip search in a folder of its own (--model-trip) and prints how far that trip lies outside the loop's own, between the highest x(n) that the loop read 0 and the lowest that it read 1 after its first four iterations (model_trip_outside_mv); the rows model_trip_loop and model_trip_loop_hot_low hold it within 3 mV, so that the model's bits are counted against a trip that the loop has.

## Getting started

Two commands on a fresh machine, from the top of the repository:

```
make loop          # the 1 MS/s loop at typical: prints the figures, then x(n), f(x(n-1)), the error and the bit of each iteration
.ci/run            # installs what CI needs, builds everything from source, runs make test and prints its times
```

Either may come first. Every make target that simulates builds what it needs: the sequencer's co-simulation (build/cosim), the drawn core (build/gds) and the Python packages that its scripts import (numpy, pytest and klayout, from PyPI; matplotlib as well for the plots of `make datasheet` and `make bifurcation`). make test and make model_crossings also install NIST's SP 800-90B assessment from the distribution when it is missing. .ci/run installs make itself.

`make test` builds the drawn loop core (build/gds/fold_core.gds, from layout/fold_core.py with KLayout), runs the unit tests (pytest), prints the project's own LU.b and wide-metal spacing figures of the core (`make layout_rules`), and then runs `signoff run` on every configuration in signoff/: megrim.toml for the whole IP and fold_core.toml for the drawn core (DRC, LVS and the composite map on its extraction). It ends by printing signoff/pending, the list of what is not met or not built yet. `make layout_png` draws doc/fold_core_layout.png from the GDS. `make BENCH CORNER=ss_cold` runs one bench at one corner (map, loop_fast, loop_slow, startup, startup_vdda_first, startup_vcore_first, level_shifter, strongarm, slicer, slicer_slow, fold_settling, buffer_step, bias_skew). `make seq_tb` compiles and runs the sequencer's testbench in Icarus, which compares every output in every cycle with its own model of the phases and prints failures and unknown_outputs. `make seq_flow` runs the sequencer through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, ihp-sg13g2, corners slow and fast with a 5% derate) in build/seq_flow and prints setup_slack_ns, hold_slack_ns and route_violations; the flow's own `make lvs` fails as installed and is not run.

The model bench (`signoff sim signoff/megrim.toml model --corner tt`) builds the map's model from the blocks at one corner or mismatch sample: f from the loop core's DC sweep, a residue for charge injection, droop and buffer error from short loop transients, hold noise from .noise (kT/C where .noise reads below it, an estimate either way) and the trip point from strobes of megrim_fold run as in the loop, its phases through its level shifters, with C2 forced in phase 1's place so that the buffer and TG2 set x on C1 at levels around the threshold. It iterates the model 10^6 times and prints lyapunov, ones_fraction, min_entropy (the most-common-value estimate) and nist_min_entropy, the estimate of NIST's SP 800-90B non-IID assessment (`ea_non_iid`, Debian package sp800-90b-entropy-assessment, which .ci/run installs) on the same bits. In a mismatch sample, where only the exponent is judged, it skips the trip search and prints the exponent and the noiseless period alone. The predict bench runs megrim_fold free at 1 MS/s at tt and prints the rms of the model's one-step prediction of x(n+1).

Longer runs stay off CI, and each writes its table into doc/ with every miss: `make map_grid` sweeps the map over the processes tt, ss, ff, sf and fs, vdda 3.0, 3.3 and 3.6 V and -40, 27 and 85 C (doc/map_grid.rst), `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (doc/crossings.rst), `make model_crossings` runs the model there (doc/model_crossings.rst), `make bifurcation` runs the map at every fold code 0 to 15 at the three corners (doc/bifurcation.rst and its plot), and `make charge` tables the vdda charge of each block in each cycle of the iteration at tt at both rates (doc/charge.rst). Their configurations are in sweeps/, outside signoff/, so that CI does not run them. `make datasheet RESULTS=...` draws the datasheet's curves from the spec folder of a whole run of megrim.toml.

The project needs the sign-off tool `signoff`, installed on the machine, as well as ngspice 45 with the kit's OSDI models, Icarus Verilog, KLayout with the kit's PCell library and the IHP SG13G2 kit in $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

`.ci/run` prints its wall time, its CPU time (bash's `times` for make, signoff and every simulation under them) and the time of each bench and fault, summed from the run folders. On a clean clone of commit 14ecaf6 it took 1230 s of wall time and 8159 CPU-seconds on this machine's 8 cores, alone on the machine, against an aim of 10,000; loop_fast (13 runs, about 5 minutes each) took 3683 s of it, the slicer (30 samples) 1358 s and the model (33 runs) 1034 s. The CPU time of one and the same run moves by about 7% here. The map bench's 30 mismatch samples, added for map_lyapunov_mismatch and map_ones_mismatch, take about 200 s more; on a clean clone of commit e7f7774, which has them, CI took 1337 s of wall time and 8871 CPU-seconds, loop_fast 4392 s of it. Commit c787af1, before the model's samples were shortened, took 9582 CPU-seconds on 8 cores and, under `taskset -c 0,1 bash .ci/run` on two of the cores, 4538 s of wall time and 8812 CPU-seconds, with the same figures in every row (design notes, CI run time). The row model_ones_hot_ends adds six whole model runs at the 85 C ends, each about 75 s on one core (model bench, hand run on commit a203d91). On a clean clone of commit c28bbd2 CI took 1965 s of wall time and 13,598 CPU-seconds on 8 cores, over the aim, with loop_fast at 5833 s, the slicer at 2075 s and the model at 1861 s; the same slicer run takes about 5% longer with the present threshold stage than with the first one on that machine on the same day, so most of the rise is the machine's, and signoff/pending keeps the item open (ci_cpu_time). On a clean clone of commit def30f6, with two more loop_fast runs and 24 more model runs for the rows of the raw bit's period at 85 C and 3.0 V and of the model over vcore, CI took 2177 s of wall time and 15,318 CPU-seconds on 8 cores. On a clean clone of commit 242d2d2, whose model trip search runs megrim_fold with its level shifters as the loop does, in every model run at a corner and beside loop_fast, CI took 3548 s of wall time and 22,471 CPU-seconds on 8 cores, the model 7852 s and loop_fast 7824 s of it; signoff/pending keeps the item open (ci_cpu_time).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, each device with the reason for its size |
| layout/ | the KLayout script that draws the loop core from the kit's PCells, and the script of its picture |
| benches/ | ngspice decks, one per bench, and the includes that the loop decks share |
| rtl/ | the sequencer and its co-simulation wrapper |
| tb/ | the sequencer's self-checking Icarus testbench and reset test |
| megrim/ | the measurement code that the loop and map benches run after ngspice, the model of the map and its prediction bench, the crossings, grid and bifurcation tables, the datasheet's plots, the layout rule figures, and the runners of the sequencer's testbench and flow |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| sweeps/ | configurations of the off-CI grid and crossings runs |
| flow/ | the sequencer's ORFS configuration, constraints and timing scripts |
| tests/ | unit tests of the measurement code and the model, and the planted faults: fold_bias_leg_decimal (map_lyapunov, not caught at present, see signoff/pending), fold_bias_diode_length (model_lyapunov), seq_slow_last (seq_bench) and, in fold_core.toml, c2_space_sign (the layout) |
| doc/ | design review table, design notes, the grid and crossings tables, and the picture of the drawn core |
