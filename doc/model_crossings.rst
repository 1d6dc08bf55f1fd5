Model at the crossings
======================

The model bench (10^6 iterations with hold noise, an estimate) at the crossings of make crossings. Misses name the figures outside the specification's model rows (exponent at least 0.2, ones fraction 0.45 to 0.55).

The figures below are from transistors, with the loop core extracted from its drawing and every other block from its schematic, made by ``make model_crossings`` on commit 1115645 with uncommitted changes. This file is written by megrim/tables.py from that run's logs.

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
     - 0.1631
     - 0.5
     - 0.9963
     - 0
     - 162.5
     - -2.7
     - -1.79
     - 7.365
     - 0
     - lyapunov
   * - ff_wcs
     - -0.07306
     - 0.5018
     - 0.9912
     - 0.07099
     - 155
     - -12.7
     - -0.1197
     - 8.946
     - 5
     - lyapunov
   * - fs
     - 0.346
     - 0.5059
     - 0.9794
     - 0.1386
     - 151.3
     - 1.1
     - -1.11
     - 7.688
     - 0
     - none
   * - sf
     - 0.2755
     - 0.4783
     - 0.9351
     - 0.06816
     - 154.1
     - 0.4999
     - -0.6049
     - 7.395
     - 0
     - none
   * - ss_bcs
     - 0.364
     - 0.5495
     - 0.8603
     - 0.1657
     - 139
     - 4.5
     - -2.14
     - 6.58
     - 0
     - none
   * - ss_cold_high
     - -1.125
     - 0.3333
     - 0.5823
     - 0
     - 140.7
     - 2.3
     - -0.517
     - 7.247
     - 3
     - lyapunov, ones_fraction
