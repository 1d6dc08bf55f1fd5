Model at the crossings
======================

The model bench (10^6 iterations with hold noise, an estimate) at the crossings of make crossings. Misses name the figures outside the specification's model rows (exponent at least 0.2, ones fraction 0.45 to 0.55).

The figures below are from transistors, with the loop core extracted from its drawing and every other block from its schematic, made by ``make model_crossings`` on commit fc45197. This file is written by megrim/tables.py from that run's logs.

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
     - 0.163
     - 0.4835
     - 0.9497
     - 0.01252
     - 218.3
     - -12.3
     - -2.03
     - 7.313
     - 0
     - lyapunov
   * - ff_hot_low, -40_vcore_1.08 C, 3.0 V
     - 0.2145
     - 0.388
     - 0.7054
     - 0.06742
     - 162.8
     - -1.5
     - -0.545
     - 6.506
     - 0
     - ones_fraction
   * - ff_hot_low, -40_vcore_1.08 C, 3.6 V
     - -0.7099
     - 0.3333
     - 0.5823
     - 0
     - 130.2
     - -12.1
     - 0.2399
     - 7.516
     - 3
     - lyapunov, ones_fraction
   * - ff_hot_low, -40_vcore_1.32 C, 3.0 V
     - 0.1733
     - 0.3762
     - 0.6781
     - 0.05302
     - 162.8
     - -1.1
     - -0.5376
     - 6.611
     - 0
     - lyapunov, ones_fraction
   * - ff_hot_low, -40_vcore_1.32 C, 3.6 V
     - -0.7267
     - 0.3333
     - 0.5823
     - 0
     - 129.9
     - -11.9
     - 0.2284
     - 7.615
     - 3
     - lyapunov, ones_fraction
   * - ff_hot_low, 85_vcore_1.08 C, 3.0 V
     - 0.163
     - 0.4835
     - 0.9497
     - 0.01252
     - 218.3
     - -12.3
     - -2.03
     - 7.313
     - 0
     - lyapunov
   * - ff_hot_low, 85_vcore_1.08 C, 3.6 V
     - 0.2672
     - 0.4841
     - 0.9513
     - 0.01193
     - 182.9
     - -21.5
     - -0.2967
     - 8.634
     - 0
     - none
   * - ff_hot_low, 85_vcore_1.32 C, 3.0 V
     - 0.1635
     - 0.483
     - 0.9482
     - 0.01283
     - 218.1
     - -12.1
     - -2.058
     - 7.469
     - 0
     - lyapunov
   * - ff_hot_low, 85_vcore_1.32 C, 3.6 V
     - 0.2681
     - 0.4833
     - 0.9491
     - 0.01244
     - 182.7
     - -21.3
     - -0.3065
     - 8.798
     - 0
     - none
   * - ff_hot_low, 85 C, 3.0 V
     - 0.163
     - 0.4835
     - 0.9497
     - 0.01252
     - 218.3
     - -12.3
     - -2.03
     - 7.313
     - 0
     - lyapunov
   * - ff_hot_low, 85 C, 3.6 V
     - 0.2672
     - 0.4841
     - 0.9513
     - 0.01193
     - 182.9
     - -21.5
     - -0.2967
     - 8.634
     - 0
     - none
   * - ff_wcs
     - -0.1072
     - 0.4114
     - 0.7615
     - 0.005398
     - 173.4
     - 0.4999
     - -0.4901
     - 8.641
     - 5
     - lyapunov, ones_fraction
   * - ff_wcs, -40_vcore_1.08 C, 3.0 V
     - -1.218
     - 0.3333
     - 0.5823
     - 0
     - 128.1
     - 8.1
     - -0.3616
     - 6.575
     - 3
     - lyapunov, ones_fraction
   * - ff_wcs, -40_vcore_1.08 C, 3.6 V
     - -0.6714
     - 0.3333
     - 0.5823
     - 0
     - 104.1
     - 5.7
     - 0.4474
     - 7.599
     - 3
     - lyapunov, ones_fraction
   * - ff_wcs, -40_vcore_1.32 C, 3.0 V
     - -1.143
     - 0.3333
     - 0.5823
     - 0
     - 128.2
     - 8.7
     - -0.3645
     - 6.765
     - 3
     - lyapunov, ones_fraction
   * - ff_wcs, -40_vcore_1.32 C, 3.6 V
     - -0.6656
     - 0.3333
     - 0.5823
     - 0
     - 104
     - 6.1
     - 0.4832
     - 7.793
     - 3
     - lyapunov, ones_fraction
   * - ff_wcs, 85_vcore_1.08 C, 3.0 V
     - 0.2885
     - 0.4539
     - 0.8693
     - 0.02776
     - 196.5
     - -2.7
     - -3.092
     - 7.121
     - 0
     - none
   * - ff_wcs, 85_vcore_1.08 C, 3.6 V
     - 0.2157
     - 0.445
     - 0.8461
     - 0.05253
     - 173.7
     - 0.2999
     - -0.4921
     - 8.416
     - 0
     - ones_fraction
   * - ff_wcs, 85_vcore_1.32 C, 3.0 V
     - 0.2909
     - 0.4504
     - 0.8601
     - 0.02977
     - 196.4
     - -2.3
     - -3.101
     - 7.329
     - 0
     - none
   * - ff_wcs, 85_vcore_1.32 C, 3.6 V
     - -0.1072
     - 0.4114
     - 0.7615
     - 0.005398
     - 173.4
     - 0.4999
     - -0.4901
     - 8.641
     - 5
     - lyapunov, ones_fraction
   * - ff_wcs, 85 C, 3.0 V
     - 0.2909
     - 0.4504
     - 0.8601
     - 0.02977
     - 196.4
     - -2.3
     - -3.101
     - 7.329
     - 0
     - none
   * - ff_wcs, 85 C, 3.6 V
     - -0.1072
     - 0.4114
     - 0.7615
     - 0.005398
     - 173.4
     - 0.4999
     - -0.4901
     - 8.641
     - 5
     - lyapunov, ones_fraction
   * - fs
     - 0.2813
     - 0.4671
     - 0.9045
     - 0.09272
     - 172.2
     - -5.3
     - -1.338
     - 7.674
     - 0
     - none
   * - fs, -40_vcore_1.08 C, 3.0 V
     - 0.3332
     - 0.4821
     - 0.9456
     - 0.1673
     - 154.1
     - 1.9
     - -1.87
     - 6.823
     - 0
     - none
   * - fs, -40_vcore_1.08 C, 3.6 V
     - 0.2862
     - 0.45
     - 0.8591
     - 0.1352
     - 125.2
     - -4.5
     - -0.8086
     - 7.712
     - 0
     - none
   * - fs, -40_vcore_1.32 C, 3.0 V
     - 0.2386
     - 0.4529
     - 0.8668
     - 0.03854
     - 154.2
     - 2.5
     - -1.884
     - 6.956
     - 20
     - none
   * - fs, -40_vcore_1.32 C, 3.6 V
     - 0.2809
     - 0.4503
     - 0.86
     - 0.1319
     - 125.1
     - -4.1
     - -0.8201
     - 7.85
     - 0
     - none
   * - fs, 85_vcore_1.08 C, 3.0 V
     - 0.3275
     - 0.4615
     - 0.8895
     - 0.05984
     - 220.9
     - -6.1
     - -4.24
     - 7.127
     - 0
     - none
   * - fs, 85_vcore_1.08 C, 3.6 V
     - -0.04785
     - 0.4
     - 0.7339
     - 0
     - 187.9
     - -11.5
     - -1.431
     - 8.358
     - 10
     - lyapunov, ones_fraction
   * - fs, 85_vcore_1.32 C, 3.0 V
     - 0.3286
     - 0.4623
     - 0.8917
     - 0.05922
     - 220.6
     - -5.9
     - -4.266
     - 7.31
     - 0
     - none
   * - fs, 85_vcore_1.32 C, 3.6 V
     - -0.04155
     - 0.4
     - 0.7339
     - 0
     - 187.6
     - -11.3
     - -1.435
     - 8.554
     - 10
     - lyapunov, ones_fraction
   * - fs, 85 C, 3.0 V
     - 0.328
     - 0.4621
     - 0.8911
     - 0.05956
     - 220.6
     - -6.1
     - -4.255
     - 7.232
     - 0
     - none
   * - fs, 85 C, 3.6 V
     - -0.04421
     - 0.4
     - 0.7339
     - 0
     - 187.6
     - -11.5
     - -1.43
     - 8.469
     - 10
     - lyapunov, ones_fraction
   * - sf
     - 0.284
     - 0.4654
     - 0.9
     - 0.08198
     - 175.7
     - -6.9
     - -0.8247
     - 7.35
     - 7
     - none
   * - sf, -40_vcore_1.08 C, 3.0 V
     - -1.11
     - 0.3333
     - 0.5823
     - 0
     - 157.8
     - 0.4999
     - -0.6662
     - 6.213
     - 3
     - lyapunov, ones_fraction
   * - sf, -40_vcore_1.08 C, 3.6 V
     - -0.4116
     - 0.3333
     - 0.5823
     - 0
     - 127.8
     - -6.3
     - 0.1415
     - 7.284
     - 3
     - lyapunov, ones_fraction
   * - sf, -40_vcore_1.32 C, 3.0 V
     - -1.279
     - 0.3333
     - 0.5823
     - 0
     - 157.8
     - 1.1
     - -0.6205
     - 6.366
     - 3
     - lyapunov, ones_fraction
   * - sf, -40_vcore_1.32 C, 3.6 V
     - -0.4057
     - 0.3333
     - 0.5823
     - 0
     - 127.5
     - -6.1
     - 0.1746
     - 7.458
     - 3
     - lyapunov, ones_fraction
   * - sf, 85_vcore_1.08 C, 3.0 V
     - 0.1866
     - 0.5
     - 0.9963
     - 0
     - 225.6
     - -7.5
     - -4.225
     - 6.553
     - 0
     - lyapunov
   * - sf, 85_vcore_1.08 C, 3.6 V
     - 0.3314
     - 0.4714
     - 0.9162
     - 0.04857
     - 192.6
     - -11.7
     - -1.418
     - 8.012
     - 0
     - none
   * - sf, 85_vcore_1.32 C, 3.0 V
     - 0.1875
     - 0.5
     - 0.9963
     - 0
     - 225.2
     - -7.3
     - -4.255
     - 6.792
     - 0
     - lyapunov
   * - sf, 85_vcore_1.32 C, 3.6 V
     - 0.3314
     - 0.4733
     - 0.9213
     - 0.04681
     - 192.2
     - -11.5
     - -1.419
     - 8.261
     - 0
     - none
   * - sf, 85 C, 3.0 V
     - 0.1874
     - 0.5
     - 0.9963
     - 0
     - 225.2
     - -7.5
     - -4.241
     - 6.696
     - 0
     - lyapunov
   * - sf, 85 C, 3.6 V
     - 0.3345
     - 0.472
     - 0.9179
     - 0.04803
     - 192.4
     - -11.5
     - -1.416
     - 8.161
     - 0
     - none
   * - ss_bcs
     - 0.3703
     - 0.4875
     - 0.9607
     - 0.1581
     - 188.7
     - -0.9001
     - -2.23
     - 6.657
     - 0
     - none
   * - ss_bcs, -40_vcore_1.08 C, 3.0 V
     - 0.3703
     - 0.4875
     - 0.9607
     - 0.1581
     - 188.7
     - -0.9001
     - -2.23
     - 6.657
     - 0
     - none
   * - ss_bcs, -40_vcore_1.08 C, 3.6 V
     - -0.3862
     - 0.3333
     - 0.5823
     - 0
     - 158.1
     - -7.5
     - -0.9148
     - 7.489
     - 3
     - lyapunov, ones_fraction
   * - ss_bcs, -40_vcore_1.32 C, 3.0 V
     - 0.3695
     - 0.4856
     - 0.9554
     - 0.15
     - 188.9
     - -0.3001
     - -2.227
     - 6.772
     - 0
     - none
   * - ss_bcs, -40_vcore_1.32 C, 3.6 V
     - -0.4146
     - 0.3333
     - 0.5823
     - 0
     - 157.9
     - -7.1
     - -0.8949
     - 7.609
     - 3
     - lyapunov, ones_fraction
   * - ss_bcs, 85_vcore_1.08 C, 3.0 V
     - 0.2137
     - 0.5
     - 0.9963
     - 0
     - 256.3
     - -5.7
     - -5.15
     - 6.662
     - 0
     - none
   * - ss_bcs, 85_vcore_1.08 C, 3.6 V
     - 0.3223
     - 0.4949
     - 0.9818
     - 0.05582
     - 216.2
     - -14.5
     - -2.263
     - 8.221
     - 0
     - none
   * - ss_bcs, 85_vcore_1.32 C, 3.0 V
     - 0.2133
     - 0.5
     - 0.9963
     - 0
     - 256
     - -5.3
     - -5.202
     - 6.902
     - 0
     - none
   * - ss_bcs, 85_vcore_1.32 C, 3.6 V
     - 0.319
     - 0.4954
     - 0.983
     - 0.05496
     - 215.7
     - -14.3
     - -2.264
     - 8.459
     - 0
     - none
   * - ss_bcs, 85 C, 3.0 V
     - 0.2137
     - 0.5
     - 0.9963
     - 0
     - 256.3
     - -5.7
     - -5.15
     - 6.662
     - 0
     - none
   * - ss_bcs, 85 C, 3.6 V
     - 0.3223
     - 0.4949
     - 0.9818
     - 0.05582
     - 216.2
     - -14.5
     - -2.263
     - 8.221
     - 0
     - none
   * - ss_cold_high
     - -1.388
     - 0.3333
     - 0.5823
     - 0
     - 127.4
     - 4.9
     - -0.6406
     - 7.248
     - 3
     - lyapunov, ones_fraction
   * - ss_cold_high, -40_vcore_1.08 C, 3.0 V
     - 0.3493
     - 0.493
     - 0.9762
     - 0.1775
     - 149.4
     - 10.1
     - -2.575
     - 6.487
     - 0
     - none
   * - ss_cold_high, -40_vcore_1.08 C, 3.6 V
     - -1.388
     - 0.3333
     - 0.5823
     - 0
     - 127.4
     - 4.9
     - -0.6406
     - 7.248
     - 3
     - lyapunov, ones_fraction
   * - ss_cold_high, -40_vcore_1.32 C, 3.0 V
     - 0.341
     - 0.4856
     - 0.9554
     - 0.1766
     - 149.8
     - 10.5
     - -2.556
     - 6.665
     - 0
     - none
   * - ss_cold_high, -40_vcore_1.32 C, 3.6 V
     - -1.278
     - 0.3333
     - 0.5823
     - 0
     - 127.3
     - 5.5
     - -0.6077
     - 7.451
     - 3
     - lyapunov, ones_fraction
   * - ss_cold_high, 85_vcore_1.08 C, 3.0 V
     - 0.3382
     - 0.5235
     - 0.9303
     - 0.04203
     - 230.9
     - 0.09995
     - -9.788
     - 6.598
     - 0
     - none
   * - ss_cold_high, 85_vcore_1.08 C, 3.6 V
     - 0.338
     - 0.4912
     - 0.9711
     - 0.1228
     - 200.5
     - 0.09996
     - -3.37
     - 7.714
     - 0
     - none
   * - ss_cold_high, 85_vcore_1.32 C, 3.0 V
     - 0.3368
     - 0.5245
     - 0.9275
     - 0.04123
     - 230.8
     - 0.6999
     - -9.848
     - 6.888
     - 0
     - none
   * - ss_cold_high, 85_vcore_1.32 C, 3.6 V
     - 0.3437
     - 0.491
     - 0.9706
     - 0.1165
     - 200.4
     - 0.6999
     - -3.348
     - 8.023
     - 0
     - none
   * - ss_cold_high, 85 C, 3.0 V
     - 0.3382
     - 0.5235
     - 0.9303
     - 0.04203
     - 230.9
     - 0.09995
     - -9.788
     - 6.598
     - 0
     - none
   * - ss_cold_high, 85 C, 3.6 V
     - 0.338
     - 0.4912
     - 0.9711
     - 0.1228
     - 200.5
     - 0.09996
     - -3.37
     - 7.714
     - 0
     - none
