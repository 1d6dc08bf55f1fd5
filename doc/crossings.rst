Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges: ss at -40 C with vdda 3.6 V and vcore 1.08 V (ss_cold_high), ff at 85 C with vdda 3.0 V and vcore 1.08 V (ff_hot_low), ss transistors with bcs passives and ff transistors with wcs passives, and the skewed processes sf and fs at 3.3 V and 27 C. The map rows are also run at the supply and temperature ends of each crossing.

The figures below are from transistors, with the loop core extracted from its drawing and every other block from its schematic, made by ``make crossings`` on commit f379d50 (the text of this file was written again on 57ebf49, whose circuits and benches are the same). This file is written by megrim/tables.py from that run's logs.

Bench map
---------

.. list-table::
   :header-rows: 1

   * - Where
     - fold_span_mv
     - lyapunov
     - ones_fraction
     - peak_height_mv
     - rise_slope
     - fall_slope_orbit
     - m3_margin_min_mv
     - vbrk_minus_peak_mv
     - Misses
   * - ff_hot_low
     - 419
     - 0.1661
     - 0.5867
     - 481.8
     - 0.587
     - -2.174
     - 264.6
     - 15.94
     - lyapunov, ones_fraction
   * - ff_hot_low, -40 C, 3.0 V
     - 485
     - -0.2537
     - 0.6667
     - 602.4
     - 0.7671
     - -2.488
     - 265.7
     - -0.1587
     - lyapunov, ones_fraction
   * - ff_hot_low, -40 C, 3.6 V
     - 490
     - -1.284
     - 0.3333
     - 619.3
     - 0.7523
     - -2.561
     - 697.9
     - 4.18
     - lyapunov, ones_fraction
   * - ff_hot_low, 85 C, 3.0 V
     - 419
     - 0.1661
     - 0.5867
     - 481.8
     - 0.587
     - -2.174
     - 264.6
     - 15.94
     - lyapunov, ones_fraction
   * - ff_hot_low, 85 C, 3.6 V
     - 435
     - 0.2891
     - 0.6572
     - 501.1
     - 0.5898
     - -2.294
     - 676.7
     - 21.98
     - ones_fraction
   * - ff_wcs
     - 429
     - -0.1338
     - 0.6
     - 486.2
     - 0.6124
     - -2.397
     - 688.7
     - 8.613
     - lyapunov, ones_fraction
   * - ff_wcs, -40 C, 3.0 V
     - 475
     - -0.8825
     - 0.6667
     - 592
     - 0.7781
     - -2.544
     - 264.2
     - -10.9
     - lyapunov, ones_fraction
   * - ff_wcs, -40 C, 3.6 V
     - 482
     - -0.5643
     - 0.3333
     - 607.8
     - 0.7646
     - -2.617
     - 701.4
     - -7.457
     - lyapunov, ones_fraction
   * - ff_wcs, 85 C, 3.0 V
     - 416
     - 0.3346
     - 0.6962
     - 468.3
     - 0.6108
     - -2.278
     - 270.2
     - 3.432
     - ones_fraction
   * - ff_wcs, 85 C, 3.6 V
     - 429
     - -0.1338
     - 0.6
     - 486.2
     - 0.6124
     - -2.397
     - 688.7
     - 8.613
     - lyapunov, ones_fraction
   * - fs
     - 503
     - 0.3571
     - 0.6324
     - 641.8
     - 0.7285
     - -2.381
     - 335.1
     - 2.932
     - ones_fraction
   * - fs, -40 C, 3.0 V
     - 517
     - 0.3781
     - 0.6613
     - 693.7
     - 0.7828
     - -2.344
     - 135.4
     - -8.305
     - ones_fraction
   * - fs, -40 C, 3.6 V
     - 526
     - -0.2348
     - 0.6667
     - 711.6
     - 0.7702
     - -2.423
     - 565
     - -2.676
     - lyapunov, ones_fraction
   * - fs, 85 C, 3.0 V
     - 458
     - 0.3324
     - 0.6904
     - 568.9
     - 0.6537
     - -2.205
     - 140.6
     - 6.409
     - ones_fraction
   * - fs, 85 C, 3.6 V
     - 475
     - 0.1186
     - 0.6559
     - 589.2
     - 0.6478
     - -2.319
     - 549.8
     - 13.86
     - lyapunov, ones_fraction
   * - sf
     - 516
     - 0.3119
     - 0.6246
     - 570.5
     - 0.7121
     - -2.421
     - 301.5
     - 0.6093
     - ones_fraction
   * - sf, -40 C, 3.0 V
     - 522
     - -1.786
     - 0.6667
     - 622.1
     - 0.7841
     - -2.504
     - 102.7
     - -10.65
     - lyapunov, ones_fraction
   * - sf, -40 C, 3.6 V
     - 539
     - -0.3618
     - 0.3333
     - 639.8
     - 0.7742
     - -2.617
     - 528.7
     - -4.808
     - lyapunov, ones_fraction
   * - sf, 85 C, 3.0 V
     - 465
     - 0.1995
     - 0.6244
     - 498.5
     - 0.6079
     - -2.148
     - 110.2
     - 4.308
     - lyapunov, ones_fraction
   * - sf, 85 C, 3.6 V
     - 488
     - 0.3309
     - 0.687
     - 517.9
     - 0.6112
     - -2.296
     - 515.5
     - 11.28
     - ones_fraction
   * - ss_bcs
     - 557
     - 0.3791
     - 0.6428
     - 723.2
     - 0.7869
     - -2.318
     - -15.53
     - -9.122
     - ones_fraction
   * - ss_bcs, -40 C, 3.0 V
     - 557
     - 0.3791
     - 0.6428
     - 723.2
     - 0.7869
     - -2.318
     - -15.53
     - -9.122
     - ones_fraction
   * - ss_bcs, -40 C, 3.6 V
     - 584
     - -0.5914
     - 0.6667
     - 744.3
     - 0.7795
     - -2.438
     - 396.3
     - 0.5031
     - lyapunov, ones_fraction
   * - ss_bcs, 85 C, 3.0 V
     - 484
     - 0.2176
     - 0.6321
     - 597.4
     - 0.6441
     - -2.065
     - -7.803
     - 5.536
     - ones_fraction
   * - ss_bcs, 85 C, 3.6 V
     - 531
     - 0.3339
     - 0.6653
     - 620.6
     - 0.6479
     - -2.229
     - 382.7
     - 16.11
     - ones_fraction
   * - ss_cold_high
     - 570
     - -1.002
     - 0.6667
     - 733.2
     - 0.7902
     - -2.476
     - 404.9
     - -11.11
     - lyapunov, ones_fraction
   * - ss_cold_high, -40 C, 3.0 V
     - 544
     - 0.3074
     - 0.6511
     - 714.7
     - 0.7976
     - -2.354
     - -12.39
     - -18.75
     - ones_fraction
   * - ss_cold_high, -40 C, 3.6 V
     - 570
     - -1.002
     - 0.6667
     - 733.2
     - 0.7902
     - -2.476
     - 404.9
     - -11.11
     - lyapunov, ones_fraction
   * - ss_cold_high, 85 C, 3.0 V
     - 493
     - 0.3346
     - 0.7001
     - 586
     - 0.6702
     - -2.162
     - 1.246
     - -5.83
     - ones_fraction
   * - ss_cold_high, 85 C, 3.6 V
     - 525
     - 0.3466
     - 0.6615
     - 607.2
     - 0.6726
     - -2.326
     - 398.9
     - 3.564
     - ones_fraction

