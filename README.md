# megrim-fold

megrim-fold is an analog entropy source for a microcontroller's random-number peripheral on IHP SG13G2. A discrete-time chaotic map iterates a held voltage x, and a StrongARM comparator slices each x(n) against the map's break point, handing one raw bit per iteration to 1.2 V core logic. The map is the three-transistor tent map of Dudek and Juncu ("An area and power efficient discrete-time chaos generator circuit", section 2.1) in sg13_hv devices: a PMOS source follower and an NMOS common-source branch share one current-source load, whose gate voltage sets the fold. A resistor ratio sets the falling slope. Every analog stage is powered only inside a 375 ns window per iteration, so the power falls with the rate, which a pin selects between 1 MS/s and 50 kS/s. The IP sits in the 3.3 V analog domain.

## Block diagram

```
 iref, code[3:0] --> fold_bias --vfold, vbn--+------------------+
 bias_c --LS--> en ---------^                |                  |
                                      break_replica --vbrk--+   |
                                                            |   v
       +--> map_cell --y--TG1(phi1)--C2--fold_buffer--TG2(phi2)--+
       |                                                         |
       x <------------- C1, cleared by clr_c --------------------+
       |
       +--> strongarm(inp = vbrk, inn = x, clk = strobe_c) --q--> bit_out (vcore) --> bit_c
 phi1_c, phi2_c, clr_c, strobe_c --LS--> 3.3 V gate nets    fold_core = map, buffer, TG1, TG2, clear, C1, C2
```

bit_c is 1 when x(n) is above the break point.

| Port of megrim_fold | Domain | Function |
|---|---|---|
| vdda | 3.0 to 3.6 V | analog supply |
| vcore | 1.08 to 1.32 V | core supply of bit_out |
| vss | | ground of both domains |
| iref | analog | sinks the 1 uA reference from its own supply |
| code0 to code3 | core level | fold code, default 8 (code3 high) |
| bias_c, clr_c, phi2_c, strobe_c, phi1_c | core level | phases from the sequencer |
| bit_c | core level | the comparator's decision, 1 for x above the break |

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
| 2 | 1 | 0 | 0 | 1 | 0 | comparator slices x(n) against vbrk |
| 3 | 1 | 0 | 0 | 0 | 1 | the map's output y(n) is sampled onto C2 |
| 4 and on | 0 | 0 | 0 | 0 | 0 | idle, 4 cycles at 1 MS/s and 156 at 50 kS/s |

The bit is registered at the end of cycle 3 and bit_valid is high in cycle 4.

## Results

All figures come from the schematic: every block is simulated as transistors from its SPICE netlist, with estimated wire loads, and nothing is drawn or extracted yet. Unless a row says otherwise, the figures are from the CI run of `.ci/run` on commit d268a12 (`signoff run signoff/megrim.toml`), which ended SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| map_fold_span: span of df/dx <= -2 (map) | at least 400 mV | 529 mV | 561 mV | 454 mV |
| chaos_typical, fast_period: shortest period in 60 iterations at 1 MS/s (loop_fast) | at least 17 | 60 (none found) | 60 | 60 |
| fast_ones, fast_zeros: bits of each value in 60 (loop_fast) | at least 15 each | 40 and 20 | 41 and 19 | 36 and 24 |
| fast_track: largest \|x(n+1) - f(x(n))\| at 1 MS/s (loop_fast) | at most 10 mV | 2.09 mV | 2.27 mV | 2.84 mV |
| slow_track: the same over 8 iterations at 50 kS/s (loop_slow) | at most 10 mV | 2.20 mV | 2.29 mV | 2.29 mV |
| startup: iterations to the first x(n) above the break (startup) | at most 8 | 3 | 3 | 3 |
| fast_period_mismatch, fast_ones_mismatch, fast_zeros_mismatch: 10 samples at tt (loop_fast) | at least 17, 15, 15 | period 60 in every sample, ones 33 to 42, zeros 18 to 27 | | |
| slow_power: vdda power at 50 kS/s (loop_slow) | at most 5 uW, tt | 4.08 uW | | |
| fast_power: vdda power at 1 MS/s (loop_fast), stretch | at most 30 uW, tt | 84.9 uW, unmet | | |
| map_lyapunov: DC map exponent, kT/C noise estimate (map) | at least 0.2 | 0.371 | 0.371 | 0.334 |
| map_lyapunov_ends: the same at vdda 3.0 and 3.6 V with -40 and 85 C | at least 0.2 | -1.09 to 0.374 over the 12 ends, unmet (period 3 at -40 C, 3.6 V) | | |
| map_ones, map_ones_ends: DC map ones fraction against vbrk (map) | 0.45 to 0.55 | 0.645, unmet | 0.677, unmet | 0.674, unmet |
| vfold_lead, vfold_lead_ends: TG1 opening to vfold's turn-off, bias_c 1 ns early (bias_skew) | at least 2 ns | 4.50 ns | 4.21 ns | 4.84 ns; 2.67 ns at the worst end |
| skew_c2, skew_c2_ends: C2 error with bias_c 1 ns early or late (bias_skew) | at most 1 mV | 1.03 mV, unmet | 0.69 mV | 1.26 mV, unmet; 1.96 mV at the worst end |
| startup_vdda_first, startup_vcore_first: escape with the supplies 10 us apart | at most 8 | 3 and 3 | 3 and 3 | 3 and 3 |
| idle currents: vdda only, and between windows after start-up | at most 10 and 150 nA | 0.15 to 2.2 nA and 2.1 to 4.0 nA over the corners | | |
| slicer_offset_mismatch: trip point minus vbrk, 30 samples at tt (slicer) | 3 sigma at most 10 mV | not measured in this run (5 of 30 samples stopped), 53.8 mV in a hand run, unmet | | |
| model, predict, seq_bench, seq_reset, flow_setup, flow_hold, flow_route | | not built yet | | |

