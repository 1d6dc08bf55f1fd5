Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges: ss at -40 C with vdda 3.6 V and vcore 1.08 V (ss_cold_high), ff at 85 C with vdda 3.0 V and vcore 1.08 V (ff_hot_low), ss transistors with bcs passives and ff transistors with wcs passives, and the skewed processes sf and fs at 3.3 V and 27 C. The map rows are also run at the supply and temperature ends of each crossing.

The figures below are from transistors, with the loop core extracted from its drawing and every other block from its schematic, made by ``make crossings`` on commit 2cdc318. This file is written by megrim/tables.py from that run's logs.

Bench map
---------

.. list-table::
   :header-rows: 1

   * - Where
     - fold_span_mv
     - lyapunov
     - ones_fraction
     - ones_fraction_vthr
     - peak_height_mv
     - rise_slope
     - fall_slope_orbit
     - m3_margin_min_mv
     - vbrk_minus_peak_mv
     - Misses
   * - ff_hot_low
     - 419
     - 0.1659
     - 0.5881
     - 0.5
     - 481.8
     - 0.587
     - -2.174
     - 264.6
     - 14.06
     - lyapunov, ones_fraction
   * - ff_hot_low, -40 C, 3.0 V
     - 485
     - -0.2538
     - 0.6667
     - 0.3333
     - 602.4
     - 0.7671
     - -2.488
     - 265.7
     - -1.572
     - lyapunov, ones_fraction
   * - ff_hot_low, -40 C, 3.6 V
     - 490
     - -1.284
     - 0.5091
     - 0.3333
     - 619.3
     - 0.7523
     - -2.561
     - 697.9
     - 2.953
     - lyapunov
   * - ff_hot_low, 85 C, 3.0 V
     - 419
     - 0.1659
     - 0.5881
     - 0.5
     - 481.8
     - 0.587
     - -2.174
     - 264.6
     - 14.06
     - lyapunov, ones_fraction
   * - ff_hot_low, 85 C, 3.6 V
     - 435
     - 0.2891
     - 0.6579
     - 0.5207
     - 501.1
     - 0.5898
     - -2.294
     - 676.7
     - 20.37
     - ones_fraction
   * - ff_wcs
     - 429
     - -0.1339
     - 0.6
     - 0.4
     - 486.2
     - 0.6124
     - -2.397
     - 688.7
     - 6.835
     - lyapunov, ones_fraction
   * - ff_wcs, -40 C, 3.0 V
     - 475
     - -0.8825
     - 0.6667
     - 0.3333
     - 592
     - 0.7781
     - -2.544
     - 264.2
     - -12.47
     - lyapunov, ones_fraction
   * - ff_wcs, -40 C, 3.6 V
     - 482
     - -0.5643
     - 0.3333
     - 0.3333
     - 607.8
     - 0.7646
     - -2.617
     - 701.4
     - -8.831
     - lyapunov, ones_fraction
   * - ff_wcs, 85 C, 3.0 V
     - 416
     - 0.3347
     - 0.6972
     - 0.5664
     - 468.3
     - 0.6108
     - -2.278
     - 270.2
     - 1.382
     - ones_fraction
   * - ff_wcs, 85 C, 3.6 V
     - 429
     - -0.1339
     - 0.6
     - 0.4
     - 486.2
     - 0.6124
     - -2.397
     - 688.7
     - 6.835
     - lyapunov, ones_fraction
   * - fs
     - 503
     - 0.3569
     - 0.6332
     - 0.5024
     - 641.8
     - 0.7285
     - -2.381
     - 335.1
     - 0.6816
     - ones_fraction
   * - fs, -40 C, 3.0 V
     - 517
     - 0.3768
     - 0.6623
     - 0.5293
     - 693.7
     - 0.7828
     - -2.344
     - 135.4
     - -10.33
     - ones_fraction
   * - fs, -40 C, 3.6 V
     - 526
     - -0.2348
     - 0.6667
     - 0.3333
     - 711.6
     - 0.7702
     - -2.423
     - 565
     - -4.535
     - lyapunov, ones_fraction
   * - fs, 85 C, 3.0 V
     - 458
     - 0.3326
     - 0.6923
     - 0.5852
     - 568.9
     - 0.6537
     - -2.205
     - 140.6
     - 3.791
     - ones_fraction
   * - fs, 85 C, 3.6 V
     - 475
     - 0.118
     - 0.659
     - 0.5518
     - 589.2
     - 0.6478
     - -2.319
     - 549.8
     - 11.49
     - lyapunov, ones_fraction
   * - sf
     - 516
     - 0.3121
     - 0.6262
     - 0.4844
     - 570.5
     - 0.7121
     - -2.421
     - 301.5
     - -1.187
     - ones_fraction
   * - sf, -40 C, 3.0 V
     - 522
     - -1.786
     - 0.6667
     - 0.3333
     - 622.1
     - 0.7841
     - -2.504
     - 102.7
     - -12.28
     - lyapunov, ones_fraction
   * - sf, -40 C, 3.6 V
     - 539
     - -0.3618
     - 0.3333
     - 0.3333
     - 639.8
     - 0.7742
     - -2.617
     - 528.7
     - -6.25
     - lyapunov, ones_fraction
   * - sf, 85 C, 3.0 V
     - 465
     - 0.1994
     - 0.6255
     - 0.5
     - 498.5
     - 0.6079
     - -2.148
     - 110.2
     - 2.167
     - lyapunov, ones_fraction
   * - sf, 85 C, 3.6 V
     - 488
     - 0.3308
     - 0.688
     - 0.5488
     - 517.9
     - 0.6112
     - -2.296
     - 515.5
     - 9.402
     - ones_fraction
   * - ss_bcs
     - 557
     - 0.3793
     - 0.6435
     - 0.5563
     - 723.2
     - 0.7869
     - -2.318
     - -15.53
     - -11.29
     - ones_fraction
   * - ss_bcs, -40 C, 3.0 V
     - 557
     - 0.3793
     - 0.6435
     - 0.5563
     - 723.2
     - 0.7869
     - -2.318
     - -15.53
     - -11.29
     - ones_fraction
   * - ss_bcs, -40 C, 3.6 V
     - 584
     - -0.5914
     - 0.6667
     - 0.3333
     - 744.3
     - 0.7795
     - -2.438
     - 396.3
     - -1.643
     - lyapunov, ones_fraction
   * - ss_bcs, 85 C, 3.0 V
     - 484
     - 0.2175
     - 0.6325
     - 0.5415
     - 597.4
     - 0.6441
     - -2.065
     - -7.803
     - 2.666
     - ones_fraction
   * - ss_bcs, 85 C, 3.6 V
     - 531
     - 0.3338
     - 0.6661
     - 0.5632
     - 620.6
     - 0.6479
     - -2.229
     - 382.7
     - 13.37
     - ones_fraction
   * - ss_cold_high
     - 570
     - -1.002
     - 0.6667
     - 0.3333
     - 733.2
     - 0.7902
     - -2.476
     - 404.9
     - -13.48
     - lyapunov, ones_fraction
   * - ss_cold_high, -40 C, 3.0 V
     - 544
     - 0.3066
     - 0.6515
     - 0.4975
     - 714.7
     - 0.7976
     - -2.354
     - -12.39
     - -21.09
     - ones_fraction
   * - ss_cold_high, -40 C, 3.6 V
     - 570
     - -1.002
     - 0.6667
     - 0.3333
     - 733.2
     - 0.7902
     - -2.476
     - 404.9
     - -13.48
     - lyapunov, ones_fraction
   * - ss_cold_high, 85 C, 3.0 V
     - 493
     - 0.3351
     - 0.7026
     - 0.6047
     - 586
     - 0.6702
     - -2.162
     - 1.246
     - -8.91
     - ones_fraction
   * - ss_cold_high, 85 C, 3.6 V
     - 525
     - 0.3464
     - 0.6626
     - 0.5342
     - 607.2
     - 0.6726
     - -2.326
     - 398.9
     - 0.5821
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
     - 0.901
     - 2.428
     - none
   * - ff_wcs
     - 1.247
     - 0.323
     - 0.307
     - none
   * - fs
     - no value
     - no value
     - no value
     - buffer_error1_mv has no value, buffer_error2_mv has no value, buffer_error3_mv has no value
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
     - 5.075
     - 3.017
     - 5.069
     - none
   * - ff_wcs
     - 6.624
     - 5.282
     - 6.823
     - none
   * - fs
     - 5.632
     - 2.922
     - 5.725
     - none
   * - sf
     - 5.575
     - 2.799
     - 5.627
     - none
   * - ss_bcs
     - 3.656
     - 0.989
     - 3.901
     - none
   * - ss_cold_high
     - 5.216
     - 2.565
     - 5.249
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
     - 0.412
     - 7.221
     - none
   * - ff_hot_low, -40 C, 3.0 V
     - 1.164
     - 4.538
     - c2_skew_error_mv
   * - ff_hot_low, -40 C, 3.6 V
     - 1.9
     - 3.778
     - c2_skew_error_mv
   * - ff_hot_low, 85 C, 3.0 V
     - 0.412
     - 7.221
     - none
   * - ff_hot_low, 85 C, 3.6 V
     - 0.269
     - 5.994
     - none
   * - ff_wcs
     - 0.146
     - 6.17
     - none
   * - ff_wcs, -40 C, 3.0 V
     - 0.958
     - 4.69
     - none
   * - ff_wcs, -40 C, 3.6 V
     - 1.542
     - 3.895
     - c2_skew_error_mv
   * - ff_wcs, 85 C, 3.0 V
     - 0.365
     - 7.445
     - none
   * - ff_wcs, 85 C, 3.6 V
     - 0.146
     - 6.17
     - none
   * - fs
     - 0.281
     - 5.751
     - none
   * - fs, -40 C, 3.0 V
     - 0.653
     - 4.995
     - none
   * - fs, -40 C, 3.6 V
     - 1.104
     - 4.09
     - c2_skew_error_mv
   * - fs, 85 C, 3.0 V
     - 0.341
     - 7.839
     - none
   * - fs, 85 C, 3.6 V
     - 0.285
     - 6.431
     - none
   * - sf
     - 0.355
     - 5.582
     - none
   * - sf, -40 C, 3.0 V
     - 0.657
     - 4.833
     - none
   * - sf, -40 C, 3.6 V
     - 1.204
     - 3.989
     - c2_skew_error_mv
   * - sf, 85 C, 3.0 V
     - 0.378
     - 7.591
     - none
   * - sf, 85 C, 3.6 V
     - 0.407
     - 6.261
     - none
   * - ss_bcs
     - 0.362
     - 5.177
     - none
   * - ss_bcs, -40 C, 3.0 V
     - 0.362
     - 5.177
     - none
   * - ss_bcs, -40 C, 3.6 V
     - 0.706
     - 4.217
     - none
   * - ss_bcs, 85 C, 3.0 V
     - 0.33
     - 8.036
     - none
   * - ss_bcs, 85 C, 3.6 V
     - 0.458
     - 6.565
     - none
   * - ss_cold_high
     - 0.552
     - 4.364
     - none
   * - ss_cold_high, -40 C, 3.0 V
     - 0.265
     - 5.372
     - none
   * - ss_cold_high, -40 C, 3.6 V
     - 0.552
     - 4.364
     - none
   * - ss_cold_high, 85 C, 3.0 V
     - 0.277
     - 8.316
     - none
   * - ss_cold_high, 85 C, 3.6 V
     - 0.409
     - 6.782
     - none