Bench buffer_step
-----------------

.. list-table::
   :header-rows: 1

   * - Where
     - buffer_error1_mv
     - buffer_error2_mv
     - buffer_error3_mv
     - Misses
   * - ff_hot_low
     - 1.134
     - 0.893
     - 2.427
     - none
   * - ff_wcs
     - 1.247
     - 0.323
     - 0.307
     - none
   * - fs
     - 1.353
     - 0.643
     - 0.814
     - none
   * - sf
     - 1.217
     - 0.613
     - 1.242
     - none
   * - ss_bcs
     - no value
     - no value
     - no value
     - buffer_error1_mv has no value, buffer_error2_mv has no value, buffer_error3_mv has no value
   * - ss_cold_high
     - no value
     - no value
     - no value
     - buffer_error1_mv has no value, buffer_error2_mv has no value, buffer_error3_mv has no value

Bench fold_settling
-------------------

.. list-table::
   :header-rows: 1

   * - Where
     - settle_error1_mv
     - settle_error2_mv
     - settle_error3_mv
     - Misses
   * - ff_hot_low
     - 5.827
     - 1.937
     - 5.761
     - none
   * - ff_wcs
     - 7.464
     - 4.034
     - 7.572
     - none
   * - fs
     - 6.677
     - 1.325
     - 6.826
     - none
   * - sf
     - 6.663
     - 1.196
     - 6.744
     - none
   * - ss_bcs
     - 4.601
     - -0.621
     - 4.936
     - none
   * - ss_cold_high
     - 6.45
     - 0.618
     - 6.607
     - none

Bench bias_skew
---------------

