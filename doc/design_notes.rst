Design notes
============

Failures met while building the first cut, each with its cause and the fix that the design carries now.

Comparator held its decision
----------------------------

The first strongarm drove a NAND latch straight from its two output nodes. The latch loaded the two nodes unequally, depending on the bit it held, and q did not flip over a staircase of plus and minus 17 mV. Each output now drives a minimum inverter, and the inverters set a NOR latch, so both nodes see the same load in every state.

Open-loop sweep lost the sequencer
----------------------------------

The loop decks first swept the open-loop copy with a .dc analysis beside the transient. The co-simulated sequencer starts its Icarus process in the first analysis and cannot be started again, so the second analysis ran with every sequencer output at 0 and ngspice warned of mismatched co-simulator ports. A .dc after the transient fails the same way (d_cosim warns of 5 inputs against 0, and signoff voids the run). The copy was then driven by a staircase of 5 mV steps, 125 ns each, during the transient itself, which kept a second extracted core with its bias powered through the whole record and took a third of the loop's run time (640 against 434 CPU-seconds for loop_fast at tt, see CI run time). The loop benches are now commands (megrim/loop.py) that run two decks at the same corner: the loop with the co-simulated sequencer, and a DC sweep of the open-loop copy in 1 mV steps (benches/open_loop_copy.inc), each in its own ngspice run.

Control nets at mid-rail
------------------------

The sequencer's include ties its buffers to the net vss, while the loop decks used node 0 as ground. The buffers floated and every control net sat near 0.7 V. The loop include now ties vss to 0 with a 0 V source.

Gate charge on the holds
------------------------

With the map and the buffer powered only in their own phases, C2 moved by up to 16 mV between the end of phase 1 and the end of the next phase 2, because the follower's gate charge changes as the buffer turns on and off. The window now keeps the map, the buffer and the fold bias on from phase 2 through phase 1. Each floating node is written and read with the same devices in the same state, so their gate charge cancels.

Period-3 cycle at typical
-------------------------

The first sizing met the span and tracking rows at tt, but the 60-iteration loop (signoff sim signoff/megrim.toml loop_fast --corner tt) settled into a period-3 cycle (x near 1.70, 0.28 and 1.11 V). The top of the map is rounded over about 0.2 V, because the follower branch hands its current to M1 gradually. The orbit of the peak returned to the rounded top after three steps, where the slope is near zero, so the cycle was stable. The Lyapunov exponent of that run's open-loop sweep at tt, computed by the throwaway sizing script described below, was -0.2. The map was then sized by the Lyapunov exponent of its DC sweep at tt, ss_cold and ff_hot, with M3's current also moved by 12 percent either way, together with the span and the window current. That search ran as a throwaway script outside the project, on copies of the map and buffer netlists. The model part will compute the exponent in the project itself. A 5.9 uA bleed on the node between Md and M2 keeps the diode conducting while M2 cuts off, which narrows the rounding that the diode adds. The loop benches check the result on transistors (chaos_typical and fast_period are met at every corner in the CI run).

Replica late at the strobe
--------------------------

The break replica's 0.5 uA bleed hangs on vbn, which the reference holds up at all times, so vbrk drained to about 0 V between windows and had to recharge its 0.2 pF in the 125 ns before the strobe. The slicer bench found vbrk 9 mV (tt) to 29 mV (ss_cold) short of its DC value at the strobe, and the trip point followed it. The bleed now passes through a switch that the bias enable opens between windows, so vbrk holds on its capacitor. At tt vbrk is now 4 mV short at the strobe (run: signoff sim signoff/megrim.toml slicer --corner tt).

Kick on vbn
-----------

vbn sits behind a 21 kOhm filter and feeds the fold_bias legs, the buffer's sink and the map's bleed. Each enable edge kicked it, and it took 25 to 30 ns to recover, which moved the map's current during phase 1. With vbn held ideal in a hand run the settling error of the map fell from about 2 to 4 mV to under 0.2 mV. vbn now has 1 pF of cap_cmim, about ten times the gates that switch on it.

Power at 50 kS/s
----------------

With a 12 uA buffer sink and 22 uA in M3 the 50 kS/s loop drew 5.02 uW at tt, just over the limit (run: signoff sim signoff/megrim.toml loop_slow --corner tt). Almost all of it is spent in the 375 ns window, and the idle power between windows is under 1 nW. The map was sized again with the window current as a third goal beside the span and the Lyapunov exponent, which brought M3 to 16 uA and the sink to 4.6 uA. The same run then gave 4.38 uW.

The charge table (doc/charge.rst, make charge on commit 794cc27) names where the energy of an iteration goes. At 50 kS/s map_cell takes 61.8% of the vdda charge, fold_buffer 15.3% and break_replica 11.3%, and Ry alone 39.7%, more than M3 (21.6%), because it returns to the switched rail beside M3 and carries more current as y falls. The charge deck simulates every cell from its schematic and gives 4.749 uW, 3.6% under loop_slow's 4.927 uW on the extracted core, which leaves 0.073 uW under the 5 uW row. The map was not changed (Map redesign attempts), so its window charge is today's, and no saving was made elsewhere.

vfold turned off with TG1
-------------------------