Bench slicer
------------

.. list-table::
   :header-rows: 1

   * - Where
     - trip_minus_vbrk_mv
     - trip_minus_vthr_mv
     - vthr_dc_v
     - vthr_at_strobe_v
     - decision_ns
     - Misses
   * - ff_hot_low
     - 174.2
     - 8.956
     - 1.191
     - 1.19
     - 9.857
     - none
   * - ff_wcs
     - 175.4
     - 7.696
     - 1.339
     - 1.334
     - 8.18
     - none
   * - fs
     - 153.6
     - 3.407
     - 1.192
     - 1.19
     - 8.603
     - none
   * - sf
     - 156
     - 2.359
     - 1.236
     - 1.234
     - 8.877
     - none
   * - ss_bcs
     - 131.9
     - -2.561
     - 1.065
     - 1.063
     - 12.61
     - none
   * - ss_cold_high
     - 136.8
     - -1.653
     - 1.221
     - 1.217
     - 8.343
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
     - -1.758
     - 11.7
     - 0.4973
     - none
   * - ff_wcs
     - 1.589
     - 11.65
     - 0.221
     - none
   * - fs
     - -0.4285
     - 11.47
     - 0.2525
     - none
   * - sf
     - -2.504
     - 14.44
     - 0.2247
     - none
   * - ss_bcs
     - -4.364
     - 13.68
     - 0.2654
     - none
   * - ss_cold_high
     - -2.334
     - 14.6
     - 0.1199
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