.. list-table::
   :header-rows: 1

   * - Where
     - c2_skew_error_mv
     - vfold_lead_ns
     - Misses
   * - ff_hot_low
     - 0.615
     - 7.21
     - none
   * - ff_hot_low, -40 C, 3.0 V
     - 2.525
     - 4.528
     - c2_skew_error_mv
   * - ff_hot_low, -40 C, 3.6 V
     - 3.351
     - 3.77
     - c2_skew_error_mv
   * - ff_hot_low, 85 C, 3.0 V
     - 0.615
     - 7.21
     - none
   * - ff_hot_low, 85 C, 3.6 V
     - 0.917
     - 5.979
     - none
   * - ff_wcs
     - 0.632
     - 6.157
     - none
   * - ff_wcs, -40 C, 3.0 V
     - 2.137
     - 4.678
     - c2_skew_error_mv
   * - ff_wcs, -40 C, 3.6 V
     - 2.739
     - 3.886
     - c2_skew_error_mv
   * - ff_wcs, 85 C, 3.0 V
     - 0.57
     - 7.434
     - none
   * - ff_wcs, 85 C, 3.6 V
     - 0.632
     - 6.157
     - none
   * - fs
     - 1.227
     - 5.739
     - c2_skew_error_mv
   * - fs, -40 C, 3.0 V
     - 1.908
     - 4.981
     - c2_skew_error_mv
   * - fs, -40 C, 3.6 V
     - 2.3
     - 4.081
     - c2_skew_error_mv
   * - fs, 85 C, 3.0 V
     - 0.603
     - 7.825
     - none
   * - fs, 85 C, 3.6 V
     - 0.677
     - 6.418
     - none
   * - sf
     - 1.406
     - 5.569
     - c2_skew_error_mv
   * - sf, -40 C, 3.0 V
     - 1.899
     - 4.815
     - c2_skew_error_mv
   * - sf, -40 C, 3.6 V
     - 2.453
     - 3.976
     - c2_skew_error_mv
   * - sf, 85 C, 3.0 V
     - 0.648
     - 7.577
     - none
   * - sf, 85 C, 3.6 V
     - 0.651
     - 6.25
     - none
   * - ss_bcs
     - 1.513
     - 5.167
     - c2_skew_error_mv
   * - ss_bcs, -40 C, 3.0 V
     - 1.513
     - 5.167
     - c2_skew_error_mv
   * - ss_bcs, -40 C, 3.6 V
     - 1.94
     - 4.208
     - c2_skew_error_mv
   * - ss_bcs, 85 C, 3.0 V
     - 0.7
     - 8.021
     - none
   * - ss_bcs, 85 C, 3.6 V
     - 0.679
     - 6.551
     - none
   * - ss_cold_high
     - 1.587
     - 4.351
     - c2_skew_error_mv
   * - ss_cold_high, -40 C, 3.0 V
     - 1.264
     - 5.358
     - c2_skew_error_mv
   * - ss_cold_high, -40 C, 3.6 V
     - 1.587
     - 4.351
     - c2_skew_error_mv
   * - ss_cold_high, 85 C, 3.0 V
     - 0.625
     - 8.304
     - none
   * - ss_cold_high, 85 C, 3.6 V
     - 0.63
     - 6.769
     - none

Bench slicer
------------

.. list-table::
   :header-rows: 1

   * - Where
     - trip_minus_vbrk_mv
     - vbrk_dc_v
     - vbrk_at_strobe_v
     - decision_ns
     - Misses
   * - ff_hot_low
     - 2.85
     - 1.028
     - 1.027
     - 6.832
     - none
   * - ff_wcs
     - 4.259
     - 1.173
     - 1.171
     - 5.506
     - none
   * - fs
     - 0.09794
     - 1.044
     - 1.043
     - 7.869
     - none
   * - sf
     - 0.05867
     - 1.085
     - 1.084
     - 7.237
     - none
   * - ss_bcs
     - -2.751
     - 0.9329
     - 0.9322
     - 14.11
     - none
   * - ss_cold_high
     - -2.13
     - 1.085
     - 1.084
     - 8.558
     - none

Bench strongarm
---------------

.. list-table::
   :header-rows: 1

   * - Where
     - sa_trip_offset_mv
     - sa_decision_ns
     - sa_kick_c1_mv
     - Misses
   * - ff_hot_low
     - -1.691
     - 6.73
     - 0.517
     - none
   * - ff_wcs
     - 1.639
     - 7.52
     - 0.2287
     - none
   * - fs
     - -0.3799
     - 7.42
     - 0.2603
     - none
   * - sf
     - -0.531
     - 8.39
     - 0.2331
     - none
   * - ss_bcs
     - -4.325
     - 9.85
     - 0.2746
     - none
   * - ss_cold_high
     - -2.307
     - 11.46
     - 0.1229
     - none

Bench level_shifter
-------------------

.. list-table::
   :header-rows: 1

   * - Where
     - ls_rise_delay_ns
     - ls_fall_delay_ns
     - ls_charge_rise_pc
     - ls_charge_fall_pc
     - ls_idle_na
     - Misses
   * - ff_hot_low
     - 1.22
     - 0.8854
     - 0.1318
     - 0.1344
     - 0.1599
     - none
   * - ff_wcs
     - 1.035
     - 0.7247
     - 0.1824
     - 0.1846
     - 0.2103
     - none
   * - fs
     - 1.12
     - 0.8718
     - 0.1518
     - 0.1558
     - 0.001294
     - none
   * - sf
     - 1.112
     - 0.8964
     - 0.1552
     - 0.1581
     - 0.00169
     - none
   * - ss_bcs
     - 1.285
     - 1.334
     - 0.1296
     - 0.1344
     - 2.242e-05
     - none
   * - ss_cold_high
     - 1.397
     - 1.511
     - 0.1931
     - 0.1952
     - 3.017e-05
     - none
