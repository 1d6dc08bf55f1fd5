Supply charge by block
======================

Every analog stage of megrim-fold draws from vdda only inside cycles 0 to 3 of an iteration (architecture, Iteration timing), so the energy of an iteration is the charge that each block takes from vdda in those cycles. The tables below give that charge at tt (3.3 V, 27 C) for both rates. They come from the charge deck, which is the circuit of the loop benches with one ammeter in each block's supply and the sequencer co-simulated. Every cell in it is simulated from its schematic, the loop core included.

Each figure is the mean over the power window of the loop bench at that rate. Cycle 0 begins at the clock edge on which clr_c rises, and each cycle is one clock period. A block that turns off through a delay after the edge that ends phase 1 draws part of its charge in cycle 4, which the idle column holds together with every later cycle. The vdda total is the current of the analog supply over the same window, from which the loop benches take power_uw, and the difference row is the sum of the block rows less that total.

The figures below were made by ``make charge`` on commit 794cc27. This file is written by megrim/charge.py from the records of that run.

Energy per iteration
--------------------

.. list-table::
   :header-rows: 1

   * - Rate
     - vdda charge (pC)
     - vdda energy (pJ)
     - vdda power (uW)
     - bit_out on vcore (pJ)
   * - 1 MS/s
     - 29.97
     - 98.9
     - 98.885
     - 0.0011
   * - 50 kS/s
     - 28.78
     - 95.0
     - 4.749
     - 0.0007

At 50 kS/s the largest shares of the vdda charge are map_cell 61.8%, fold_buffer 15.3% and break_replica 11.3%. Within map_cell, Ry carries 39.7% of the total and M3 21.6%.

The loop_slow bench, run at tt by the same command (run folder build/charge/loop_slow/spec/loop_slow/tt), gives power_uw = 4.927 uW with the loop core simulated from its extraction, 0.073 uW under the slow_power row's 5 uW. The charge deck gives 4.749 uW, -3.6% from it.

Blocks at 1 MS/s
----------------

Charge in pC per iteration, the mean of 50 iterations of 8 cycles from 12 to 62 us, the power window of loop_fast.

.. list-table::
   :header-rows: 1

   * - Block
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - map_cell
     - 0.000
     - 5.897
     - 6.238
     - 6.256
     - 0.607
     - 18.998
   * - fold_buffer
     - 0.000
     - 2.303
     - 0.606
     - 0.600
     - 0.880
     - 4.390
   * - TG1
     - 0.000
     - -0.001
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - TG2
     - 0.001
     - 0.000
     - -0.001
     - 0.000
     - 0.000
     - 0.000
   * - fold_bias
     - 0.000
     - 0.466
     - 0.513
     - 0.508
     - 0.159
     - 1.645
   * - break_replica
     - 0.000
     - 1.275
     - 1.019
     - 0.947
     - 0.019
     - 3.259
   * - strongarm
     - 0.006
     - -0.006
     - 0.475
     - 0.422
     - 0.001
     - 0.897
   * - level shifter, bias_c
     - 0.000
     - 0.119
     - 0.000
     - 0.000
     - 0.131
     - 0.250
   * - level shifter, clr_c
     - 0.063
     - 0.059
     - 0.000
     - 0.000
     - 0.000
     - 0.121
   * - level shifter, phi2_c
     - 0.002
     - 0.060
     - 0.064
     - 0.000
     - 0.000
     - 0.126
   * - level shifter, strobe_c
     - 0.000
     - 0.000
     - 0.095
     - 0.059
     - 0.000
     - 0.154
   * - level shifter, phi1_c
     - 0.000
     - 0.000
     - 0.000
     - 0.060
     - 0.065
     - 0.125
   * - Sum of rows
     - 0.071
     - 10.171
     - 9.009
     - 8.852
     - 1.862
     - 29.965
   * - vdda total
     - 0.071
     - 10.171
     - 9.009
     - 8.852
     - 1.862
     - 29.965
   * - Difference
     - 0.00000
     - 0.00000
     - 0.00000
     - 0.00000
     - 0.00000
     - 0.00000

bit_out draws 0.0011 pJ per iteration from vcore, which is not part of the vdda total.

Parts at 1 MS/s
---------------

The map and the replica are split by the static channel currents of their devices, read from the PSP and r3_cmc models, in pC per iteration. The last row of each group is the block's supply less the devices above it, so it also holds the charge of the block's capacitances. The map's return paths split the same supply by where it leaves to vss, so they add up to the map_cell row again.

.. list-table::
   :header-rows: 1

   * - map_cell
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - M3
     - 0.000
     - 1.856
     - 2.113
     - 2.093
     - 0.152
     - 6.214
   * - Ry
     - 0.001
     - 3.860
     - 4.125
     - 4.163
     - 0.484
     - 12.632
   * - switch, its delayed gate and the rail
     - 0.000
     - 0.182
     - 0.000
     - 0.000
     - -0.029
     - 0.152

.. list-table::
   :header-rows: 1

   * - map_cell, return to vss
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - M1 through Rs
     - 0.004
     - 3.249
     - 3.794
     - 3.928
     - 0.472
     - 11.447
   * - M2
     - 0.000
     - 1.541
     - 1.569
     - 1.469
     - 0.141
     - 4.720
   * - bleed, through Md
     - 0.044
     - 0.857
     - 0.871
     - 0.862
     - 0.143
     - 2.778
   * - y, and C2 through TG1
     - -0.048
     - 0.249
     - 0.003
     - -0.004
     - -0.148
     - 0.053