fold_bias switched vfold's pull-up and enable straight from the bias enable, which falls on the same clock edge as phase 1. vfold left M3's gate 0.32 ns after TG1 opened at tt, and with bias_c 1 ns early C2 ended 25.5 mV low (bias_skew bench, hand run on the first cut's cell). The enable and the pull-up now take a delayed net through two slow inverters inside fold_bias, as the map's and the buffer's switches do. The lead is at least 2.7 ns with bias_c 1 ns early at every corner and supply and temperature end (bias_skew, vfold_lead_early_ns). What remained of the skew error came from the buffer's switch. Its share was measured by giving each block its own early enable in a throwaway bench: 1.07 to 1.91 mV from fold_buffer against 0.03 mV from fold_bias at ff, 3.6 V, -40 C. The next note gives the buffer's fix.

Level shifter undefined without vcore
-------------------------------------

With vcore at 0 V both pull-downs of the cross-coupled shifter are off, and the first cut came up with both outputs high, drawing 20 to 70 uA per shifter and powering the map, the buffer and the bias (level_shifter bench with the unpowered shifter, tt). An NMOS from right to vss with its gate on left now pulls right low as soon as left rises, and XM6 is slightly longer than XM5, so vdda alone brings every shifter up with its output low. The NMOS is off whenever the output is high, so it does not load normal switching. A 0.45 um length was needed, because a 1 um device lost the race at ss and ff, -40 C.

Skew bench would not converge
-----------------------------

The bias_skew bench holds three powered copies of the loop core. ngspice's DC sweep failed gmin and source stepping at many points, and the transient operating point failed at ff, -40 C, 3.6 V. The copies' supplies now rise from 0 V in the first 20 ns, so the analysis starts from unpowered copies.

Slicer measured against another mismatch draw
---------------------------------------------

The slicer bench took the DC break from a second, held-on copy of the bias and the replica. In a mismatch sample that copy draws its own mismatch, so the figure mixed two draws (-38 to +18 mV between the copy and the real vbrk over 30 samples). The DC break now comes from an operating point of the same replica with the bias held on, and the trip search runs in three passes of 25, 5 and 1 mV.

Bench reference stalled the integrator
--------------------------------------

In 3 of 30 mismatch samples of the slicer, ngspice stopped with a time step too small on the source node of the 1 uA bench reference, which had no capacitance beside its 20 MOhm source. The bench reference now has 1 pF of pad and wire capacitance on that node.

Operating point lost at sf and fs
---------------------------------

In ``make crossings``, buffer_step at sf and fold_settling at fs stopped before the transient, with NaN on the source node of the bench reference after gmin and source stepping failed. Both benches now give that node a start value of 0.7 V (``.nodeset``), and buffer_step also takes 60 gmin and 60 source steps. Both then ran at sf, fs and tt (hand runs). A single setting in the sign-off configuration did not serve both: the extra steps mended buffer_step but made fold_settling's DC sweep fail at fs.

Level shifter charge
--------------------

The plan gives each level shifter edge 0.15 pC from vdda. The shifter takes 0.153 pC per rising and 0.157 pC per falling edge at tt, and 0.193 and 0.195 pC at ss with 3.6 V, 1.08 V and -40 C (ss_cold_high in ``make crossings``). Most of it is the 30 fF that each output drives, 0.099 pC at 3.3 V and 0.108 pC at 3.6 V. Three changes were tried on the level_shifter bench at tt, ss_cold_high and sf (hand runs). Output PMOS of 0.45 um in place of 0.6 um saved about 1%, and lengthening XM5 to 1.2 um cut the crowbar of the rising edge but added as much to the falling one. Both together reached 0.150 and 0.159 pC at tt. None of them meets the budget at every edge, so the cell is unchanged and the budget stays open.

Comparator kick residue
-----------------------

The kick dummies of the comparator give back the input pair's channel charge on both inputs, on vbrk's 0.2 pF hold and on C1. With dummies 4.8 um wide the net kick on C1 is 0.25 mV at tt and 0.54 mV at ff_hot, against the plan's 0.5 mV, and the trip offset is -0.5 to -2.4 mV. Widths of 4.0, 4.4, 5.0, 5.2 and 5.6 um were run on the strongarm bench at tt, ss_cold and ff_hot (hand runs). The kick at ff_hot fell with width (0.69, 0.61, 0.50, 0.46 and 0.39 mV for 4.0, 4.4, 5.0, 5.2 and 5.6 um), but the trip offset moved by about 18 mV per um of width (-12.5 to -16.7 mV at 4.0 um, +8.4 to +13.8 mV at 5.6 um), because vbrk's hold is 7.5 times smaller than C1. At 5.0 um the kick was 0.501 mV at ff_hot with offsets of -0.6 to +2.2 mV. The 4.8 um dummies were kept, because the trip offset counts directly against the ones fraction, while 0.04 mV of kick on x is well inside the loop's tracking error.

Drawn loop core
---------------

fold_core is drawn by layout/fold_core.py from the kit's PCells: one row of transistors, a Metal3 channel of tracks above it (24 in the first drawing, 27 with the shields of the next note) reached by straight Metal2 stubs, and the passives above the channel. Ry and Rs are one array of nine rppd segments of 0.5 by 13.33 um (a dummy, Ry1 to Ry3, Rs, Ry4 to Ry6, a dummy), and C2 and the six units of C1 are seven cap_cmim units of 12.5 by 12.5 um in one row on a shared Metal5 plate. The schematic was changed with the drawing: Ry became six unit segments and Rs one (Rs 2.5% longer than before), C1 six units of C2, and the wire-load estimates of map_cell, fold_buffer and fold_core were removed, because extraction now supplies them. The following failures were met and mended while drawing it.

* DRC NW.e1: an ntap inside ThickGateOx needs 0.62 um of NWell around it, and the wells were drawn 0.6 um past the taps. Every well now extends 0.8 um beyond its ntap.
* DRC M3.d: the Metal3 tracks of vfold and clr, each with one stub, were a single via pad of 0.087 um2 against 0.144 um2. Every track is now at least 1 um long.
* DRC LU.a: the P+ of the buffer's 8 um delay PMOS lay 23 um from the only ntap of its well. The buffer's delay inverters now have their own well and tap.
* DRC M2.b and V2.b: C2's connection landed 0.16 um from TG1's on the same hold track, because the script's stub check skipped pairs on one net. The check now covers them, and C2's array moved by 0.5 um.
* Hold wiring: the first floorplan placed the passives at the end of the row, which gave 39.7 fF of wiring on hold, 32.5 fF on y and 6.3 fF from y to hold, and settling errors of 9.6, 6.7 and 10.0 mV on fold_settling. The passives now sit above the channel beside their users, with driven tracks (vdda, vbn) between y and hold and between out and xfb. Hold carries 19.3 fF, y 19.8 fF and y to hold 1.9 fF, and the settling errors at tt are 6.7, 1.25 and 6.8 mV (extracted, hand run), against 4.3, 2.4 and 4.4 mV on the schematic with its estimated loads.
* The map bench read M3's saturation voltage from the device by name, which extraction renumbers. It now reads it from a copy of M3 whose terminals follow M3's own through ideal buffers, and the margin agrees within 0.4 mV (318.1 mV on the schematic, 317.7 mV extracted, tt).
* The loop decks probe the map's switch gate inside megrim_fold, where the sign-off does not rename the paths of the extracted core, so they name the flat net (xcore.xmap_gate).

The extracted map at tt gives fold_span_mv 510, lyapunov 0.386, ones_fraction 0.647 and peak_height_mv 606, against 510, 0.391, 0.651 and 598 on the schematic (``signoff sim signoff/fold_core.toml map``, hand run).

Tracking lost on the extracted core
-----------------------------------

The first drawing of fold_core passes DRC, LVS and the map row, but the loop no longer tracks its map. On the extracted core loop_fast gives track_mv 11.35 mV at tt and loop_slow 9.4, 13.4 and 9.9 mV at tt, ss_cold and ff_hot, against 2.3 mV or less on the schematic (hand runs). C1 floats by up to 5.8 mV and C2 by up to 19.7 mV, against 1.5 and 7.4 mV. The extraction shows the couplings behind it: x to M2's source (stack) 4.5 fF, which moves C1 when the map turns off while x is read, xfb to out 2.9 fF and to p2 and p2b 2.0 and 2.2 fF, and hold to y 1.9 fF, which carries y's collapse after TG1 opens onto C2. With bias_c 1 ns early C2 also moves by 1.36 mV at tt (skew_c2). Moving vss beside the hold track, which cut hold's coupling to vbn from 1.6 to 0.1 fF, made that 2.04 mV, so it was not kept. The next drawing needs x, xfb and hold shielded from the nets that switch while they float, and their shared runs with stack, out and y shortened.

Shields on the held nets
------------------------

The second drawing of fold_core gives hold, out and x each a Metal3 shield track at vss beside it, as wide as the channel track and tied by Via2 to every vss stub that crosses it, and orders the channel so that no held net runs beside a net that switches while it floats. The passives are placed from the last track, the main devices of each transmission gate have 1.85 um between their source and drain contacts, and C2 stands 5 um off the first unit of C1. The extracted couplings changed as follows (fF, first drawing to second):

======================  =====  ======
pair                    first  second
======================  =====  ======
hold to y               1.88   0.57
hold to vbn             1.63   0.04
hold to xfb             0.75   0.26
xfb to out              2.89   0.71
x to enb                0.97   0.03
x to stack              4.51   3.52
======================  =====  ======

Magic counts gate-over-well capacitance in these pairs as well, so the device share of x to stack is counted twice there. hold to p1 (1.38 fF) and hold to p1b (1.62 fF) remain. On this drawing loop_fast gives track_mv 6.46 mV at tt, with C1 floating by up to 3.93 mV and C2 by up to 17.94 mV (hand run, extracted core), against 11.35 mV on the first drawing. bias_skew gives skew_c2 0.326, 0.265 and 0.272 mV at tt, ss_cold and ff_hot (hand run), against 1.36, 1.26 and 0.94 mV.

skew_c2_ends still misses at 3 of the 12 supply and temperature ends: 1.174 mV at tt, -40 C, 3.6 V, 1.172 mV at ff_hot, -40 C, 3.0 V and 1.918 mV at ff_hot, -40 C, 3.6 V (hand run), with vfold_lead_ends at least 2.78 ns. Two changes of fold_bias's delay were tried at those ends (hand runs, not kept): the first delay PMOS 8 um long raised the lead to at least 6.06 ns but left 1.726 mV at ff_hot, -40 C, 3.6 V, and the second delay NMOS 14 um long gave 1.938 mV, so vfold's timing is not the cause. The shift is the same in idle as at the window's end. A waveform study of the early and on-time copies showed hold parting by about 1.2 mV at the instant TG1 opens, in the early copy when en falls while TG1 is still on. The likely path is en, enb and the map's switch gate coupling into hold's stub and TG1's wiring, which the shields do not cover; it is open.

Circuit fault moved to fold_bias
--------------------------------

The planted circuit fault was a decimal slip in Rs of map_cell. Once fold_core is simulated from its extraction, the map's schematic no longer reaches the loop rows and LVS does not compare resistor bodies, so that patch could no longer be caught. The circuit fault is now a decimal slip in the largest branch of fold_bias, which is still simulated from its schematic, and the drawn core has a fault of its own in the layout script.

Current-rectifier map not taken
-------------------------------

One redesign of the map replaced the shared load by a current rectifier: M1's current above the break was mirrored out of the fold node, with a separate load for M1 and a PMOS output follower. It gave a sharp top (0 to 16 mV wide) and met the exponent and ones-fraction rows at every process, supply and temperature point that was run. It was not taken, because it leaves the specified technique, in which the follower and the common-source branch share one current-source load. It also failed slow_track (21.5 mV at tt, because its peak followed vfold's drift within the window), and its replica lost vbrk between windows.

Large comparator input pair
---------------------------

