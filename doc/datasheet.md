# megrim-fold datasheet

megrim-fold is an analog entropy source for the random-number peripheral of a microcontroller on IHP SG13G2. A discrete-time chaotic map iterates a held voltage x in the 3.3 V domain. In each iteration a StrongARM comparator slices x(n) against a threshold that a replica of the map's fold branch sets above the map's break point, so that the bit is balanced, and the decision reaches the 1.2 V core as one raw bit. The map is the three-transistor tent map of Dudek and Juncu ("An area and power efficient discrete-time chaos generator circuit", section 2.1) built from sg13_hv devices. Every analog stage is powered only inside a window of three clock cycles per iteration, so the supply power follows the rate, which the rate pin selects between 1 MS/s and 50 kS/s.

The raw bits are meant for a conditioning stage and a health test in the core logic. They are correlated and biased, and their entropy per bit is given below under Entropy.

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

 clk, rst_n, en, rate --> megrim_seq --> bias_c, clr_c, phi2_c, strobe_c, phi1_c
                          bit_c -------> bit, bit_valid
```

The IP has two parts. megrim_fold is the analog macro (cells/), and megrim_seq (rtl/megrim_seq.sv) is the synthesisable sequencer that drives it from the core clock. The loop core fold_core holds the map, the buffer, both transmission gates, the clear switch and the two hold capacitors, and is drawn by layout/fold_core.py.

![The drawn loop core](fold_core_layout.png)

## Pins

| Pin of megrim_fold | Domain | Function |
|---|---|---|
| vdda | 3.0 to 3.6 V | analog supply |
| vcore | 1.08 to 1.32 V | core supply of bit_out and the level shifters' inputs |
| vss | | ground of both domains |
| iref | analog | sinks a 1 uA reference, supplied from outside the vdda budget |
| code0 to code3 | core level | fold code, 8 by default (code3 high) |
| bias_c, clr_c, phi2_c, strobe_c, phi1_c | core level | phases from megrim_seq |
| bit_c | core level | decision of the comparator, 1 when x(n) is above the threshold vthr |

| Pin of megrim_seq | Direction | Function |
|---|---|---|
| clk | in | 8 MHz clock |
| rst_n | in | reset, asserted asynchronously and released on a clock edge through two flip-flops |
| en | in | runs the iterations, taken at an iteration boundary |
| rate | in | 0 for 1 MS/s (8 cycles per iteration), 1 for 50 kS/s (160 cycles), taken at an iteration boundary |
| bit_c | in | from megrim_fold |
| bias_c, clr_c, phi2_c, strobe_c, phi1_c | out | registered phases |
| bit, bit_valid | out | the raw bit, registered at the end of cycle 3, and its one-cycle strobe in cycle 4 |

The output bit is an escaped identifier (`\bit`) in SystemVerilog, because bit is a keyword, so a parent connects it as `.\bit (...)`.

## Operation

One iteration takes 8 cycles of the 125 ns clock at 1 MS/s and 160 at 50 kS/s.

| Cycle | bias_c | clr_c | phi2_c | strobe_c | phi1_c | What happens |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0 | 0 | 0 | C1 is cleared to vss |
| 1 | 1 | 0 | 1 | 0 | 0 | bias, map and buffer on, the buffer writes x(n) = f(x(n-1)) onto C1 |
| 2 | 1 | 0 | 0 | 1 | 0 | the comparator slices x(n) against vthr |
| 3 | 1 | 0 | 0 | 0 | 1 | the map's output y(n) is sampled onto C2 |
| 4 and on | 0 | 0 | 0 | 0 | 0 | idle, 4 cycles at 1 MS/s and 156 at 50 kS/s |

The map, the buffer and the fold bias stay on from phase 2 through phase 1, so each hold is written and read with its devices in the same state. Each transmission gate opens before anything that moves its held node turns off, because the power switches and vfold's pull-up turn off through delays inside their own cells. Between windows no path conducts from vdda.

The fold code sets the current of M3 through vfold and with it the peak and the fold of the map. Code 8 is the default. The record "Bifurcation over the fold code" gives the exponent and ones fraction at all sixteen codes; at ff_hot the exponent falls to 0.013 at code 3 and 0.172 at code 0 (make bifurcation on commit ee95a80).

## Rules of use

- en and rate must be synchronous to clk. The sequencer takes them at an iteration boundary and has no synchroniser of its own.
- clk must keep running for one whole iteration after en falls, because an iteration that has started always completes and there is no busy output.
- A one-cycle pulse on en at a boundary runs one whole iteration.
- The first bits after power-up or after en rises must be discarded. The first iteration reads C2 before the map has written it, and bit_valid is asserted from that iteration on. The startup benches escape within 3 iterations (table below), so discarding 8 bits is enough.
- The 1 uA reference must be present whenever bias_c is high. It is not drawn from vdda.
- vdda and vcore may come up in either order with 10 us between them. With vdda alone the level shifters hold every analog switch off.
- The fold code pins are meant to be static. No bench changes them while the loop runs, so change them only while en is low and no iteration runs.
- The raw bits must pass through the integrator's health tests (repetition count and adaptive proportion, as in NIST SP 800-90B section 4.4) and a conditioning stage sized on the non-IID entropy figure under Entropy. Over the cold part of the range, well above -40 C and at the nominal 3.3 V too, the map can lock into a periodic orbit (see Entropy and Not met), and neither health test of NIST SP 800-90B section 4.4, with cutoffs set from the non-IID figure, fires on it, so an integrator who runs the source there needs a test of its own. At ff_hot and at 85 C with vdda at 3.0 V the bit is close to a strict alternation and carries little entropy, and in the loop at tt, 3.0 V, 85 C none, which neither of those two tests sees (see Entropy).

## Electrical characteristics

Conditions are the three corners of the specification: tt (3.3 V, 1.2 V, 27 C), ss_cold (3.0 V, 1.08 V, -40 C) and ff_hot (3.6 V, 1.32 V, 85 C), with the loop core simulated from its extraction and every other block from its SPICE netlist. Min and max are over the three corners unless the row says otherwise. The run behind each figure is given in the last column.

Sources: "run" is the whole sign-off of megrim.toml, `signoff run signoff/megrim.toml` as CI runs it, by hand on the sources of commit fc45197; "hand" is `signoff sim signoff/megrim.toml BENCH --corner tt,ss_cold,ff_hot --samples 0` on the sources of commit ee95a80 for the comparator, whose cell has not changed since, and of commit fc45197 for the slicer, also run at the supply and temperature ends of each corner (`--at vdd=3.0,3.6 --at temp=-40,85`). "Extracted" means the loop core from its drawing with the other blocks as transistors from their netlists; "schematic" means transistor netlists with estimated wire loads; "model" means the Python model of the map, built from simulations of the blocks on the extracted core.

| Parameter | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|
| vdda supply power at 1 MS/s, bench reference excluded | 71.8 (ss_cold) | 99.0 | 130.8 (ff_hot) | uW | loop_fast, extracted, run |
| vdda supply power at 50 kS/s, bench reference excluded | 3.56 (ss_cold) | 4.88 | 6.48 (ff_hot) | uW | loop_slow, extracted, run |
| vdda current between windows after start-up | 2.21 (tt) | 2.21 | 4.61 (ff_hot) | nA | startup_vdda_first and startup_vcore_first, extracted, run |
| vdda current with vcore off | 0.19 (ss_cold) | 0.26 | 2.31 (ff_hot) | nA | startup, extracted, run |
| vdda current of one level shifter with vcore off | 0.012 (ss_cold) | 0.036 | 0.19 (ff_hot) | nA | level_shifter, schematic, run |
| Fold span, input range where df/dx is -2 or steeper | 433 (ff_hot) | 509 | 547 (ss_cold) | mV | map, extracted, run |
| Break point c of the map | 0.942 (ss_cold) | 1.052 | 1.152 (ff_hot) | V | map, extracted, run |
| Peak f(c) | 1.657 (ff_hot) | 1.661 | 1.661 (tt) | V | map, extracted, run |
| Mean rising slope over the orbit | 0.59 (ff_hot) | 0.72 | 0.80 (ss_cold) | | map, extracted, run |
| Mean falling slope over the orbit | -2.41 (tt) | -2.41 | -2.28 (ff_hot) | | map, extracted, run |
| Lowest orbit point above the buffer's floor | 66 (ss_cold) | 209 | 373 (ff_hot) | mV | map, extracted, run |
| vbrk minus the map's peak | -14.4 (ss_cold) | 7.3 | 28.7 (ff_hot) | mV | map, extracted, run |
| Threshold step vthr minus vbrk | 139.3 (ss_cold) | 180.2 | 204.0 (ff_hot) | mV | map, extracted, run; 122 to 231 mV at the supply and temperature ends (map, run) |
| Comparator trip point minus vthr | 1.4 (tt) | 1.4 | 13.0 (ss_cold) | mV | slicer, schematic with the extracted core, hand; -11.1 to +20.5 mV at the supply and temperature ends; at ff_hot, ss_cold and tt, 3.0 V, 85 C the loop trips 4.3 to 9.9 mV lower (signoff/pending, slicer_bench_trip) |
| Change of f(c) per volt of vdda | 0.27 (ff_hot) | 0.27 | 0.30 (ss_cold) | V/V | map, extracted, run |
| Tracking error max abs(x(n+1) - f(x(n))) at 1 MS/s | 5.43 (ss_cold) | 6.55 | 7.54 (ff_hot) | mV | loop_fast, extracted, run |
| Tracking error at 50 kS/s, 8 iterations | 5.24 (ss_cold) | 6.20 | 7.41 (ff_hot) | mV | loop_slow, extracted, run |
| Shortest period within 60 iterations at 1 MS/s | 60 | 60 | 60 | iterations | loop_fast, extracted, run (60 means none found) |
| Ones in 60 bits at 1 MS/s | 23 (ff_hot) | 28 | 31 (ss_cold) | bits | loop_fast, extracted, run |
| Shortest period of the 60 raw bits at 1 MS/s | 60 | 60 | 60 | bits | loop_fast, extracted, run; 2 at tt, 3.0 V, 85 C and 20 at ff, 3.0 V, 85 C |
| Same, 10 mismatch samples at tt: period, ones | 60, 25 | | 60, 33 | | loop_fast, extracted, run; 60 means none found |
| Iterations to escape the cleared state, either supply first | 2 (ss_cold) | 3 | 3 | iterations | startup, startup_vdda_first, startup_vcore_first, extracted, run |
| Comparator trip point minus vthr over 30 mismatch samples at tt, mean minus and plus 3 sigma | -4.65 | | +8.92 | mV | slicer, schematic with the extracted core, run |
| Comparator trip point minus vbrk over the same samples, mean minus and plus 3 sigma | 161.9 | | 198.2 | mV | slicer, schematic with the extracted core, run |
| Comparator decision time after strobe_c, with its turn-on delay | 11.94 (ff_hot) | 11.96 | 13.32 (ss_cold) | ns | strongarm, schematic, hand |
| Comparator kick on a floating 1.5 pF input | 0.11 (ss_cold) | 0.24 | 0.52 (ff_hot) | mV | strongarm, schematic, hand |
| Lead of the comparator's tail over TG2's opening | 4.00 (ss_cold) | 4.55 | 4.74 (ff_hot) | ns | loop_fast and loop_slow, extracted, run |
| Lead of vfold's turn-off over TG1's opening, bias_c 1 ns early | 4.36 (ss_cold) | 4.64 | 4.96 (ff_hot) | ns | bias_skew, extracted, run; 2.77 ns at the worst supply and temperature end |
| C2 error with bias_c 1 ns early or late | 0.25 (ss_cold) | 0.30 | 0.25 (ff_hot) | mV | bias_skew, extracted, run; up to 1.803 mV at the ends, over the 1 mV row |
| Lyapunov exponent of the DC map with hold noise | 0.275 (ff_hot) | 0.370 | 0.346 (ss_cold) | | map, extracted, run; -1.13 to 0.35 at the supply and temperature ends |
| Ones fraction of the DC map against vbrk | 0.635 (tt) | 0.635 | 0.662 (ss_cold) | | map, extracted, run; 0.333 to 0.683 at the ends |
| Ones fraction of the DC map against vthr | 0.420 (ff_hot) | 0.471 | 0.495 (ss_cold) | | map, extracted, run; 0.420 to 0.493 at the 85 C ends, 0.33 (period 3) at the -40 C ends; the model's rows count against its measured trip |
| Model Lyapunov exponent | 0.268 (ff_hot) | 0.370 | 0.349 (ss_cold) | | model, run; 0.319 to 0.402 over 30 mismatch samples at tt |
| Model ones fraction, at the trip that the loop has | 0.435 (ff_hot) | 0.479 | 0.499 (ss_cold) | | model, hand on commit 57ab436; 0.445 to 0.493 at the 85 C ends, below 0.45 at ff_hot and at tt and ff with 3.0 V, 85 C (Not met) |
| Model trip point minus vbrk, and the loop's bracket of x(n) read 0 and read 1 | 176.1 (tt) | 176.1 (148.5 to 204.3) | 203.8 (ff_hot; 198.1 to 207.8) | mV | model and loop_fast, hand on commit 57ab436 |
| Model one-step prediction of x(n+1), rms and largest, 31 iterations at 1 MS/s | | 1.53 and 3.72 | | mV | predict, extracted against the model, run |
| Sequencer setup and hold slack after routing, slow and fast corners with a 5% derate | | 99.24 and 0.124 | | ns | seq_flow, ORFS, run; 0 routing violations |
| Sequencer bench and reset test: failures, unknown outputs after reset | | 0 and 0 | | | seq_tb, Icarus, run |

## Entropy

The figures here come from the model (model bench, hand runs at the three corners and their ends on the sources of commit 57ab436): 10^6 iterations of the map of each corner with the hold noise of both holds, which is an estimate from .noise because ngspice's transient carries no device noise, sliced at the trip point that the model measures on megrim_fold run as in the loop, which loop_fast's own bits bracket. Two estimates of the min-entropy are given for the same 10^6 bits. The model's mismatch samples judge the exponent alone and give no bits.

| Estimate, bit per raw bit | ss_cold | tt | ff_hot |
|---|---|---|---|
| most-common-value estimate | 0.993 | 0.938 | 0.820 |
| NIST SP 800-90B non-IID assessment (ea_non_iid) | 0.179 | 0.108 | 0.033 |
| ones fraction | 0.499 | 0.479 | 0.435 |

At 85 C, where the slicer's threshold sits furthest above the break, the same figures are:

| 85 C, vdda | tt, 3.0 V | tt, 3.6 V | ss, 3.0 V | ss, 3.6 V | ff, 3.0 V |
|---|---|---|---|---|---|
| most-common-value estimate | 0.845 | 0.868 | 0.976 | 0.917 | 0.856 |
| NIST SP 800-90B non-IID assessment (ea_non_iid) | 0.027 | 0.073 | 0.035 | 0.104 | 0.033 |
| ones fraction | 0.445 | 0.453 | 0.493 | 0.472 | 0.449 |

The most-common-value estimate reads only the bias of the bit. The bits of a chaotic map are also correlated from one iteration to the next, and the non-IID assessment, whose predictors see that, gives a far lower figure. A conditioning stage should therefore be sized on the non-IID figure.

At ff_hot and at 85 C with vdda at 3.0 V the orbit splits into two bands that it visits in turn, and the raw bit is close to a strict alternation 1, 0, 1, 0. The threshold lies in the foot of the upper band, so the bit differs from the alternation only when x falls there, 13.1 % of the visits to that band at ff_hot, 10.2 % at ff, 3.0 V and 11.1 % at tt, 3.0 V, and that is all the entropy the bit carries: 0.027 to 0.033 bit per raw bit in the model (its orbits at the trip above, sliced by a throwaway script). In the whole loop on transistors (loop_fast, 60 bits) the alternation broke often enough at ff_hot to leave no period (23 ones), twice at ff, 3.0 V, 85 C, and only once at tt, 3.0 V, 85 C, so there the bit carries no usable entropy. Neither health test of NIST SP 800-90B section 4.4 sees an alternation, which is balanced and never repeats a value, so an integrator who runs the source there needs a test of its own, for example on pairs of bits, and must not rely on the model's figures at those points.

Against the break point vbrk the bit would be biased towards one, because the map's rising slope a and falling slope -b satisfy a(b - 1) < 1 over most of the orbit, so most zeros are followed by a one (ones fractions of 0.635 to 0.662 on the DC maps). The comparator therefore slices against vthr, which the break replica holds 139 to 204 mV above vbrk at the three corners and 122 to 231 mV over their supply and temperature ends, near the orbit's median in the cold and in the foot of the upper band at 85 C. The balance costs entropy. On the same orbits sliced at vbrk the non-IID assessment gives 0.160, 0.140 and 0.071 at tt, ss_cold and ff_hot, 0.074 at tt, 85 C, 3.0 V and 0.046 at ff, 85 C, 3.0 V (scratch slicing of the model's orbits; design notes, Threshold in the upper band at 85 C).

The map is not chaotic over the whole operating range. At -40 C its DC map falls into a stable period-3 cycle with vdda at 3.6 V at tt, ss and ff, and has a negative exponent with vdda at 3.0 V at tt and ff (map bench, CI run on commit 1115645). The period-3 cycle is not confined to -40 C. The whole loop on transistors also locks into it at tt, 3.3 V, -20 C and at ss, 3.6 V, 0 C, between the grid's temperatures. At ff, 85 C and 3.0 V the exponent is 0.16. The record "Model at the crossings" (make model_crossings on commit 1854885) shows the same: ss at -40 C with 3.6 V gives a period-3 orbit and no entropy, and at ff, 85 C, 3.0 V the non-IID assessment gives 0 with a ones fraction of 0.500. Over the 45 points of the grid of processes tt, ss, ff, sf and fs, vdda 3.0, 3.3 and 3.6 V and -40, 27 and 85 C (make map_grid on commit 2cdc318, extracted core), the DC map's exponent is at least 0.2 at 29 points, 14 points are periodic, and the ones fraction against vbrk is 0.33 to 0.70. Where the map is periodic the raw bits repeat, and the repetition count and adaptive proportion tests, at cutoffs set from the non-IID figure, do not fire on the period-3 cycle (bits 1, 0, 0), so the integrator needs a test of its own that can stop the source.

![Composite map at the three corners](map_corners.png)

![Bifurcation over the fold code](bifurcation.png)

![A stretch of the loop at 1 MS/s, tt](loop_waveform.png)

![Power against rate, tt](power_rate.png)

The composite map, the loop's stretch and the power are drawn by `make datasheet` from the spec folder of the run of megrim.toml on the sources of commit fc45197; the bifurcation by `make bifurcation` (doc/bifurcation.rst), committed with commit 146c5fe.

## Not met

signoff/pending lists everything not met, with its best figure and the attempts made. Of the specification's rows:

- map_ones: against vbrk the DC map's ones fraction is 0.635 to 0.662; the bit is balanced against vthr instead, within 0.45 to 0.55 at tt and ss_cold but not at ff_hot (model_ones).
- model_ones and model_ones_hot_ends: counted at the trip that the loop has, the model's ones fraction is 0.435 at ff_hot, 0.445 at tt, 3.0 V, 85 C and 0.449 at ff, 3.0 V, 85 C, against 0.45. The threshold stage was set against an earlier trip search that read up to 21 mV under the loop's trip. Three stage changes that met these points were each left out, because they took the raw bit into a strict alternation at ff, 3.0 V, 85 C or at ff_hot, or missed ff_hot (design notes, The model's trip against the loop's).
- fast_bit_period_hot_low, a row of the project's own: at tt, 3.0 V, 85 C the loop's 60 raw bits alternate 1, 0 but for one bit, a period of 2 against at least 17, and the bit carries no usable entropy there (see Entropy); at ff, 3.0 V, 85 C the period is 20.
- model_ones_vcore_ends, a row of the project's own: 0.333 at the eight points with a period-3 orbit (at -40 C with 3.6 V, and at tt, -40 C, 3.0 V), 0.378 and 0.390 at ff, -40 C, 3.0 V, close to that cycle, and the 85 C points of model_ones at both vcore ends; the other 8 points give 0.453 to 0.499.
- map_lyapunov_ends and map_ones_ends: six of the twelve supply and temperature ends have an exponent below 0.2, all at -40 C or at ff, 85 C and 3.0 V, and no end has a ones fraction inside 0.45 to 0.55. Between the ends the map is also periodic over part of the cold range, for example at tt, 3.3 V, -20 C.
- map_ones_mismatch and map_lyapunov_mismatch: in 30 mismatch samples at tt the ones fraction against vbrk is 0.615 to 0.662, and one sample's DC map gives an exponent of 0.168 (0.339 to 0.404 in the others); the model gives that sample 0.322, and model_lyapunov_mismatch is met.
- skew_c2_ends: with bias_c 1 ns early, C2 moves by 1.174 mV at tt, -40 C, 3.6 V, 1.18 mV at ff, -40 C, 3.0 V and 1.918 mV at ff, -40 C, 3.6 V, against 1 mV.
- The stretch row fast_power is missed: 99.0 uW at 1 MS/s against 30 uW. The other stretch row, the model's most-common-value min-entropy, is met (0.820 to 0.993 against 0.8, at its edge at ff_hot); the non-IID figure above is far lower.

Budgets of the plan that are not met, with no row failing on them: the map's shape box (peak height, slopes, a(b - 1), the third iterate of the peak, and M1's and M5's saturation over the orbit), M3's headroom and the orbit margin at ss_cold, the replica's offset from the peak (up to 24 mV against 10 mV), the supply dependence of the peak (0.27 to 0.31 V/V against 0.05), the settling, TG1 injection and comparator kick budgets, and the level shifter's charge per edge. The comparator slices against vthr above the break, not at the break as specified, until the map is balanced there, and the non-IID figures under Entropy show what that costs. Five redesigns of the map were screened and none kept (design notes, Map redesign attempts).
