Crossings
=========

Each block's shortest bench at the crossings of the specification's ranges: ss at -40 C with vdda 3.6 V and vcore 1.08 V (ss_cold_high), ff at 85 C with vdda 3.0 V and vcore 1.08 V (ff_hot_low), ss transistors with bcs passives and ff transistors with wcs passives, and the skewed processes sf and fs at 3.3 V and 27 C. The map rows are also run at the supply and temperature ends of each crossing.

The figures below are from the schematic, made by ``make crossings`` on commit f0a206d with uncommitted changes. This file is written by megrim/tables.py from that run's logs.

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
     - 0.1668
     - 0.5867
     - 476.3
     - 0.5829
     - -2.173
     - 264.8
     - 17.92
     - lyapunov, ones_fraction
   * - ff_hot_low, -40 C, 3.0 V
     - 484
     - -0.3962
     - 0.6667
     - 593.7
     - 0.7656
     - -2.509
     - 265.9
     - 0.9443
     - lyapunov, ones_fraction
   * - ff_hot_low, -40 C, 3.6 V
     - 490
     - -1.102
     - 0.3333
     - 610.6
     - 0.7509
     - -2.585
     - 697.9
     - 5.389
     - lyapunov, ones_fraction
   * - ff_hot_low, 85 C, 3.0 V
     - 419
     - 0.1668
     - 0.5867
     - 476.3
     - 0.5829
     - -2.173
     - 264.8
     - 17.92
     - lyapunov, ones_fraction
   * - ff_hot_low, 85 C, 3.6 V
     - 435
     - 0.273
     - 0.6427
     - 495.4
     - 0.586
     - -2.296
     - 676.8
     - 23.95
     - ones_fraction
   * - ff_wcs
     - 429
     - -0.06407
     - 0.6
     - 480
     - 0.6098
     - -2.408
     - 690.6
     - 10.19
     - lyapunov, ones_fraction
   * - ff_wcs, -40 C, 3.0 V
     - 474
     - -0.6586
     - 0.3333
     - 583.4
     - 0.7775
     - -2.572
     - 265.5
     - -9.669
     - lyapunov, ones_fraction
   * - ff_wcs, -40 C, 3.6 V
     - 480
     - -0.4707
     - 0.3333
     - 599.6
     - 0.7645
     - -2.647
     - 703
     - -5.509
     - lyapunov, ones_fraction
   * - ff_wcs, 85 C, 3.0 V
     - 416
     - 0.3347
     - 0.6953
     - 462.7
     - 0.6085
     - -2.285
     - 271.7
     - 5.396
     - ones_fraction
   * - ff_wcs, 85 C, 3.6 V
     - 429
     - -0.06407
     - 0.6
     - 480
     - 0.6098
     - -2.408
     - 690.6
     - 10.19
     - lyapunov, ones_fraction
   * - fs
     - 502
     - 0.372
     - 0.6468
     - 634.7
     - 0.7276
     - -2.397
     - 335.9
     - 4.499
     - ones_fraction
   * - fs, -40 C, 3.0 V
     - 516
     - 0.3435
     - 0.6497
     - 685.7
     - 0.7826
     - -2.367
     - 136.1
     - -6.581
     - ones_fraction
   * - fs, -40 C, 3.6 V
     - 525
     - -0.5246
     - 0.6667
     - 703.3
     - 0.7701
     - -2.45
     - 565.8
     - -1.044
     - lyapunov, ones_fraction
   * - fs, 85 C, 3.0 V
     - 458
     - 0.3332
     - 0.6824
     - 564
     - 0.6526
     - -2.208
     - 141.3
     - 8.966
     - ones_fraction
   * - fs, 85 C, 3.6 V
     - 474
     - 0.2603
     - 0.6754
     - 584
     - 0.6465
     - -2.327
     - 550.8
     - 16.2
     - ones_fraction
   * - sf
     - 515
     - 0.3074
     - 0.6235
     - 563.7
     - 0.7096
     - -2.428
     - 302.3
     - 2.205
     - ones_fraction
   * - sf, -40 C, 3.0 V
     - 521
     - -0.9652
     - 0.6667
     - 614.3
     - 0.7831
     - -2.52
     - 103.4
     - -8.912
     - lyapunov, ones_fraction
   * - sf, -40 C, 3.6 V
     - 538
     - -0.3132
     - 0.3333
     - 631.7
     - 0.773
     - -2.636
     - 529.5
     - -3.15
     - lyapunov, ones_fraction
   * - sf, 85 C, 3.0 V
     - 464
     - 0.1841
     - 0.6184
     - 492.8
     - 0.6047
     - -2.151
     - 111
     - 5.901
     - lyapunov, ones_fraction
   * - sf, 85 C, 3.6 V
     - 487
     - 0.3359
     - 0.6849
     - 513
     - 0.6086
     - -2.298
     - 516.4
     - 13.67
     - ones_fraction
   * - ss_bcs
     - 557
     - 0.2964
     - 0.6437
     - 715
     - 0.7857
     - -2.334
     - -15.42
     - -7.94
     - ones_fraction
   * - ss_bcs, -40 C, 3.0 V
     - 557
     - 0.2964
     - 0.6437
     - 715
     - 0.7857
     - -2.334
     - -15.42
     - -7.94
     - ones_fraction
   * - ss_bcs, -40 C, 3.6 V
     - 584
     - -0.7924
     - 0.6667
     - 736
     - 0.7785
     - -2.458
     - 396.2
     - 1.806
     - lyapunov, ones_fraction
   * - ss_bcs, 85 C, 3.0 V
     - 483
     - 0.2204
     - 0.6306
     - 592.5
     - 0.6415
     - -2.064
     - -7.749
     - 7.684
     - ones_fraction
   * - ss_bcs, 85 C, 3.6 V
     - 532
     - 0.332
     - 0.6615
     - 615.5
     - 0.6452
     - -2.231
     - 382.7
     - 18.25
     - ones_fraction
   * - ss_cold_high
     - 568
     - -0.804
     - 0.3333
     - 724.9
     - 0.7898
     - -2.5
     - 406.1
     - -9.748
     - lyapunov, ones_fraction
   * - ss_cold_high, -40 C, 3.0 V
     - 542
     - 0.298
     - 0.6536
     - 705.9
     - 0.7968
     - -2.375
     - -11.59
     - -18.06
     - ones_fraction
   * - ss_cold_high, -40 C, 3.6 V
     - 568
     - -0.804
     - 0.3333
     - 724.9
     - 0.7898
     - -2.5
     - 406.1
     - -9.748
     - lyapunov, ones_fraction
   * - ss_cold_high, 85 C, 3.0 V
     - 493
     - 0.333
     - 0.6889
     - 580.3
     - 0.669
     - -2.17
     - 2.209
     - -4.355
     - ones_fraction
   * - ss_cold_high, 85 C, 3.6 V
     - 524
     - 0.3449
     - 0.6657
     - 601.9
     - 0.6717
     - -2.335
     - 400.3
     - 5.612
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
     - 1.132
     - 0.886
     - 2.414
     - none
   * - ff_wcs
     - 1.243
     - 0.315
     - 0.296
     - none
   * - fs
     - 1.343
     - 0.622
     - 0.793
     - none
   * - sf
     - no value
     - no value
     - no value
     - buffer_error1_mv has no value, buffer_error2_mv has no value, buffer_error3_mv has no value
   * - ss_bcs
     - 1.146
     - 0.784
     - 1.44
     - none
   * - ss_cold_high
     - 1.409
     - 0.646
     - 0.372
     - none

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
     - 4.026
     - 2.593
     - 4.033
     - none
   * - ff_wcs
     - 5.286
     - 4.406
     - 5.489
     - none
   * - fs
     - no value
     - no value
     - no value
     - settle_error1_mv has no value, settle_error2_mv has no value, settle_error3_mv has no value
   * - sf
     - 4.266
     - 2.352
     - 4.328
     - none
   * - ss_bcs
     - 2.687
     - 0.86
     - 2.872
     - none
   * - ss_cold_high
     - 3.825
     - 2.023
     - 3.924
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
     - 0.023
     - 7.133
     - none
   * - ff_hot_low, -40 C, 3.0 V
     - 0.014
     - 4.467
     - none
   * - ff_hot_low, -40 C, 3.6 V
     - 0.076
     - 3.715
     - none
   * - ff_hot_low, 85 C, 3.0 V
     - 0.023
     - 7.133
     - none
   * - ff_hot_low, 85 C, 3.6 V
     - 0.039
     - 5.914
     - none
   * - ff_wcs
     - 0.031
     - 6.09
     - none
   * - ff_wcs, -40 C, 3.0 V
     - 0.007
     - 4.616
     - none
   * - ff_wcs, -40 C, 3.6 V
     - 0.016
     - 3.831
     - none
   * - ff_wcs, 85 C, 3.0 V
     - 0.019
     - 7.354
     - none
   * - ff_wcs, 85 C, 3.6 V
     - 0.031
     - 6.09
     - none
   * - fs
     - 0.034
     - 5.669
     - none
   * - fs, -40 C, 3.0 V
     - 0.013
     - 4.91
     - none
   * - fs, -40 C, 3.6 V
     - 0.01
     - 4.018
     - none
   * - fs, 85 C, 3.0 V
     - 0.026
     - 7.741
     - none
   * - fs, 85 C, 3.6 V
     - 0.043
     - 6.349
     - none
   * - sf
     - 0.017
     - 5.489
     - none
   * - sf, -40 C, 3.0 V
     - 0.012
     - 4.741
     - none
   * - sf, -40 C, 3.6 V
     - 0.036
     - 3.908
     - none
   * - sf, 85 C, 3.0 V
     - 0.022
     - 7.484
     - none
   * - sf, 85 C, 3.6 V
     - 0.025
     - 6.17
     - none
   * - ss_bcs
     - 0.018
     - 5.077
     - none
   * - ss_bcs, -40 C, 3.0 V
     - 0.018
     - 5.077
     - none
   * - ss_bcs, -40 C, 3.6 V
     - 0.02
     - 4.13
     - none
   * - ss_bcs, 85 C, 3.0 V
     - 0.033
     - 7.906
     - none
   * - ss_bcs, 85 C, 3.6 V
     - 0.032
     - 6.465
     - none
   * - ss_cold_high
     - 0.01
     - 4.277
     - none
   * - ss_cold_high, -40 C, 3.0 V
     - 0.02
     - 5.269
     - none
   * - ss_cold_high, -40 C, 3.6 V
     - 0.01
     - 4.277
     - none
   * - ss_cold_high, 85 C, 3.0 V
     - 0.026
     - 8.187
     - none
   * - ss_cold_high, 85 C, 3.6 V
     - 0.034
     - 6.686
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
     - 2.845
     - 1.028
     - 1.027
     - 7.078
     - none
   * - ff_wcs
     - 4.26
     - 1.171
     - 1.169
     - 5.689
     - none
   * - fs
     - 1.088
     - 1.044
     - 1.043
     - 6.747
     - none
   * - sf
     - 0.06241
     - 1.084
     - 1.083
     - 7.536
     - none
   * - ss_bcs
     - -2.751
     - 0.9331
     - 0.9325
     - 14.36
     - none
   * - ss_cold_high
     - -2.133
     - 1.084
     - 1.083
     - 9.807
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