The map bench also prints the shape of the composite map. The table below is from the CI run on commit 86ed658, and the map is unchanged since.

| Map figure (map bench, CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak c, f(c) | 1.073, 1.683 V | 0.969, 1.678 V | 1.166, 1.676 V |
| lowest orbit point f(f(c)), floor | 0.317, 0.078 V | 0.108, 0.002 V | 0.603, 0.214 V |
| y at the peak | 2.56 V | 2.66 V | 2.43 V |
| smallest Vsd margin of M3 over the orbit | 303 mV | -33 mV | 662 mV |
| mean slope, rising and falling over the orbit | 0.72, -2.42 | 0.79, -2.35 | 0.60, -2.31 |

Block benches, run one at a time with `signoff sim signoff/megrim.toml BENCH --corner tt` (or ss_cold where the row says so) on the first cut's cells at commit 86ed658. The level shifter, fold_bias, the break replica and the slicer bench have changed since, so these figures are not current for them:

| Bench | Figure | tt |
|---|---|---|
| slicer | trip point minus DC vbrk; vbrk at the strobe against DC | -5.9 mV; 1.029 against 1.033 V |
| fold_settling | y on C2 at the end of phase 1 minus DC y, where df/dx is -2.0, -2.6 and -2.3 | 3.5, 0.4 and 3.4 mV |
| buffer_step | x on C1 at the end of phase 2 minus the buffer's DC output, for C2 at 1.2, 2.0 and 2.7 V | 1.1, 0.2 and 0.3 mV |
| level_shifter | delay rising and falling; vdda charge per rising and falling edge, 30 fF on each output | 1.00 and 0.88 ns; 0.149 and 0.155 pC |
| level_shifter at ss_cold (vcore 1.08 V) | the same | 1.25 and 1.46 ns; 0.145 and 0.154 pC |
| strongarm, with a resistive stand-in for the replica | trip offset; decision time; net kick on a floating 1.5 pF input | -1.1 mV; 2.3 ns; -0.003 mV |

In the mismatch samples track_mv compares the loop with an open-loop copy that has its own mismatch draw, so it is not a tracking figure there, and no row uses it.

## Getting started

Two commands on a fresh machine, from the top of the repository:

```
make loop          # the 1 MS/s loop at typical: prints the figures, then x(n), f(x(n-1)), the error and the bit of each iteration
.ci/run            # installs the Python packages, builds everything from source and runs make test
```

`make test` builds the drawn loop core (build/gds/fold_core.gds, from layout/fold_core.py with KLayout), runs the unit tests (pytest), prints the project's own LU.b and wide-metal spacing figures of the core (`make layout_rules`), and then runs `signoff run` on every configuration in signoff/: megrim.toml for the whole IP and fold_core.toml for the drawn core (DRC, LVS and the composite map on its extraction). It ends by printing signoff/pending, the list of what is not met or not built yet. `make layout_png` draws doc/fold_core_layout.png from the GDS. `make BENCH CORNER=ss_cold` runs one bench at one corner (map, loop_fast, loop_slow, startup, startup_vdda_first, startup_vcore_first, level_shifter, strongarm, slicer, slicer_slow, fold_settling, buffer_step, bias_skew).

Two longer runs stay off CI, and each writes its table into doc/ with every miss: `make map_grid` sweeps the map over the processes tt, ss, ff, sf and fs, vdda 3.0, 3.3 and 3.6 V and -40, 27 and 85 C (doc/map_grid.rst), and `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (doc/crossings.rst). Their configurations are in sweeps/, outside signoff/, so that CI does not run them.

The project needs the sign-off tool `signoff`, installed on the machine, as well as ngspice 45 with the kit's OSDI models, Icarus Verilog, KLayout with the kit's PCell library and the IHP SG13G2 kit in $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The CI run on commit d268a12 took 1301 s on this machine with 8 cores, most of it the 13 runs of loop_fast (three corners and ten mismatch samples) and the 30 slicer samples.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, each device with the reason for its size |
| layout/ | the KLayout script that draws the loop core from the kit's PCells, and the script of its picture |
| benches/ | ngspice decks, one per bench, and the includes that the loop decks share |
| rtl/ | the sequencer and its co-simulation wrapper |
| megrim/ | the measurement code that the loop and map benches run after ngspice, the crossings and grid tables, and the layout rule figures |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| sweeps/ | configurations of the off-CI grid and crossings runs |
| tests/ | unit tests of the measurement code, and the planted faults |
| doc/ | design review table, design notes, the grid and crossings tables, and the picture of the drawn core |
