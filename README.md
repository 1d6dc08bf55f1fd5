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

bit_c is 1 when x(n) is above the break point. The sequencer (rtl/megrim_seq.sv) makes the five control signals from an 8 MHz clock.

| Cycle of 125 ns | bias_c | clr_c | phi2_c | strobe_c | phi1_c | What happens |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0 | 0 | 0 | C1 cleared to vss |
| 1 | 1 | 0 | 1 | 0 | 0 | bias, map and buffer on; the buffer writes x(n) = f(x(n-1)) onto C1 |
| 2 | 1 | 0 | 0 | 1 | 0 | comparator slices x(n) against vbrk |
| 3 | 1 | 0 | 0 | 0 | 1 | the map's output y(n) is sampled onto C2 |
| 4 and on | 0 | 0 | 0 | 0 | 0 | idle, 4 cycles at 1 MS/s and 156 at 50 kS/s |

The bit is registered at the end of cycle 3 and bit_valid is high in cycle 4.

## Results

RESULTS_TABLE

## Getting started

Two commands on a fresh machine, from the top of the repository:

```
make loop          # the 1 MS/s loop at typical: prints the figures, then x(n), f(x(n-1)), the error and the bit of each iteration
.ci/run            # installs the Python packages, builds everything from source and runs make test
```

`make test` runs the measurement code's unit tests (pytest) and then `signoff run` on every configuration in signoff/, and prints signoff/pending, the list of what is not met or not built yet. `make BENCH CORNER=ss_cold` runs one bench at one corner (map, loop_fast, loop_slow, startup, level_shifter, strongarm, slicer, fold_settling, buffer_step).

The project needs the sign-off tool `signoff`, installed on the machine, as well as ngspice 45 with the kit's OSDI models, Icarus Verilog and the IHP SG13G2 kit in $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per block, each device with the reason for its size |
| benches/ | ngspice decks, one per bench, and the includes that the loop decks share |
| rtl/ | the sequencer and its co-simulation wrapper |
| megrim/ | the measurement code that the loop and map benches run after ngspice |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| tests/ | unit tests of the measurement code, and the planted faults |
| doc/ | design review table and design notes |
