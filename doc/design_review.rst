Design review
=============

Two reviews of the plan of megrim-fold worked cases by hand from the requirements and the plan before design work began. Neither simulated a circuit. The table below keeps every finding that held for the plan, with the fix that the design carries now and the bench or run that covers it. Findings R1 to R9 come from the first review, S1 to S5 from the second. Severity says what the case would have cost: *blocks* names the rows it would have failed, *margin* a budget it would have eaten.

The iteration timing changed after the reviews (megrim-fold overview, section Block diagram). The map and the buffer now stay powered from phase 2 through phase 1, phase 2 precedes phase 1 in each window, and the clear moves to the start of the window. A separate review of the timing as built, which had no part in the design, is the last table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A saturated current-source load makes the falling branch a cliff 20 to 60 mV wide, far short of the 400 mV span.
     - blocks map_fold_span
     - The falling slope is set by Ry against Rs plus 1/gm of M1. M3 stays the shared load and sets the fold.
     - map bench at tt, ss_cold and ff_hot (fold_span_mv)
   * - R2
     - The NMOS follower only pulls up, so a falling step on C1 through a small sink does not settle within phase 2.
     - blocks fast_track, slow_track
     - C1 is cleared to vss before phase 2, so every move is upward. The follower is wide (gm near 0.6 mS at 30 uA), which gives a time constant of a few ns on 1.5 pF.
     - buffer_step bench; track_mv of loop_fast and loop_slow
   * - R3
     - A transmission gate and the power switch of its stage share a gate net, so the collapsing stage moves the held node before the gate opens.
     - blocks fast_track at ss_cold and ff_hot
     - Each power switch has its own gate net through two slow inverters inside its cell, so it turns off after TG1 opens. TG2 opens while the buffer stays on, so no switch follows it within the window, but the comparator's strobe rises on the same clock edge (T1 below).
     - loop benches print tg1_lead_min_ns, and tg2_lead_min_ns from TG2's turn-off to the comparator's clock rising
   * - R4
     - The headroom rule was written on f, but M3 sits on y, which is higher by Vgs of M4 with body effect.
     - margin, or blocks rows at ss_cold
     - The rule is on y. The map bench prints y at the peak and the smallest Vsd margin of M3 over the orbit.
     - map bench (peak_y_v, m3_margin_min_mv); not yet met at ss_cold, see signoff/pending
   * - R5
     - The map-shape box allowed ones fractions of 0.41 to 0.60.
     - blocks model_ones
     - The slope box was narrowed in the plan. The map did not reach the box (C1 below), and with the slicer at vbrk the model carried the map's bias: ones fractions of 0.638 to 0.658 at the three corners (model bench, hand runs on commit ee95a80). The slicer now compares x with vthr, a threshold that the break replica sets 139 to 204 mV above vbrk, as the plan's comparator target allows, and the model gives 0.481, 0.493 and 0.483, and 0.468 to 0.523 at the 85 C ends (design notes, Threshold above the break, and Threshold in the upper band at 85 C).
     - model bench (ones_fraction, min_entropy, nist_min_entropy), row model_ones; map bench (ones_fraction_vthr)
   * - R6
     - Gate coupling onto the floating holds added up to about 10 mV.
     - blocks fast_track, slow_track
     - The map and the buffer stay powered from the write of C1 to the read of C1 and C2, so their gate charge is the same at both instants and cancels. C2 still rises by about 7 mV when the buffer turns off after TG1 opens, and falls back by the end of the next phase 2. In iteration 20 of the CI run at tt it ended 1 mV below its value 1 ns before TG1 opened. c2_float_max_mv reads up to 9 mV because it starts at the instant p1 crosses half the supply, inside TG1's own switching transient.
     - loop benches print c1_float_max_mv and c2_float_max_mv
   * - R7
     - StrongARM kickback moves the 15 fF replica node by about 100 mV and the trip point by tens of mV.
     - margin
     - 0.2 pF cap_cmim on vthr, the replica's output to the comparator (on vbrk before the threshold stage). The model takes the trip point that it measures by strobing the slicer, fed by the replica in loop windows, on levels of x around vthr.
     - slicer bench (trip_minus_vthr_mv, trip_minus_vbrk_mv), rows slicer_offset_mismatch and slicer_threshold_mismatch; model bench (trip_minus_vthr_mv)
   * - R8
     - The energy table left out the replica's window, level-shifter crowbar charge and the vfold pull-up.
     - margin; the 30 uW stretch row stays unmet
     - The shifters are sized for about 0.15 pC per edge. The measured power exceeds the plan, see S5.
     - level_shifter bench; power_uw of loop_fast and loop_slow
   * - R9
     - On the fold, y settles with C2 times the output resistance, which the slope ties to Ry.
     - blocks fast_track, slow_track
     - C2 is 0.25 pF of cap_cmim plus the follower's gate, and Ry is 35 kOhm, about 11 ns at tt.
     - fold_settling bench
   * - S1
     - M2 still conducts at the loop's fixed point, so the slope there is about -0.9 and the loop settles.
     - blocks chaos_typical and the period rows
     - A diode-connected NMOS (Md) sits between y and M2's source, so the follower branch cuts off near the break point. The NMOS diode also tracks the body-effected Vgs of the buffer's follower.
     - map bench (fall_slope_orbit); loop_fast (min_period)
   * - S2
     - Phase 1 ends and the C1 clear starts on the same clock edge, so routed skew can clear C1 before TG1 opens.
     - blocks fast_track after routing
     - The clear is now in cycle 0, four cycles after phase 1 ends, and a dead cycle separates the end of phase 2 from the start of phase 1.
     - seq_tb (seq_bench: no two phases overlap, clr_c never meets phi2_c), CI
   * - S3
     - The comparator's inputs made bit_c 1 below the break, so start-up passed with x stuck at 0.
     - blocks startup
     - The slicer takes vbrk on inp and x on inn, so bit_c is 1 for x above the break. startup counts iterations until x(n) exceeds vbrk, and prints the first bit of 1 beside it.
     - startup bench (escape_iterations, first_one_bit)
   * - S4
     - The replica had no follower branch, so vbrk lay above the whole orbit.
     - blocks model_ones, fast_ones
     - The replica holds an eighth-size copy of Md and M2, with M2's copy diode-connected onto vbrk and a 0.5 uA bleed.
     - slicer bench (vbrk_dc_v against the map's peak); loop_fast (ones, zeros)
   * - S5
     - The map current left out what Ry draws, and the corrected power at 50 kS/s exceeds 5 uW.
     - blocks slow_power
     - Ry returns to the map's switched vdda rail. The measured power is still over the limit, so the row is listed in signoff/pending.
     - loop_slow (power_uw)


Review of the first cut
-----------------------

A third review read the first cut as built and ran short benches at single corners and supply points. Its findings C1 to C8 are below. Where a fix is not yet in the design, the row says so and signoff/pending keeps the item open. Since commit f379d50 the benches named in the last column simulate the drawn loop core from its extraction and every other block from its schematic, and the CI run on commit 3662fa2 gives their figures (README, Results). On the extracted core C3's skew row and the tracking rows are missed, which the design notes explain (Tracking lost on the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The DC map iterated with noise gives ones fractions of 0.65 to 0.69, because with rising slope a and falling slope -b every x below the break maps above it when a(b - 1) < 1.
     - blocks model_ones
     - Not fixed in the map. Three retunes within the specified technique, a second round of three structural changes within it, and one current-rectifier map were tried (design notes, Map retune and Current-rectifier map not taken). The first cut's map stays, with ones fractions against vbrk of 0.60 to 0.70, and the rows map_ones and map_ones_ends are open. The bit is balanced at the slicer instead: the break replica sets a threshold vthr 139 to 204 mV above vbrk, and the model gives ones fractions of 0.481 to 0.493 at the three corners and 0.468 to 0.523 at their 85 C ends (design notes, Threshold in the upper band at 85 C).
     - map bench (lyapunov, ones_fraction against vbrk, ones_fraction_vthr, ones_fraction_peak); rows map_ones and map_ones_ends; make map_grid (doc/map_grid.rst); model bench, row model_ones
   * - C2
     - At -40 C with vdda at 3.3 or 3.6 V the map has a stable period-3 cycle, because the peak is 670 to 730 mV high and the orbit returns onto the rounded top.
     - blocks fast_period and model_lyapunov at legal operating points
     - Not fixed yet. The period-3 cycle at -40 C and 3.6 V is still there in every process (map bench at the ends, doc/map_grid.rst), and map_lyapunov_ends is open.
     - rows map_lyapunov and map_lyapunov_ends at the supply and temperature ends of every corner; make map_grid; make crossings
   * - C3
     - bias_c and phi1_c fall on one edge and vfold turned off 0.3 ns after TG1 opened, so C2 moved 27 to 30 mV per ns of skew.
     - blocks fast_track and slow_track after routing
     - fold_bias turns vfold's enable and pull-up off through two slow inverters, at least 2.7 ns after TG1 opens with bias_c 1 ns early. The buffer's switch gate follows en through a slow ramp and a balanced inverter, and stays flat until about 20 ns after en at tt, so C2 moves at most 0.075 mV with bias_c 1 ns early or late (design notes, Buffer switch moved C2 under skew).
     - bias_skew bench (rows vfold_lead, vfold_lead_ends, skew_c2, skew_c2_ends); loop benches print vfold_lead_min_ns
   * - C4
     - vbrk minus the map's peak is -40 mV at tt, -87 mV at ss_cold and -9 mV at ff_hot, because the replica's devices are not unit copies of the map's.
     - margin on the ones fraction
     - Partly. The replica now holds one finger of each of the map's six-finger transistors and six of the map's segments of each resistor in series. With a 0.67 uA hold bleed vbrk lies 3.3 mV above the peak at tt, but -18 to +24 mV from it over tt, ss_cold, ff_hot and their supply and temperature ends, because the hold current does not follow the temperature as the map's cut-off current does (design notes, Replica from unit devices).
     - map bench (vbrk_minus_peak_mv); map_ones against vbrk
   * - C5
     - Between windows the replica's follower well is pulled to 0 V and forward-biases a junction on vbrk, which falls to 0.48 V within 20 us.
     - margin; a wrong statement in the notes
     - M2's copy reaches vbrk through an NMOS switch on en, so its drain junction leaves vbrk between windows. vbrk ended the 50 kS/s idle 29 to 36 mV below its DC value at tt, ss_cold and ff_hot (design notes, Replica junction on vbrk). The note on the replica's bleed switch was corrected. vthr, which now feeds the comparator, reaches the threshold stage's output through an NMOS switch on en as well, so no PMOS drain hangs on it. It ends the 50 kS/s idle below its DC value, pulled down through the narrow side's gate when the rail turns off and the stage's tail pulls the common source to vss, and comes back by the strobe (design notes, Threshold above the break); slicer_slow was last run on commit 1b31b9c, with the second stage, and gave 122, 69 and 179 mV below DC at the end of the idle and 6.5, 4.4 and 6.9 mV under it at the strobe at tt, ss_cold and ff_hot.
     - slicer and slicer_slow benches (vthr_idle_end_slow_v, vthr_short_slow_mv, trip_minus_vthr_slow_mv)
   * - C6
     - With vdda up before vcore the cross-coupled level shifters come up in either state.
     - may block start-up
     - A pull-down from right to vss with its gate on left sets every shifter's output low with vcore at 0 V. Both supply orders escape in 3 or 4 iterations.
     - level_shifter bench (ls_unpowered_na, row shifter_unpowered); startup_vdda_first and startup_vcore_first (rows of the same names, idle_vdda_only, idle_running_vdda_first, idle_running_vcore_first)
   * - C7
     - f moves by about 0.3 V per volt of vdda, because Ry returns to the switched vdda rail.
     - margin; supply ripple reaches the bit
     - Not fixed yet. f(c) still moves 0.27 to 0.33 V per volt. Ry returned to vss cut it to 0.05 to 0.1 V per volt, but needs about 50 uA more window current than the 50 kS/s power row leaves (design notes, Map retune).
     - map bench (peak_per_vdda)
   * - C8
     - 1 MS/s power is 84.7 uW at tt, most of it the map's window current.
     - the 30 uW stretch row stays unmet
     - None now.
     - power_uw of loop_fast and loop_slow


Review of the iteration timing
------------------------------

A fourth review, run separately from the design work, read the sequencer, the cells with their turn-off delays, the loop, skew and slicer benches and the measurement code, and ran bias_skew at ss_cold and its ends, loop_fast at ff_hot, a self-checking Icarus testbench of megrim_seq and two scratch decks with skewed copies on the schematic. It found the phase order, the non-overlap, the boundary handling of en and rate and the C2 hold under 1 and 2 ns of bias skew sound (C2 within 0.38 mV of a copy whose bias turns off 60 ns late). It did not run the extracted core, mismatch samples, loop_slow, sf or fs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - phi2_c falls and strobe_c rises on one clock edge, and the comparator's tail falls only 0.17 to 0.66 ns after p2 crosses half the supply. With strobe_c 1 ns early, C1 ends 0.27 to 0.84 mV low against a copy strobed 20 ns late.
     - margin
     - The comparator's clock buffer now delays its rising edge by 3.8 to 4.1 ns (a slow pull-down with a gate load ahead of two sharp stages); the reset edge is not delayed. loop_fast gives tg2_lead_min_ns 4.00 to 4.73 ns at tt, ss_cold and ff_hot (CI run on commit 2477f7f).
     - strobe_lead_fast and strobe_lead_slow (loop benches, at least 2 ns); no skew bench on strobe_c yet
   * - T2
     - tg2_lead_min_ns paired each fall of p2 with the buffer switch's turn-off at the end of phase 1, about 268 ns later, so it measured nothing.
     - none for rows, misleading
     - The figure now runs from p2's turn-off to the comparator's internal clock rising.
     - loop benches; measurement unit tests
   * - T3
     - vfold_lead and tg1_lead are read at half drive, while y and the map's rail start to move 1.5 to 2.5 ns earlier. From TG1's turn-off to y moving 1 mV the lead is 0.4 to 3.2 ns with bias 1 ns early.
     - margin, small
     - Not fixed yet. The effect on C2 stays under 0.4 mV (see above). signoff/pending keeps the item.
     - bias_skew (c2_skew_error_mv)
   * - T4
     - c2_skew_error_mv of 0.02 mV at ss_cold was read by the sign-off as a figure that lacks its unit's prefix, so skew_c2 was not judged there.
     - blocks skew_c2
     - The bias_skew bench lists the figure as printed in mV, as do the benches whose idle currents are printed in nA.
     - skew_c2 in CI
   * - T5
     - In the break replica the rail switch and the hold switches turn off together on en and enb. vbrk falls 46 to 55 mV within about 30 ns of the bias edge and comes back to 2.2 to 2.3 mV below its level by the strobe.
     - margin
     - Not fixed yet. The replica's rail switch could take a delayed gate as in map_cell. With the present threshold stage vbrk reaches the strobe 0.4 mV under, 3.0 mV over and 4.6 mV under its DC level at tt, ss_cold and ff_hot, and vthr, which now feeds the comparator, falls 39 to 125 mV between windows and reaches the strobe 0.2 mV under, 17.9 mV over and 5.1 mV under its DC level (slicer, hand runs on the sources of commit fc45197). signoff/pending keeps the item.
     - slicer and slicer_slow (vthr_short_mv, vbrk_short_mv, trip_minus_vthr_mv)
   * - T6
     - An integrator may trip on the following: no busy output while an iteration runs on after en falls, en and rate taken without a synchroniser, bit_valid asserted from the first iteration, whose x comes from an empty C2, and a one-cycle en pulse running a whole iteration.
     - none for rows
     - These go into the datasheet as rules of use (en and rate synchronous to clk, clk kept for one iteration after en falls, the first bits after power-up discarded).
     - datasheet (Rules of use)


Review of the drawn core and the model
--------------------------------------

A fifth review read the drawn core, the model and a clean-clone CI run on commit 93e91e7, and found D1 to D10 (megrim-fold design review, section Review of the drawn core and the model). D1 to D3, D7 and D8 are the map's and were taken up by five attempts at its redesign, none of which was kept (design notes, Map redesign attempts), so their rows stand in signoff/pending. D4 to D6 are the model's and D10 the drawing's; D4 is fixed, and D5, D6 and D10 are not yet taken up. D9 is the CI run's time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The map locks into period 3 at tt, -40 C at every supply, because the peak's image f(c) lands where M1 and M5 have left saturation, and the falling slope there is only -0.9.
     - blocks fast_period, model_lyapunov and the entropy at legal operating points
     - Not fixed. The map bench prints what the case needs: a(b - 1) over the orbit (1.03, 1.08 and 0.77 at tt, ss_cold and ff_hot), the peak's third iterate in top widths below the peak (-0.49, -0.36 and -0.89, so above it), the shallowest fall from the steep edge to f(c) + 50 mV (-1.33, -0.46 and -2.00) and M1's and M5's margins over the orbit (down to -6 and -98 mV at ss_cold) (map bench, hand run on commit 2cdc318's cells). Five attempts met the exponent and balance at 34 to 38 of 45 grid points but lost the span at ff_hot, the floor at ss_cold or the buffer's settling on C1 (design notes, Map redesign attempts).
     - map bench (fold_product, third_below_peak_widths, fall_slope_image, m1_margin_min_mv, m5_margin_min_mv); make map_grid; map_lyapunov_mismatch and map_ones_mismatch; fast_period_mismatch
   * - D2
     - The peak height falls 0.9 mV/K while the rounded top widens, so the cold overflows the steep branch and the heat leaves a(b - 1) at 0.70 to 0.89, biasing the bit.
     - blocks every map row over the range
     - Not fixed. The shared return of M2's drain through Rs narrowed the top from 146 to 219 mV to 58 to 111 mV over the grid, Rs in rhigh held a(b - 1) within 1.55 to 2.09, and without Md the peak height rose with temperature as the top width does, but each of these maps lost the locked span at ff_hot or the buffer's settling (design notes, Map redesign attempts).
     - make map_grid (peak_height_mv, top_width_mv, fold_product at -40, 27 and 85 C)
   * - D3
     - slow_power is 4.92 uW against 5 uW, and the map's window current is most of the energy per iteration.
     - the map's repair has no power to spend
     - The map is unchanged, so its window charge is today's. The charge by block and cycle is tabled in doc/charge.rst (make charge on commit 794cc27): at 50 kS/s map_cell takes 61.8% of it and Ry alone 39.7%, and loop_slow's 4.927 uW leaves 0.073 uW under the row.
     - loop_slow and loop_fast (power_uw); make charge
   * - D4
     - The model's trip search leaves x floating on the map's gates and the comparator, with ideal phases, so its trip at ff_hot lies -11.5 mV from vthr against +6.1 mV on the slicer bench.
     - model_ones judged against a trip the loop does not have
     - Fixed: the trip deck runs megrim_fold, x set on C1 through buffer and TG2, phases through the level shifters. Counted there, model_ones misses at ff_hot (0.435) after three stage attempts (design notes, The model's trip against the loop's).
     - loop_fast's model_trip_outside_mv (rows model_trip_loop, model_trip_loop_hot_low)
   * - D5
     - The model's mismatch samples draw their own devices, so they cannot say whether the loop's sample 10, which runs period 13, is chaotic in the model.
     - the model is never checked where the map fails
     - Not yet taken up.
     - model_lyapunov_mismatch and fast_period_mismatch, each on its own draw
   * - D6
     - The stretch row's min_entropy is the most-common-value estimate, which scores the bias alone.
     - a false "met" in the datasheet
     - Not yet taken up as a row. The model prints nist_min_entropy, the non-IID assessment, beside it, and the datasheet gives both (Entropy).
     - model bench (min_entropy, nist_min_entropy)
   * - D7
     - doc/map_grid.rst came from commit b483ab3, before the six-finger map and the resistor changes.
     - documents out of date with the design
     - The grid was made again with the extracted core on commit 2cdc318, and its table names that commit: the exponent is at least 0.2 at 29 of the 45 points, 14 points are periodic, and no point has a ones fraction against vbrk inside 0.45 to 0.55.
     - make map_grid (doc/map_grid.rst)
   * - D8
     - The comparator slices against vthr, 139 to 204 mV above the break, where the specification slices at the break point from the replica.
     - departure from the specified technique
     - Not fixed. The stage stays until the map is balanced at its break, and signoff/pending lists it (slicing_at_break).
     - map_ones against vbrk; slicer rows
   * - D9
     - CI took 3000 s on 8 cores and its benches about 21,250 s of single-thread run time, 11,967 s of it in 13 runs of loop_fast, each of which carried an open-loop copy of the extracted core swept by a 55 us staircase. On 2 cores that is about 3 hours against CI's 2-hour limit.
     - no landing on a 2-core machine
     - The loop benches take f from a DC sweep of the copy in a deck of its own, the loop and start-up decks keep ngspice's truncation-error tolerance of 7 where an XSPICE device had cut it to 1, the model's first trip pass is narrower, the skew bench's copy is powered only in its DC sweep, and the model's mismatch samples, which judge only the exponent, skip the trip search; no row, corner, sample or fault was dropped (design notes, CI run time).
     - .ci/run prints its wall and CPU time and each bench's time; one run on two cores under taskset, recorded in the design notes (CI run time); the clean-clone run on commit 14ecaf6 took 1230 s and 8159 CPU-seconds on 8 cores
   * - D10
     - The drawn core places its devices in one row under a channel of long horizontal wires, and the held nets needed shields against that wiring.
     - area and coupling; no row fails
     - Not yet taken up. The core is to be drawn again with a compact floorplan when the map changes.
     - the extracted loop rows

Later checks of the model and the loop at the supply and temperature ends found H1 to H3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - Judged only at three corners, the model gave 0.613 ones at ss, 85 C, 3.0 V.
     - blocks model_ones
     - The step now rises with temperature and falls with vdda (design notes, Threshold behind the median at 85 C).
     - model_ones_hot_ends
   * - H2
     - At 85 C, 3.0 V the bit named one of two orbit bands and alternated.
     - no entropy there
     - The step climbs with temperature, so the trip lies in the upper band's foot (design notes, Threshold in the upper band at 85 C).
     - fast_bit_period_hot_low, model_nist_hot_ends
   * - H3
     - With 1 uA into iref the model gave 0.4457 ones at ss, 3.0 V, -40 C, vcore 1.32 V.
     - blocks model_ones
     - The bench delivers 1 uA, and the steeper step mends it.
     - model_ones_vcore_ends
