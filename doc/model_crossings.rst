Model at the crossings
======================

The model bench (10^6 iterations with hold noise, an estimate) at the crossings of make crossings. Misses name the figures outside the specification's model rows (exponent at least 0.2, ones fraction 0.45 to 0.55).

The figures below are from transistors, with the loop core extracted from its drawing and every other block from its schematic, made by ``make model_crossings`` on commit 146c5fe. This file is written by megrim/tables.py from that run's logs.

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
     - residue_min_mv
     - residue_max_mv
     - noiseless_period
     - Misses
   * - ff_hot_low
     - 0.1642
     - 0.5849
     - 0.7706
     - 0.04698
     - -1.5
     - -1.718
     - 6.973
     - 0
     - lyapunov, ones_fraction
   * - ff_wcs
     - -0.09841
     - 0.6038
     - 0.7248
     - 0.005499
     - 3.5
     - -0.07772
     - 8.377
     - 5
     - lyapunov, ones_fraction
   * - fs
     - 0.3446
     - 0.6379
     - 0.6457
     - 0.161
     - -0.9
     - -1.059
     - 7.304
     - 0
     - ones_fraction
   * - sf
     - 0.267
     - 0.6289
     - 0.6662
     - 0.1603
     - -0.9
     - -0.5775
     - 7.039
     - 42
     - ones_fraction
   * - ss_bcs
     - 0.3635
     - 0.6506
     - 0.6175
     - 0.1661
     - -3.5
     - -2.1
     - 6.391
     - 0
     - ones_fraction
   * - ss_cold_high
     - -1.125
     - 0.6667
     - 0.5823
     - 0
     - -1.7
     - -0.4997
     - 6.933
     - 3
     - lyapunov, ones_fraction