.. list-table::
   :header-rows: 1

   * - break_replica
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - fold branch, M3
     - 0.000
     - 0.306
     - 0.349
     - 0.347
     - 0.013
     - 1.016
   * - fold branch, Ry
     - 0.000
     - 0.534
     - 0.378
     - 0.379
     - -0.093
     - 1.198
   * - threshold stage (vthr)
     - 0.000
     - 0.343
     - 0.292
     - 0.221
     - 0.011
     - 0.866
   * - switch, rail park and the rail
     - 0.000
     - 0.093
     - -0.001
     - 0.000
     - 0.088
     - 0.180

Blocks at 50 kS/s
-----------------

Charge in pC per iteration, the mean of 7 iterations of 160 cycles from 22 to 162 us, the power window of loop_slow.

.. list-table::
   :header-rows: 1

   * - Block
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - map_cell
     - 0.000
     - 5.525
     - 5.822
     - 5.869
     - 0.582
     - 17.797
   * - fold_buffer
     - 0.000
     - 2.311
     - 0.608
     - 0.605
     - 0.883
     - 4.407
   * - TG1
     - 0.000
     - -0.001
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - TG2
     - 0.001
     - 0.000
     - -0.001
     - 0.000
     - 0.000
     - 0.000
   * - fold_bias
     - 0.000
     - 0.465
     - 0.514
     - 0.509
     - 0.161
     - 1.649
   * - break_replica
     - 0.000
     - 1.273
     - 1.020
     - 0.948
     - 0.021
     - 3.262
   * - strongarm
     - 0.005
     - -0.006
     - 0.472
     - 0.421
     - 0.001
     - 0.893
   * - level shifter, bias_c
     - 0.000
     - 0.119
     - 0.000
     - 0.000
     - 0.131
     - 0.250
   * - level shifter, clr_c
     - 0.063
     - 0.059
     - 0.000
     - 0.000
     - 0.000
     - 0.121
   * - level shifter, phi2_c
     - 0.001
     - 0.060
     - 0.064
     - 0.000
     - 0.000
     - 0.125
   * - level shifter, strobe_c
     - 0.000
     - 0.000
     - 0.095
     - 0.059
     - 0.000
     - 0.154
   * - level shifter, phi1_c
     - 0.000
     - 0.000
     - 0.000
     - 0.060
     - 0.066
     - 0.125
   * - Sum of rows
     - 0.070
     - 9.805
     - 8.594
     - 8.470
     - 1.844
     - 28.783
   * - vdda total
     - 0.070
     - 9.805
     - 8.594
     - 8.470
     - 1.844
     - 28.783
   * - Difference
     - 0.00000
     - 0.00000
     - 0.00000
     - 0.00000
     - 0.00000
     - 0.00000

bit_out draws 0.0007 pJ per iteration from vcore, which is not part of the vdda total.

Parts at 50 kS/s
----------------

The map and the replica are split by the static channel currents of their devices, read from the PSP and r3_cmc models, in pC per iteration. The last row of each group is the block's supply less the devices above it, so it also holds the charge of the block's capacitances. The map's return paths split the same supply by where it leaves to vss, so they add up to the map_cell row again.

.. list-table::
   :header-rows: 1

   * - map_cell
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - M3
     - 0.000
     - 1.855
     - 2.120
     - 2.098
     - 0.158
     - 6.231
   * - Ry
     - 0.001
     - 3.488
     - 3.702
     - 3.771
     - 0.453
     - 11.414
   * - switch, its delayed gate and the rail
     - 0.000
     - 0.182
     - 0.000
     - 0.000
     - -0.030
     - 0.152

.. list-table::
   :header-rows: 1

   * - map_cell, return to vss
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - M1 through Rs
     - 0.004
     - 3.144
     - 3.687
     - 3.817
     - 0.485
     - 11.137
   * - M2
     - 0.000
     - 1.259
     - 1.252
     - 1.152
     - 0.110
     - 3.772
   * - bleed, through Md
     - 0.039
     - 0.863
     - 0.880
     - 0.870
     - 0.144
     - 2.796
   * - y, and C2 through TG1
     - -0.042
     - 0.259
     - 0.003
     - 0.030
     - -0.157
     - 0.092

.. list-table::
   :header-rows: 1

   * - break_replica
     - 0 clear
     - 1 phase 2
     - 2 strobe
     - 3 phase 1
     - idle
     - Iteration
   * - fold branch, M3
     - 0.000
     - 0.306
     - 0.350
     - 0.347
     - 0.014
     - 1.018
   * - fold branch, Ry
     - 0.000
     - 0.532
     - 0.378
     - 0.379
     - -0.092
     - 1.197
   * - threshold stage (vthr)
     - 0.000
     - 0.342
     - 0.292
     - 0.221
     - 0.011
     - 0.867
   * - switch, rail park and the rail
     - 0.000
     - 0.093
     - -0.001
     - 0.000
     - 0.088
     - 0.180

Notes
-----

The clear switch has no vdda terminal. Its gate charge and that of the transmission gates are drawn by the level shifters that drive them, and the TG rows hold only the n-well currents.
