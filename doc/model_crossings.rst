Model at the crossings
======================

The model bench (10^6 iterations with hold noise, an estimate) at the crossings of make crossings. Misses name the figures outside the specification's model rows (exponent at least 0.2, ones fraction 0.45 to 0.55).

The figures below are from transistors, with the loop core extracted from its drawing and every other block from its schematic, made by ``make model_crossings`` on commit 1854885. This file is written by megrim/tables.py from that run's logs.

Bench model
-----------

.. list-table::
   :header-rows: 1

   * - Where
     - lyapunov
     - ones_fraction
     - min_entropy
     - nist_min_entropy
     - trip_minus_vbrk_mv
     - trip_minus_vthr_mv
     - residue_min_mv
     - residue_max_mv
     - noiseless_period
     - Misses
   * - ff_hot_low
     - 0.1625
     - 0.5
     - 0.9963
     - 0
     - 199.4
     - -4.9
     - -1.792
     - 7.379
     - 0
     - lyapunov
   * - ff_hot_low, 85 C, 3.0 V
     - 0.1625
     - 0.5
     - 0.9963
     - 0
     - 199.4
     - -4.9
     - -1.792
     - 7.379
     - 0
     - lyapunov
   * - ff_hot_low, 85 C, 3.6 V
     - 0.2779
     - 0.514
     - 0.9565
     - 0.01028
     - 170.2
     - -11.5
     - -0.09132
     - 8.713
     - 0
     - none
   * - ff_wcs
     - -0.07197
     - 0.4001
     - 0.7341
     - 3.1e-05
     - 171
     - -12.9
     - -0.1125
     - 8.966
     - 5
     - lyapunov, ones_fraction
   * - ff_wcs, 85 C, 3.0 V
     - 0.3047
     - 0.4575
     - 0.8788
     - 0.03004
     - 197.6
     - -8.1
     - -2.646
     - 7.577
     - 0
     - none
   * - ff_wcs, 85 C, 3.6 V
     - -0.07197
     - 0.4001
     - 0.7341
     - 3.1e-05
     - 171
     - -12.9
     - -0.1125
     - 8.966
     - 5
     - lyapunov, ones_fraction
   * - fs
     - 0.346
     - 0.4757
     - 0.928
     - 0.1199
     - 186.7
     - -0.9001
     - -1.107
     - 7.7
     - 0
     - none
   * - fs, 85 C, 3.0 V
     - 0.3353
     - 0.5391
     - 0.888
     - 0.06067
     - 212.7
     - -3.1
     - -3.818
     - 7.379
     - 0
     - none
   * - fs, 85 C, 3.6 V
     - 0.05638
     - 0.4123
     - 0.7638
     - 0.01499
     - 183.4
     - -8.5
     - -1.054
     - 8.648
     - 0
     - lyapunov, ones_fraction
   * - sf
     - 0.2765
     - 0.4573
     - 0.8783
     - 0.06672
     - 188.1
     - -2.3
     - -0.6045
     - 7.41
     - 0
     - none
   * - sf, 85 C, 3.0 V
     - 0.186
     - 0.5
     - 0.9963
     - 0
     - 215.4
     - -3.9
     - -3.791
     - 6.879
     - 0
     - lyapunov
   * - sf, 85 C, 3.6 V
     - 0.3336
     - 0.5356
     - 0.8974
     - 0.05591
     - 184.4
     - -9.7
     - -1.033
     - 8.375
     - 0
     - none
   * - ss_bcs
     - 0.3641
     - 0.4775
     - 0.9329
     - 0.153
     - 204.4
     - 6.7
     - -2.135
     - 6.584
     - 0
     - none
   * - ss_bcs, 85 C, 3.0 V
     - 0.2059
     - 0.5
     - 0.9963
     - 0
     - 231.9
     - 0.4999
     - -4.75
     - 6.729
     - 0
     - none
   * - ss_bcs, 85 C, 3.6 V
     - 0.3181
     - 0.5427
     - 0.8785
     - 0.06624
     - 198.3
     - -4.9
     - -1.908
     - 8.289
     - 0
     - none
   * - ss_cold_high
     - -1.125
     - 0.3333
     - 0.5823
     - 0
     - 176.8
     - 1.1
     - -0.5167
     - 7.254
     - 3
     - lyapunov, ones_fraction
   * - ss_cold_high, 85 C, 3.0 V
     - 0.3318
     - 0.5461
     - 0.8693
     - 0.04974
     - 230.1
     - -2.9
     - -9.074
     - 6.787
     - 0
     - none
   * - ss_cold_high, 85 C, 3.6 V
     - 0.3383
     - 0.5031
     - 0.9874
     - 0.1113
     - 198.9
     - -6.9
     - -2.728
     - 7.975
     - 0
     - none