The first cut's 0.5 by 0.45 um input pair gave a trip-point 3 sigma of 53.8 mV over 30 mismatch samples at tt. The comparator now has an 8 by 4 um pair, which gives a sigma of 1.8 mV over 30 samples at tt (slicer bench, hand run), so 5.4 mV at 3 sigma. Its channel charge alone kicked the 0.2 pF vbrk by 70 to 110 mV at the strobe. A tail pull-up and one clocked NMOS dummy per input, switched from a buffered copy of the strobe, give most of that charge back, and the trip point lies 1.9 mV (tt), -1.3 mV (ss_cold) and 7.8 mV (ff_hot) from vbrk as it stands at the strobe (slicer bench, hand run). With the deck's 50 ns step limit ngspice stopped with a time step too small at the strobe edge in 6 of 30 samples. The slicer deck now limits the step to 5 ns, and all 30 samples run. The kick on the 1.5 pF hold is 0.25 mV at tt and 0.54 mV at ff_hot (strongarm bench, hand run), which is over the plan's 0.5 mV at ff_hot and stays listed. A loop_fast run now takes about 13 minutes, against 6.5 with the small pair.

Buffer switch moved C2 under skew
---------------------------------

With bias_c 1 ns ahead of phi1_c, C2 ended up to 1.9 mV away from the on-time copy (bias_skew), because the buffer's switch gate began to droop as soon as en fell. The second delay inverter was a strong pull-up against a weak pull-down, so the gate followed the slow ramp before it. The delay is now a weak pull-up charging 37 fF, followed by a balanced inverter, so the gate stays flat until the ramp crosses the inverter's threshold, about 20 ns after en at tt. A first try with about 5 ns of delay put the turn-off at the instant the bench reads C2 after TG1 opens, and gave 3.3 mV at tt and 6.4 mV at 85 C. With 20 ns the skew error is at most 0.075 mV at tt, ss_cold, ff_hot and their supply and temperature ends (bias_skew, hand run).

Replica junction on vbrk
------------------------

M2's copy in the replica was diode-connected onto vbrk, and its drain junction lies in the copy's well, which idle pulls to 0 V. vbrk fell to 0.485 V within the 50 kS/s idle. The copy's drain now reaches vbrk through an NMOS switch on en, so between windows that junction hangs on an inner node, and only the switch's junction to the substrate, which stays reverse-biased, touches vbrk. vbrk now ends the 50 kS/s idle at 1.044 V (tt), 0.909 V (ss_cold) and 1.161 V (ff_hot), 29 to 36 mV below its DC value (slicer_slow, hand run).

Replica from unit devices
-------------------------

The replica's copies were scaled by eight from single-finger devices of the map, and its M3 was longer than the map's, so vbrk lay -37 to +31 mV from the map's peak over the corners and their ends. Every transistor of the fold branch in map_cell now has six fingers, and the replica holds one finger of each, with six of the map's resistor segments in series for Ry and for Rs. The fingers moved the map's periodic windows slightly: the exponent is now below 0.2 at six of the 15 corner and end points against five before (map bench, hand run). With the hold bleed set to about 0.67 uA, vbrk lies 3.3 mV above the peak at tt and -18 to +24 mV from it over the 15 points. The rest of the spread comes from the hold current, which does not follow the temperature as the map's cut-off current does. The larger replica current raises the window power: loop_fast draws 95.6 uW at tt against 89.4 uW before, and loop_slow 4.58 uW against 4.31 uW, and every loop row stays met at tt, ss_cold and ff_hot (hand runs).

Map retune
----------

The first cut's map was retuned within its own topology towards a falling slope near -3 and a rising slope near 0.8, screened on the map bench at tt, ss_cold, ff_hot and their supply and temperature ends. No candidate beat the first cut without losing the fold span or adding exponent misses. The peak height falls 120 to 145 mV from -40 to 85 C, because it is Vsg(M2) plus Vgs(Md) minus Vgs(M4), two falling thresholds against one, so a height that suits the cold ends leaves the hot ends with a large share of rounded top. Sharper tops of 80 to 120 mV still fell into stable period-2 and period-3 windows at the cold ends. The closest attempt (Ry 112 um, M4 1.2 um long, bleed 8 um, Md 130 um, M2 100 um, Rs 14 um) reached a = 0.80 and b = 3.0 at -40 C but cut fold_span to 367 mV at ff, 85 C, 3.0 V. The replica's hold bleed was reduced to about 0.12 uA, which centres vbrk on the peak at tt.

A second round tried three changes of structure inside the technique, screened on the map bench at tt and its supply and temperature ends, and some of them at ss_cold and ff_hot (hand runs). With Ry returned to vss and M3 carrying the whole window current, f(c) moved only 0.05 to 0.1 V per volt of vdda. y sits near 2 V at the peak, so Ry alone then draws about 50 uA there on top of the fold current, which leaves no room under the 5 uW row at 50 kS/s, and M3's output resistance at that current, beside Ry, cut the falling slope to -1.8 to -2.0. A PMOS diode with its well on y in place of Md lowered the peak height to about 0.42 V at tt, but it lost Md's body-effect gain, and the rising slope over the orbit fell to 0.45 to 0.6. In the third change M1's source resistor and M2's drain return to vss through one shared resistor, so M1 turns on only near the break, because the two branches together carry nearly constant current there. With the NMOS Md this gave rising slopes of 0.78 to 0.84 and tops 95 to 160 mV wide. The peak height still fell from about 0.44 V at -40 C to 0.26 V at 85 C while the rounded top widened with temperature, so at 85 C the top took half the orbit and the falling slope over the orbit dropped to -2.4, and a period-3 window remained at 27 C (lyapunov -0.42 with a = 0.79 and b = 2.78). Random searches over about 230 sizings of these maps, scored at tt, ss_cold, ff_hot and their ends, found none that met the exponent and ones-fraction rows at all 15 points. For one sizing to hold from -40 to 85 C, the peak height would have to grow with temperature as the rounded top does.

Map redesign attempts
---------------------

The map bench also prints M1's and M5's smallest saturation margins over the orbit beside M3's, a(b - 1) from the slopes over the orbit, the shallowest 10 mV chord of the falling branch from the first point past the peak where the map falls at -2 or steeper to f(c) + 50 mV (fall_slope_image), and the peak's third iterate f(f(f(c))) below the peak, in millivolts and in top widths. On the extracted core at tt, ss_cold and ff_hot a(b - 1) is 1.03, 1.08 and 0.77, the third iterate lies 0.49, 0.36 and 0.89 top widths above the peak, fall_slope_image is -1.33, -0.46 and -2.00, and M5's margin is 105, -98 and 392 mV (map bench, hand run on commit 2cdc318's cells). The schematic's sweep at tt (the same cells) shows where a is lost: the rising slope is 0.85 at 0.5 V below the peak and 0.42 at 0.1 V below it, so the rounding covers most of the rising branch, while the falling side turns from -0.27 to -2.3 within 75 mV. M1 turns on through Rs from about 0.6 V, so the follower's current fades over the whole branch and its gate voltage sags with the logarithm of that current.

Five attempts aimed at the rounded top, at the peak's image landing past saturation and at the peak height's temperature coefficient were screened on copies of the project with the schematic core: ``make map_grid``'s 45 points, the three corners with their 12 supply and temperature ends, 30 mismatch samples at tt, and buffer_step at ff_hot. The replica was not redrawn for them, so their ones fractions are counted against the peak. Each starts from the shared return of the plan's probes (megrim-fold design review, Probes of the map's levers): M2's drain goes to M1's source, so that the two branches share Rs, with M1 15 um and M2 59 um wide in six fingers unless the table says otherwise. A body-tied device was simulated with its body on its source, as the kit's isolbox allows, without the isolbox's junctions.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Grid points met
     - Samples met
     - Span at tt, ss_cold, ff_hot (mV)
     - Peak height over the grid (mV)
     - Top width over the grid (mV)
     - a(b - 1) over the grid
     - C1 error at the end of phase 2, ff_hot (mV)
   * - today
     - none
     - 0 of 45
     - 0 of 30
     - 510, 544, 435
     - 468 to 729
     - 146 to 219
     - 0.69 to 1.27
     - 1.3 to 1.8
   * - 1
     - Rs 14.1 kOhm of rhigh, so that b rises with temperature as a falls, Ry 105 kOhm, M4 4 by 2 um to give back the height that the shared return adds
     - 34 of 45
     - 28 of 30
     - 366, 467, 263
     - 229 to 498
     - 65 to 96
     - 1.55 to 2.09
     - -5.6 to -17.7
   * - 2
     - as 1 with M4 1 by 3 um body-tied, so that a4 is near 1, and Ry 85 kOhm
     - 38 of 45
     - 28 of 30
     - 361, 475, 246
     - 153 to 588
     - 58 to 84
     - 1.51 to 2.50
     - -11 to -221
   * - 3
     - body-tied M4 1.5 by 2 um, Rs 14.1 kOhm of rppd, Ry 74 kOhm, so that b is lower at ff_hot and the span returns
     - 34 of 45
     - 26 of 30
     - 455, 487, 416
     - 366 to 757
     - 60 to 89
     - 1.51 to 2.15
     - -29 to -101
   * - 4
     - Md body-tied, which lowers y at the peak by Md's body effect for the same f(c), M4 as today, Rs 20 kOhm half of rhigh, Ry 150 kOhm
     - 34 of 45
     - 28 of 30
     - 351, 432, 278
     - 281 to 498
     - 68 to 101
     - 1.75 to 2.05
     - 1.3 to 1.8
   * - 5
     - no Md or bleed, M2 3 um wide so that its Vsg alone gives the shift, the wide M4 body-tied, Rs 20 kOhm a quarter of rhigh, Ry 130 kOhm, so that the height is M2's strong-inversion Vsg less M4's weak-inversion Vgs and rises with temperature
     - 34 of 45
     - 30 of 30
     - 323, 369, 282
     - 234 to 474
     - 76 to 111
     - 1.43 to 2.22
     - 1.0 to 1.9

The shared return narrowed the top to about a third of today's, and every attempt met the exponent and the balance at 34 to 38 of the 45 points, where today's map meets none. In attempt 5 the peak height rises with temperature (314, 333 and 351 mV at tt, 3.0 V, -40, 27 and 85 C), as the top width does, and all 30 samples pass. None was taken, because none holds the locked span at all three corners together with the buffer's settling and the floor at ss_cold. The causes, from the runs:

- The span at ff_hot follows f(c), which is 1.16 to 1.36 V there in attempts 1, 2 and 4, while a(b - 1) near 1.9 with a near 0.8 needs a steep branch. In attempt 4 at ff_hot the branch falls at -4.2 from x = 1.15 V until M1 leaves saturation at x = 1.40 V, y = 0.75 V.
- A higher f(c) at ff_hot raises y at the peak at ss_cold by about as much, because the break and the level shift carry two or three thresholds whose spread from ff_hot to ss_cold is about 0.45 V (y at the peak 2.06 V at ff_hot and 2.53 V at ss_cold in attempt 4), and M3 keeps its 100 mV margin only up to about 2.55 V at ss_cold.
- Attempt 3 restores the span, but its peak height is 707 mV at ss_cold against 415 mV at ff_hot, so at ss_cold the orbit reaches the buffer's floor (7.7 mV above it, M5 167 mV into triode) and locks into period 6.
- A follower narrow enough to take back the height (attempts 1 to 3) leaves C1 6 to 221 mV from its level at the end of phase 2, because its transconductance at 4.6 uA is a fraction of the wide follower's, and in strong inversion it grows only with the square root of the sink current.
- Without Md (attempt 5) the level shift from x to y at the peak is M2's Vsg alone, about 0.87 V at ff_hot, and M1 leaves saturation where y falls below x less its threshold, so the falling branch ends 282 mV past its steep edge.

The peak height's spread over the corners and the span at ff_hot pull against each other as the probes' headroom analysis predicts, so the map keeps its sizing, and the rows stay on the pending list with these attempts.

Comparator turned on with TG2
-----------------------------

phi2_c falls and strobe_c rises on one clock edge, and the comparator's tail turned on 0.17 to 0.66 ns after p2 crossed half the supply (timing review T1). With strobe_c 1 ns early C1 ended 0.27 to 0.84 mV low (scratch decks on the schematic). Three turn-on delays in the comparator's clock buffer were tried on the strongarm bench at tt, ss_cold and ff_hot (hand runs), against the cell without a delay (trip offset -0.46, -2.36 and -1.62 mV, decision 7.91, 9.49 and 7.88 ns):

- the first inverter's NMOS made 0.3 um wide and 8 um long: 2.2 to 2.7 ns of delay, but the slow edge reached the dummies' and the tail's gates, and the trip offset moved to -6.24, -4.18 and -13.46 mV. Not kept.
- a slow inverter of that NMOS, then a sharp inverter ahead of the old first stage: the offsets stayed (-0.47, -2.37 and -1.63 mV), but the delay was only 1.0 ns.
- the same with a 2 by 2 um NMOS gate as load on the slow node: 3.8 to 4.1 ns of delay (decision 11.96, 13.32 and 11.94 ns), offsets -0.51, -2.39 and -1.68 mV, kick on C1 0.24, 0.11 and 0.52 mV. Kept.

The reset edge passes the slow node through a 1 um PMOS and is not delayed. With it loop_fast at tt gives tg2_lead_min_ns 4.55 ns and track_mv 9.00 mV (hand run, extracted core), and the project rows strobe_lead_fast and strobe_lead_slow hold the lead at 2 ns or more. At the supply and temperature ends of the three corners (vdda 3.0 and 3.6 V, -40 and 85 C) the strongarm bench gives decisions 9.28 to 15.19 ns after the strobe, trip offsets of -2.39 to -0.58 mV and kicks on C1 of 0.11 to 0.52 mV (hand run on the cell of commit 1847ff6). The lead over TG2 itself is measured only at the three corners, because the loop benches do not run at the ends.

Fold code off its pins
----------------------

When the fold code became a deck parameter, each code pin was driven by a B-source whose factor was written inline as an expression of fold_code. ngspice evaluated those expressions wrongly inside the B-sources and put 1.6, 0.8, 0.4 and 1.2 V on code0 to code3 at code 8, so code0 sat above vcore and code1 half on. Every bench ran at that code from the commit that made the code a parameter (0576183) until this was found: loop_slow at tt drew 5.34 uW against 4.67 uW in the CI run on commit 3662fa2, with the cells and the extraction unchanged in between; with the fix it draws 4.76 uW at tt, 3.54 uW at ss_cold and 6.45 uW at ff_hot (loop_slow, hand run on commit ee95a80, which also adds the comparator's turn-on delay). The bits are now parameters of the code subcircuit, where the same expressions evaluate correctly and a run's own fold_code still reaches them, and tests/test_bench_sources.py checks the four pins at every code with ngspice. At the wrong code loop_fast had settled into a period-13 cycle at ss_cold and tracked its map to 11.6 mV at ff_hot (hand runs); with the fix loop_fast runs 60 iterations without a period at tt, ss_cold and ff_hot, with track_mv 6.44, 5.57 and 7.75 mV (loop_fast, hand run on commit ee95a80). The bifurcation record was made again (make bifurcation on commit ee95a80). At code 8 the map's exponent is 0.386, 0.306 and 0.290 at tt, ss_cold and ff_hot; at ff_hot it falls to 0.013 at code 3 and 0.172 at code 0.

The model
---------

megrim/model.py builds the map's model from the blocks of each corner or sample: the DC sweep of the loop core with both phases on, a cubic fit of the residue x(n + 1) - f(x(n)) from two short runs of the closed loop, the hold noise from .noise and the slicer's trip point from strobes on levels of x. The iteration deck drives the 3.3 V phases from ideal sources, because the five level shifters took about 60% of its run time; the predict bench runs megrim_fold with its own level shifters. Three findings of the first runs:

- The model's slicer deck hangs vbrk on the replica's 0.2 pF hold through a feed resistor, so the pair's kick on vbrk enters the decision as it does on the replica, where the strongarm bench feeds vbrk from a stiff source. The trip point lies -0.9, -2.3 and +0.9 mV from vbrk at tt, ss_cold and ff_hot, and -4.1 to +2.7 mV over 30 mismatch samples at tt (model bench, hand runs on commit ee95a80). Runs with the fold code off its pins had given +5 mV at ff_hot. Since the threshold stage (below), the trip search strobes the slicer against the replica itself, in bias windows with the loop's timing at 1 MS/s, because the stage's settling and its answer to the kick are part of the trip.
- On a map that has collapsed onto a fixed point all bits are equal, and ea_non_iid stops with "Symbol alphabet consists of 1 symbol" and exit code 255. The model reads that verdict as 0 bits of min-entropy and prints its other figures, so the row that the collapse fails is judged.
- A first planted fault for the model row listed fold_bias's code pins from the top bit down, so that the default code 8 switched in the 0.5 uA branch in place of the 4 uA one. On a patched copy the model gave lyapunov 0.189 at ss_cold and 0.188 at ff_hot, just under the row's 0.2, and at tt its iteration deck stopped with a time step too small on the bench reference's source node (model bench, hand run on the sources of commit ee95a80 with the patch). That fault would be caught, but by a margin of 0.01 at two corners and by a crash at the third, so it was not kept. The fault kept (fold_bias_diode_length) makes the fold diode 10 um long, so M3 mirrors about ten times the branch current; the model then gives lyapunov -0.76, a ones fraction of 1 and a min-entropy of 0 at tt (hand run on the same sources with that patch). In the first CI run with this fault (on commit 7fb24f6) the model stopped at ff_hot, because the patched slicer's trip point lay 42.5 mV above vbrk, outside the first trip pass's 25 mV window, and a run without a value does not count as a caught fault. The first pass now moves its window by its own span until it holds the trip, at most eight times, and fails beyond that. On the patched copy the model then gives lyapunov -0.76, -0.89 and -0.61 and a ones fraction of 1 at tt, ss_cold and ff_hot (hand run).

Threshold above the break
-------------------------

The plan puts the comparator's trip point within 10 mV of the threshold at which the tt model gives a ones fraction of 0.50 (megrim-fold architecture, Map shape), and the map's bias means that this threshold is not vbrk. Iterating the DC map sweeps of the CI run on commit 7fb24f6 2 x 10^5 times with 140 uV of noise (megrim.dynamics, from a throwaway script outside the project) puts the median of the orbit 168, 129 and 177 mV above vbrk at tt, ss_cold and ff_hot, and 164 to 235 mV above it at the 85 C ends. The same kind of script, run on the model files of the CI run on commit 2477f7f (each corner's DC sweep, residue and hold noise, 2 x 10^5 iterations), gives ones fractions inside 0.45 to 0.55 for trips 120 to 210, 120 to 200 and 140 to 190 mV above vbrk at tt, ss_cold and ff_hot; the three spans overlap from 140 to 190 mV. At the -40 C ends, where the map is periodic, no threshold helps.

The replica's hold bleed cannot make the step, because vbrk falls as the bleed grows. A current from the reference through rppd does not follow the medians either: one rppd unit is 6.91, 7.52 and 6.29 kOhm at tt, ss_cold and ff_hot (a throwaway operating point), so such a step falls from ss_cold to ff_hot, where the medians rise. The difference of two gate-source voltages at equal currents rises with temperature as the medians do. For sg13_hv PMOS at 0.5 uA (0.5 by 2 um against 20 by 4 um) it came out at 0.84 and 1.14 times its tt value at ss_cold and ff_hot, and for NMOS pairs at 0.94 and 1.07 times (throwaway operating points), so the replica now ends in an NMOS follower with an unequal input pair: the pair shares one tail and a PMOS mirror gives each side half of it, and its output vthr feeds the comparator in place of vbrk. That stage subtracted no current, so only the pair's and the mirror's mismatch moved its step. Three attempts came before the kept sizing (slicer bench, hand runs on the schematic of fold_bias and the replica with the extracted core):

- With a 1 uA tail and the mirror on the replica's switched rail, the tail pulls the pair's common source to vss between windows, and through the narrow side's gate that pulls vthr down by 37 to 110 mV; at 1 MS/s vthr reached the strobe 5.4 and 13.6 mV under its DC level at tt and ss_cold and 1.6 mV over it at ff_hot.
- A switch in the tail, to let the common source float between windows, left ngspice without an operating point at tt, with the mirror on the rail and on vdda alike. Not kept. The follower's output is now parked at vss between windows by a weak NMOS, without which the operating point also failed at ss_cold, and a switch carries no DC current between that output and vthr, so no PMOS drain hangs on vthr.
- A 0.1 pF hold on vthr in place of 0.2 pF settled closer (-2.8 mV at tt) but let the comparator's kick move the trip 5.4 mV from vthr's DC level against 1.4 mV. Not kept.

Screened at the supply and temperature ends of the three corners, the slicer bench lost its operating point with the bias off at ss, -40 C, 3.6 V, because the replica's rail, the mirror and both holds all float between windows. A weak NMOS now parks the replica's rail at vss between windows; the bench then runs at all 12 ends, and the trips at the three corners did not move (slicer, hand runs). With the first stage the step was 130 to 175 mV over the 12 ends and the trip 129 to 180 mV above vbrk (slicer, hand runs on commit 1115645), and at the 85 C ends the DC maps gave ones fractions against vthr of 0.500 to 0.604, the highest at ss, 85 C, 3.0 V, where the orbit's median lies 235 mV above vbrk; at the -40 C ends the map is periodic (map, hand runs).

The first stage had a 16 by 4 um wide side and a 4.8 by 8 um narrow side, both with their bodies on vss, and a 2 uA tail (1 uA to each side). Its step was 151.9, 134.4 and 167.7 mV at tt, ss_cold and ff_hot, and the slicer tripped 154.3, 129.0 and 179.8 mV above vbrk (slicer, hand runs). Over 30 mismatch samples at tt the step ran from 146.4 to 156.7 mV (sigma 3.11 mV), the trip minus vthr from -1.6 to +7.3 mV (sigma 2.11 mV) and the trip minus vbrk from 145.1 to 163.5 mV (sigma 3.99 mV). The project's row slicer_offset_mismatch holds the comparator against vthr, its reference, at 10 mV either way, and slicer_threshold_mismatch holds the trip minus vbrk inside the tt model's span of 120 to 210 mV. The stage adds about 2 uA to each window: loop_slow drew 4.92 uW at tt against 4.76 uW without it, and loop_fast 102.6 uW against 98.7 uW (hand runs). That stage followed the medians at tt, ss_cold and ff_hot but not at the 85 C ends (Threshold behind the median at 85 C, below).

The comparator's offset grows with its input level: on the strongarm bench with the reference at 1.0, 1.2 and 1.37 V it is -0.5, +2.0 and +8.3 mV at tt and -1.7, +0.9 and +7.4 mV at ff_hot (hand runs), and vthr sits 122 to 231 mV higher than vbrk does over the supply and temperature ends. On the slicer bench the trip lies +1.4, +13.0 and +4.1 mV from vthr's DC level at tt, ss_cold and ff_hot (+0.5, -3.1 and +6.1 mV with the second stage and +2.4, -5.4 and +12.1 mV with the first); the model's trip search, which strobes the slicer against the same replica in loop windows but on the loop core's own C1, reads -6.1, +10.1 and -21.3 mV (-1.7, +3.7 and -11.5 mV with the second stage and +0.9, -1.1 and -5.7 mV with the first) (slicer, hand runs, and model in the run of megrim.toml, on the sources of commit fc45197). Ideal drives for bias and strobe in place of the level shifters moved the slicer bench's figure at ff_hot by under 1 mV (scratch decks), so the two benches differ on the x side, which this work did not trace further. The model's own trips are the ones that its ones fraction counts against.

Threshold behind the median at 85 C
-----------------------------------

The model bench ran only at tt, ss_cold and ff_hot, and the map bench's end rows count against vbrk, so the first stage's bits were never judged at the hot ends. Run there on commit a203d91 (model bench, hand runs), the model gave ones fractions of 0.550 and 0.564 at tt, 0.613 and 0.580 at ss_cold and 0.500 and 0.529 at ff_hot, at 85 C with vdda at 3.0 and 3.6 V. The stage held vthr 165 to 175 mV above vbrk there, while the orbit's median lay 166 to 238 mV above it. The project's row model_ones_hot_ends now holds the model at those six ends.

The DC maps of the map bench at tt, ss_cold and ff_hot, at -40, 0, 27, 55 and 85 C and at 3.0, 3.3 and 3.6 V, iterated 10^5 times with kT/C noise (a throwaway script on the run folders), show how the median moves. It climbs about 0.5 mV/K above vbrk as the temperature rises and falls about 60 mV per volt of vdda, and a step of 180 mV at tt with those two slopes puts the DC map's bit within 0.046 of balance at the eight points of the model's rows and within 0.085 at every chaotic point of the 45 (a fit on the same orbits). The first stage's step rose 0.3 mV/K and 5 mV per volt. A process term adds little once the supply term is there, because the two spans of balanced trips in the model that lie furthest apart, at ss, 85 C, 3.0 V (228 to 255 mV above vbrk) and at ff_hot (141 to 198 mV), differ in vdda as well.

The second stage had both slopes. Mthr_a was 100 by 0.8 um, deep in weak inversion, which steepened the step's temperature slope, and Mthr_b (2.9 by 8 um) sat on its own source in an isolbox, so only Mthr_a carried body effect. The common source followed vbrk up by about 0.28 V per volt of vdda, Mthr_a's threshold rose with it, and the step fell about 45 mV per volt. The tail, the mirror, the switches and the hold were those of the first stage. In the run of ``signoff run signoff/megrim.toml`` on commit 1b31b9c (hand run, the command that CI runs) the step was 189, 198 and 181 mV at tt, ss_cold and ff_hot and 154 to 233 mV over the 12 supply and temperature ends (map), and the model gave ones fractions of 0.473, 0.456 and 0.517 at tt, ss_cold and ff_hot, and at 85 C with 3.0 and 3.6 V 0.500 and 0.524 at tt, 0.546 and 0.503 at ss_cold and 0.500 and 0.517 at ff_hot. The margins were small at ss_cold (0.006) and at ss, 85 C, 3.0 V (0.004), and the temperature slope that both needed was as much as that stage gave. Over the 30 mismatch samples at tt the slicer tripped -5.7 to +5.1 mV from vthr and 171.4 to 207.9 mV above vbrk (3 sigma about the mean), so slicer_threshold_mismatch held with 2.1 mV to spare, and loop_slow drew 4.94 uW at tt, all with the bench reference at 1.13 uA.

Three attempts came before the kept sizing (model, slicer and loop_slow hand runs on scratch copies):

- A narrow side of 4.6 by 16 um on its own source and a wide side of 40 by 2 um met the six hot ends (0.479 to 0.509), but the long narrow side left vthr 9 mV above its DC level at the strobe, and ss_cold fell to 0.441.
- A degenerated tail, 80 by 2 um on vbn over 69 kOhm of rppd, made the stage's current grow with temperature, but its gate kicked vbn by 65 mV in each window against 9 mV, so loop_slow tracked to 30.7 mV and drew 5.33 uW at tt. Smaller degenerated tails still kicked vbn by 10 to 21 mV and were not taken further.
- A narrow side of 4.43 by 12 um met all nine model points (0.458 to 0.547), but vthr reached the strobe 2.6 mV above its DC level and the slicer tripped 6.4 mV above vthr at tt, too close to slicer_offset_mismatch's 10 mV for its samples. At 8 um the narrow side settles vthr from below again.

DC screens of the stage alone, each point an operating point at the map bench's conditions, also tried a PMOS pair whose narrow side had its well on the rail (the step fell about 240 mV per volt) or on a tap of the replica's Ry (the step came out larger at ff than at ss), and a resistor tail (the same reversal). The wide side is one finger: ten fingers of 10 um raised the step by 11 mV and cut its rise from ss_cold to ss, 85 C, 3.0 V by 2 to 4 mV (stage operating points and trip decks), and that rise is what both margins above share.

The balanced bit costs entropy. On the model's orbits of the same run, NIST's non-IID assessment gives 0.110, 0.162 and 0.012 bit per raw bit at tt, ss_cold and ff_hot against that stage's trips, 0.142, 0.195 and 0.020 against the first stage's trips and 0.165, 0.145 and 0.072 against vbrk. At 85 C with 3.0 V at tt and ff the orbit alternates between two bands and that stage's trip lay in the gap between them, so the bit alternated: the ones fraction was 0.500 and the assessment gave 0 (0.024 at tt against the first stage's trip and 0.074 against vbrk). Slicing at the break keeps more of the map's entropy at three of these four points, and signoff/pending keeps that item open (slicing_at_break). At the crossings (make model_crossings on commit 1854885) ff_wcs gave 0.400 ones against 0.502 with the first stage. Its orbit is nearly periodic with five points, so only trips within a window 154 to 156 mV above vbrk balance it, and the trip moved from inside that window to 171 mV. signoff/pending lists it under model_crossings.

The planted fault fold_bias_diode_length moves vbrk to 1.77 V and vthr to 1.84 V at ff_hot, where the slicer decided either way over 0.4 mV of its finest pass, and the model's trip search stopped with an error, so the fault was not counted as caught (run of megrim.toml on commit 8d5f1cc). The trip search now takes the middle of a band of mixed decisions up to 1 mV wide and fails on a wider one.

Threshold in the upper band at 85 C
-----------------------------------

With the second stage the raw bits alternated 1, 0 throughout the 60 iterations of loop_fast at ff_hot and at tt and ff with 3.0 V and 85 C, while x itself had no period, and the model's non-IID figure was 0 at the latter two. At those points the orbit splits into two bands that it visits in turn, and the map's fixed point lies in the gap between them, near the orbit's median, where the second stage held vthr. The bit then only named the band. The bench reference also delivered 1.13 uA where the documents give 1 uA, because its 20 MOhm returned to its own supply. It now returns to 0.75 V, near the pin's level, and with 1 uA the second stage gave the model 0.4457 ones at ss, 3.0 V, -40 C with vcore at 1.32 V: its step rose only from 187 to 220 mV between -40 and 85 C at ss and 3.0 V. The project's rows fast_bit_period, fast_bit_period_hot_low, model_nist, model_nist_hot_ends and model_ones_vcore_ends hold these cases (loop_fast and model, hand runs on commit 66a97ce).

The model's orbits of those runs, sliced at every trip from vbrk to 400 mV above it (a throwaway script on the run folders), show where a trip both balances the bit and reads the chaos. In the two-band orbits that is only the foot of the upper band, 216 to 230 mV above vbrk at tt, 3.0 V, 85 C, 215 to 233 mV at ff, 3.0 V, 85 C and 179 to 194 mV at ff_hot, where the non-IID figure reaches 0.02 to 0.03 at most. The trip at ss, 3.0 V, -40 C must lie at most 185 mV above vbrk. That takes about twice the second stage's temperature slope, with the supply slope kept.

The wide side's gate now sits on a tap below vbrk by the hold bleed's drop across five rhigh segments, whose resistance falls about 0.23 %/K, and the narrow side is 2.2 by 8 um, further into moderate inversion, so that it makes up the drop. At tt and 3.3 V the step is 143, 180 and 215 mV at -40, 27 and 85 C (0.58 mV/K against 0.22 mV/K before). rhigh's process spread runs against the pair's, so at 85 C and 3.0 V the step is 230 to 231 mV at tt, ss and ff (operating points of the stage, hand runs). The tail went from 2 to 2.75 uA, because the slicer then trips 1.4 mV above vthr at tt, where 2.5 uA left it 6.4 mV above, too close to slicer_offset_mismatch's 10 mV for its samples. The slicer bench runs at all 12 supply and temperature ends of the corners (hand runs).

Three attempts came before the kept sizing (trip decks of the model, loop_fast and the slicer, hand runs on scratch copies):

- A PMOS mirror of 1:3, which ran the wide side at a third of the narrow side's current, with rhigh in the wide side's source. Its operating points met every point of the model in the sliced orbits, but vthr rang after each window opened and reached the strobe 170 mV above its DC level at tt, and loop_fast at ff, 3.0 V, 85 C gave a bit period of 8 with 6 ones.
- The tap with a 2 uA tail and a narrow side of 1.5 to 1.9 um: vthr reached the strobe 21 to 27 mV above its DC level at tt.
- The tap with a 2.5 uA tail and a narrow side of 2.02 um, which raises the trip at tt, 3.0 V, 85 C as far as the model's ones row leaves (0.4517): loop_fast at ff, 3.0 V, 85 C ran without a period, but at tt, 3.0 V, 85 C it gave a period of 2. At 2.08 um the two gave 18 and 16, but the slicer tripped 6.4 mV above vthr at tt.

In the run of ``signoff run signoff/megrim.toml`` on the sources of commit fc45197 (hand run, the command that CI runs) the model gives ones fractions of 0.481, 0.493 and 0.483 at tt, ss_cold and ff_hot, 0.468 to 0.523 at the 85 C ends and 0.486 at ss, 3.0 V, -40 C with vcore at 1.32 V, and non-IID figures of 0.109, 0.177 and 0.012, and 0.012 to 0.123 at the 85 C ends. loop_fast's bits have no period at the three corners, 20 at ff, 3.0 V, 85 C and 2 at tt, 3.0 V, 85 C. Over the 30 mismatch samples at tt the slicer trips -4.65 to +8.92 mV from vthr and 161.9 to 198.2 mV above vbrk (3 sigma about the mean), and loop_slow draws 4.88 uW at tt. The 1 uA reference moved the map as well. One mismatch draw's DC map at tt now has an exponent of 0.168, against 0.339 to 0.404 in the other 29, and the planted fault fold_bias_leg_decimal leaves the map's exponent at 0.213 at ff_hot, above the row it was planted for. Both stand in signoff/pending. Under the planted fault fold_bias_diode_length the slicer's trip at ff_hot moved by more than a millivolt between two passes of the model's trip search, and the finer pass found every decision high. Every pass now moves its window by its own span until it holds the trip, as the first one did, and each moved window starts on the last level of the one before, so that a trip between two windows is not lost.

What stays open is the loop's bit at tt, 3.0 V, 85 C (fast_bit_period_hot_low). In a two-band orbit a trip that keeps the model's ones fraction at 0.45 or more leaves at most a tenth of the upper band below it, so of the 15 visits to that band in the last 30 iterations, which the period search reads, about 1.5 differ from the alternation. Whether the record holds two of them in places that break every period up to 16 changes with a few mV of trip, as the attempts show. Only a map whose orbit stays in one band at 85 C and 3.0 V makes the bit robust there, which is the map's open work (map_lyapunov_ends).

The model's trip against the loop's
-----------------------------------

The model counts its bits against the trip point of its own trip search, and the threshold stage was set so that the model's ones fraction stayed in 0.45 to 0.55. That search ran the loop open: x was driven to a level and left floating over each decision on the map's gates, the comparator and 10 fF instead of C1's 1.5 pF, and ideal drives stood in for the level shifters (megrim-fold design review, D4). The comparator's kick then moved x within the decision, and the deck read the trip 21.3 mV under vthr at ff_hot, where the loop trips near vthr. Counted at the loop's trip the model's ones fraction at ff_hot is 0.435, not 0.483.

The row model_trip_loop shows the fault: with --model-trip, loop_fast runs the model's trip search beside the loop and prints how far its trip lies outside the loop's own bracket, between the highest x(n) read 0 and the lowest read 1 after the first four iterations. On the old deck it missed by 15.4 mV at ff_hot and 9.0 mV at ff, 3.0 V, 85 C (hand runs of loop_fast on commit 2c28ee7).

The trip deck now runs megrim_fold as the loop runs it (benches/model_trip_circuit.inc): the phases pass through the sequencer's buffers and megrim_fold's own level shifters, C2 is forced in phase 1's place to a level that the buffer turns into the wanted x, and the clear, the buffer and TG2 set x on C1 and release it as in the loop. Each deck asks for its levels less the offset that the deck before it read, since x on C1 lies about 4 mV under the buffer's DC output. Two passes of 3 and 0.5 mV replace three, and a pass takes about 65 s in place of 20 s. Throwaway probes of megrim_fold running free for 300 iterations read x(n) as 0 up to 203.4, 232.4 and 140.6 mV above vbrk and as 1 from 204.2, 235.4 and 143.8 mV at ff_hot, tt, 3.0 V, 85 C and ss_cold, and the new deck gives 203.7, 233.9 and 142.4 mV. The slicer bench reads 4.3 to 9.9 mV higher (signoff/pending, slicer_bench_trip). On the new deck loop_fast's bits lie on the model's side of its trip at tt, ff_hot and tt and ff with 3.0 V, 85 C (hand runs on the work tree of commit 57ab436).

Counted at the loop's trip, the model's ones fraction misses at ff_hot (0.435), at tt, 3.0 V, 85 C (0.445) and at ff, 3.0 V, 85 C (0.449) (model bench on the sources of commit 57ab436). Slicing the same orbits at every trip (a throwaway script) puts the limit for 0.45 at 195, 230 and 233 mV above vbrk, and the trips are 203.8, 233.7 and 234.5 mV. So the stage would have to come down by at least 9 mV at ff_hot, by 4 mV at tt, 3.0 V, 85 C and by 1.5 mV at ff, 3.0 V, 85 C. But at ff, 3.0 V, 85 C the orbit is two bands, and the lower the trip goes into the upper band's foot, the closer the bit comes to a strict alternation. Operating points of the stage (a throwaway screen of vthr - vbrk) show that its levers move those three points together: the narrow side's width moves them all by about 88 mV per um at 85 C, Mthr_a's length steepens the supply slope but lowers ff more than tt, and a sixth rhigh segment in the tap lowers tt more than ff but takes ss_cold down 29 mV. Three attempts, each judged on the model at the corners and the 85 C ends and on loop_fast at ff_hot and at tt and ff with 3.0 V, 85 C (hand runs):

- Mthr_a 100 by 3.2 um, for a steeper supply slope. Its gate of 320 um2 on tap settles too slowly after the window opens: the trip lay 12 to 47 mV above vthr at 85 C, against -0.1 to +11 mV before, and ff_hot gave 0.377.
- The narrow side 2.34 um wide, 12 to 13 mV lower at 85 C. Every ones point was met (ff_hot 0.461, tt and ff with 3.0 V, 85 C 0.479 and 0.474, ss 0.497 to 0.537), but loop_fast's raw bits at ff, 3.0 V, 85 C took a period of 2, against 20 before.
- Mthr_a 40 by 2 um with the narrow side 1.95 um, steeper in supply at the same gate area. The trip at ff_hot rose 6 mV against vthr, so ff_hot gave 0.445, and the raw bits took periods of 2 at ff_hot and 12 at ff, 3.0 V, 85 C; tt, 3.0 V, 85 C ran without a period.

Each would worsen a listed miss or bring back a period of 16 or shorter at ff_hot, so the stage is the one of commit fc45197, and model_ones, model_ones_hot_ends and the 85 C points of model_ones_vcore_ends stand in signoff/pending with the figures above. The cause is the one of fast_bit_period_hot_low: in a two-band orbit the trip must lie in the upper band's foot, where a few mV decide between a biased bit and an alternating one, and only a map that stays in one band at 85 C makes the bit robust there.

Period-13 cycle in a mismatch sample
------------------------------------

In the CI run on commit 1115645 loop_fast at tt settled into a period-13 cycle in mismatch sample 10 (fast_period_mismatch, shortest period 13 against at least 17), where every sample of the CI run on commit 2477f7f had run 60 iterations without a period. The loop core did not change between the two runs, but the threshold stage's devices changed the mismatch draws: sample 10's open-loop map gives f(1.3 V) = 1.194 V against 1.238 V before. Its x sequence repeats exactly from iteration 24 on. So the map with some mismatch draws has periodic windows at tt, as it has at the cold ends (map_lyapunov_ends). This is not fixed; the map's retunes (Map retune) are the attempts that stand for it, and signoff/pending keeps the row.

In the run of ``signoff run signoff/megrim.toml`` on the work tree of the CI-time changes (before their commit) every one of the ten samples ran 60 iterations without a period again, with 30 to 33 ones. The loop benches now compose their decks from the sign-off's cell netlist and the loop's circuit, so the devices come in another order than in the loop decks before, and the samples are most likely draws other than those of commit 1115645. fast_period_mismatch is off the pending list, since nothing fails under it; the cause, the map's periodic windows, stands under map_lyapunov_ends.

CI run time
-----------

A clean-clone CI run on commit 93e91e7 took 3000 s on 8 cores, and its benches about 21,250 s of single-thread run time, 11,967 s of it in the 13 runs of loop_fast (megrim-fold design review, D9). Each loop run carried a second extracted core with its bias, swept by a staircase through the whole record, and ngspice ran every deck with the sequencer's XSPICE bridges at a truncation-error tolerance (trtol) of 1 instead of its default of 7: it lowers trtol to 1 for the whole circuit once an XSPICE device is present, and prints "Reducing trtol to 1 for xspice 'A' devices" in the log.

Levers, each run at tt before (a clone of commit 93e91e7) and after (the work tree that became the next commit), with ``signoff sim signoff/megrim.toml BENCH --corner tt --samples 0``, while 3 to 8 other simulations shared the 8 cores; the seconds are the user CPU time of the whole command (bias_skew runs tt and its four supply and temperature ends):

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 8 40

   * - Bench
     - Lever
     - Before (s)
     - After (s)
     - Figures, before and after
   * - loop_fast
     - f from a DC sweep of the open-loop copy in a deck of its own (megrim/loop.py); xtrtol 7 in the loop and start-up decks
     - 640
     - 285
     - see below
   * - loop_slow
     - the same
     - 226
     - 130
     - track_mv 6.3057 and 6.4201; ones and zeros 5 and 3 in both; c1_float_max_mv 3.9031 and 3.8939; c2_float_max_mv 17.737 and 17.725; tg1, tg2 and vfold leads 7.5196, 4.5587 and 5.8021 against 7.517, 4.5561 and 5.7939 ns; power_uw 4.9211 and 4.9268
   * - model
     - the trip search's first pass over 7 levels 5 mV apart (plus and minus 15 mV) in place of 11 (plus and minus 25 mV), moved by its span at most 14 times in place of 8, so that it reaches as far
     - 70.6
     - 64.7
     - the same to the last printed digit (lyapunov 0.37073, ones_fraction 0.51191, nist_min_entropy 0.14175, trip_minus_vbrk_mv 152.63)
   * - bias_skew
     - the held-on copy for the DC map powered only in the DC sweep (its sources are 0 V in the transient)
     - 226
     - 173
     - the same to the last printed digit at tt and the four ends (c2_skew_error_mv 0.326, 0.663, 1.174, 0.361 and 0.326; vfold_lead_early_ns 4.652, 3.899, 3.025, 6.6958 and 5.324)
   * - startup, startup_vdda_first, startup_vcore_first
     - xtrtol 7
     - 104, 104 and 98
     - 58, 63 and 63
     - escape_iterations and first_one_bit the same (3 and 3 in each); idle_running_na 2.1201 and 2.106 (vdda first), 2.1202 and 2.1059 (vcore first); idle_vdda_only_na 0.23025 and 0.22993

loop_fast at tt, before, with the DC copy alone (a scratch copy of the work tree without the xtrtol line, so trtol still 1) and with both levers:

======================  ========  ================  ===========
figure                  before    DC copy, trtol 1  both levers
======================  ========  ================  ===========
track_mv                6.8164    6.6337            6.7802
ones and zeros          29, 31    32, 28            34, 26
c1_float_max_mv         3.933     3.9329            3.9268
c2_float_max_mv         17.933    17.93             17.872
tg1_lead_min_ns         7.5196    7.5196            7.5163
tg2_lead_min_ns         4.5582    4.5582            4.5536
vfold_lead_min_ns       5.8005    5.8005            5.7918
power_uw                102.42    101.8             101.92
user CPU (s)            640       434               285
======================  ========  ================  ===========

The DC copy leaves the switch leads and the holds' float as they were, and moves the figures that the orbit sets. The loop is chaotic: any change to the circuit's matrix or its time steps moves x(1) by tens of uV, and the orbits part within a few iterations, so the bits, the largest tracking error and the mean power are those of another orbit of the same map. For track_mv the new f is the more faithful one: it is the corner's DC map in 1 mV steps, where the staircase took f at the end of 125 ns steps 5 mV apart and interpolated between them.

xtrtol 7 is not more faithful than trtol 1: ngspice lowers trtol for more accuracy at the event-driven devices. With it the switch leads move by at most 9 ps and the holds' float by at most 0.06 mV (both levers against the DC copy alone), against limits of 2 ns and of 10 mV on the tracking that the floats feed, and every deck without an XSPICE device, the model's and the block benches' among them, has always run at trtol 7. It is kept because it takes a third off the loop runs: without it the CI run below would need about 2,300 CPU-seconds more (149 s more in each of the 13 loop_fast runs, and more in the loop_slow and start-up runs, estimated from the runs above), about 11,900 in all against the 10,000 allowed.

Levers tried and not kept: A relative tolerance of 3e-4 in the loop deck took another 27% off loop_fast (207 s) but moved tg2_lead_min_ns to 4.5434 ns and power_uw to 101.46 uW on the same bits; 1e-3 stopped with "timestep too small". The slicer's first staircase pass from 50 mV under vthr in place of 150 mV took 9% off the slicer (39.6 s against 43.3 s) but moved trip_minus_vthr_mv from 2.3823 to 2.4123 mV and decision_ns from 9.172 to 9.112 ns, because the comparator's kick history before the trip differs; a maximum time step of 5 ns or 2 ns in bias_skew moved c2_skew_error_mv by up to 0.014 mV.

The CI run on a clean clone of commit c787af1, with an empty HOME and alone on the machine's 8 cores, passed: SIGNOFF PASS for fold_core.toml and SIGNOFF OPEN for megrim.toml, whose spec check took 1186 s and its faults 157 s. .ci/run printed a wall time of 1368 s and a CPU time of 9582 s (children's user 9501 s, system 82 s), against 3000 s and about 21,250 s of bench time on commit 93e91e7. The benches' times, summed by megrim.run_times from the run folders of megrim.toml (each run from its first file to its last, under the load of eight runs at once), beside those of the run on commit 93e91e7 that the design review gives (megrim-fold design review, D9):

==================================================  ====  ===========  ===========  ==========================
bench                                               runs  93e91e7 (s)  c787af1 (s)  longest run on c787af1 (s)
==================================================  ====  ===========  ===========  ==========================
loop_fast                                           13    11,967       3,910        357
model                                               33    3,322        2,207        73
slicer                                              30    2,077        1,307        48
bias_skew                                           15    859          613          49
loop_slow                                           3     1,064        415          162
startup, startup_vdda_first, startup_vcore_first    9     1,441        555          72
predict                                             1     210          153          153
level_shifter, map, seq_flow, seq_tb                20    311          206          53
all benches                                         124   21,250       9,366       
==================================================  ====  ===========  ===========  ==========================

The faults took 157 s (fold_bias_diode_length), 10 s and 8 s, and fold_core.toml's map and fault 18 and 4 s. The slicer's and the model's runs took longer here than in the runs at tt above, with eight simulations on the machine at once in place of three to six.

The same commit on another clean clone under ``taskset -c 0,1 bash .ci/run``, with an empty HOME and the machine otherwise idle but for short commands of this work on the other cores, took a wall time of 4538 s (1 h 16 min, against CI's limit of 2 hours) and a CPU time of 8812 s (children's user 8732 s, system 80 s), and passed with the same verdicts. The sign-off ran two simulations at a time, since it takes its cores from the process's affinity: the spec check of megrim.toml took 4263 s and its faults 250 s, and the benches' run times summed to 8514 s (loop_fast 3392 s, model 2051 s, slicer 1260 s, bias_skew 474 s, loop_slow 378 s, the start-up benches 582 s, predict 136 s, the rest 239 s). Every row's values in spec/values.csv are the same as in the run on 8 cores. With two runs at a time each run took less CPU than with eight, so the CPU time is 770 s lower.

A second clean-clone run on 8 cores, of commit c9f480a (the documents and plots of these runs, and one helper that prints the figures), passed with the same values in every row but printed a wall time of 1482 s and a CPU time of 10238 s (children's user 10151 s, system 87 s), over the 10,000 CPU-seconds of the aim. Its benches took 6 to 23% longer than in the run on commit c787af1 (loop_fast 4122 s against 3910 s, the slicer 1604 s against 1307 s), with no other work on the machine in either run, so the CPU time of one and the same CI run moves by about 7% from run to run here, and the margin under 10,000 that the first run showed is not there. Three more levers were tried after it, in scratch copies, and none is kept:

- KLU in place of ngspice's sparse solver: loop_fast at tt took 268 s against 285 s and moved the bits (32 and 28) and power_uw (101.77); in the model's transient decks it was slower (89.5 s against 64.7 s for the whole bench) and moved lyapunov to 0.37034; .noise does not run with it.
- A maximum time step of 20 ns in place of 5 ns in the model's trip decks moved the trip point by 0.2 to 0.4 mV at tt and in mismatch samples 1 and 2, so the model's bits would move.
- A relative tolerance of 3e-4 in the mismatch samples of loop_fast only, whose rows judge only the period and the bits: each sample ran in about 230 s against about 300 s, but the bits moved in every sample (28 to 33 ones against 30 to 33) and sample 8 stopped with "Timestep too small" at 2.64 us.

A third clean-clone run on 8 cores, of commit b5ed0d3 (documents and the pending list only), passed with the same values in every row and printed 1404 s of wall time and 9779 CPU-seconds, and a fourth, of commit cb79dec, 1456 s and 9983 CPU-seconds.

The margin came from the model's mismatch samples. Only model_lyapunov_mismatch is judged in the 30 samples, and the model's orbit, and so its exponent, does not depend on the slicer's trip point, which only turns the orbit into bits. A sample (signoff sets SIGNOFF_SEED in samples only) now runs the DC deck and the iteration deck and prints the exponent and the noiseless period, without the trip search's three to five slicer decks and the bits' figures (ones_fraction, min_entropy, nist_min_entropy and the trip offsets), which the corners still print. ``signoff sim signoff/megrim.toml model --corner tt --samples 2`` gave the same exponents as the CI run on commit c787af1 to the last digit (0.397185 and 0.397177 in samples 1 and 2), with each sample taking 19 s of wall time against about 60 s.

The clean-clone CI run of that change (commit 14ecaf6) on 8 cores, with an empty HOME and alone on the machine, passed with SIGNOFF PASS for fold_core.toml and SIGNOFF OPEN for megrim.toml. It printed a wall time of 1230 s and a CPU time of 8159 s (children's user 8081 s, system 79 s). The model's 33 runs took 1034 s against 2207 s, and the other benches' times were within the run-to-run spread above (loop_fast 3683 s, the slicer 1358 s, bias_skew 647 s, loop_slow 407 s, the start-up benches 599 s, predict 174 s). Every value of every row in spec/values.csv, the 30 samples of model_lyapunov_mismatch among them (0.249 to 0.401), is the same as in the run on commit c787af1. With the run-to-run spread of about 7% seen here, the CPU time stays under 8,800 s, which leaves at least 12% of margin under the aim of 10,000 s.

The map bench then took 30 mismatch samples for the rows map_lyapunov_mismatch and map_ones_mismatch, 30 runs of about 7 s. The clean-clone CI run on commit e7f7774, which has them, on 8 cores with an empty HOME and alone on the machine, passed with the same verdicts and printed 1337 s of wall time and 8871 CPU-seconds (children's user 8780 s, system 91 s). The map bench took 260 s in 45 runs, and loop_fast took 4392 s against 3683 s on commit 14ecaf6, with the same decks and the same values in every loop row, which is more than the 7% spread seen before. That leaves 11% of margin under 10,000 s.

