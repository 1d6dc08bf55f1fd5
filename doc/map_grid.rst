DC map over the operating range
===============================

Each row is one sweep of the map bench at a process, analog supply and temperature, with typical passives and a 1.2 V core supply. Misses name the figures outside the project's rows (exponent at least 0.2, ones fraction 0.45 to 0.55, span at least 400 mV).

The figures below are from the schematic, made by ``make map_grid`` on commit b483ab3. This file is written by megrim/tables.py from that run's logs.

Bench map
---------

.. list-table::
   :header-rows: 1

   * - Where
     - lyapunov
     - ones_fraction
     - fold_span_mv
     - peak_height_mv
     - rise_slope
     - fall_slope_orbit
     - top_width_mv
     - orbit_margin_mv
     - vbrk_minus_peak_mv
     - peak_per_vdda
     - Misses
   * - grid_ff, -40.0 C, 3.0 V
     - -0.4699
     - 0.6667
     - 507
     - 596.1
     - 0.7691
     - -2.513
     - 149
     - 147.2
     - -22.91
     - 0.2808
     - lyapunov, ones_fraction
   * - grid_ff, -40.0 C, 3.3 V
     - -0.7409
     - 0.6667
     - 512
     - 606
     - 0.7645
     - -2.572
     - 157
     - 142.5
     - -25.62
     - 0.2684
     - lyapunov, ones_fraction
   * - grid_ff, -40.0 C, 3.6 V
     - -0.5121
     - 0.6667
     - 514
     - 614.7
     - 0.7589
     - -2.617
     - 163
     - 138.3
     - -28.69
     - 0.2604
     - lyapunov, ones_fraction
   * - grid_ff, 27.0 C, 3.0 V
     - 0.3447
     - 0.6202
     - 475
     - 540.1
     - 0.7064
     - -2.395
     - 177
     - 272.1
     - 7.135
     - 0.2863
     - ones_fraction
   * - grid_ff, 27.0 C, 3.3 V
     - 0.3671
     - 0.6313
     - 480
     - 549.6
     - 0.7023
     - -2.467
     - 185
     - 261.6
     - 6.183
     - 0.2743
     - ones_fraction
   * - grid_ff, 27.0 C, 3.6 V
     - 0.3908
     - 0.6429
     - 484
     - 559.1
     - 0.6979
     - -2.522
     - 192
     - 250
     - 5.697
     - 0.2664
     - ones_fraction
   * - grid_ff, 85.0 C, 3.0 V
     - 0.2682
     - 0.6534
     - 434
     - 481.6
     - 0.6099
     - -2.233
     - 206
     - 401
     - 24.23
     - 0.2916
     - ones_fraction
   * - grid_ff, 85.0 C, 3.3 V
     - 0.3305
     - 0.669
     - 443
     - 491.7
     - 0.611
     - -2.308
     - 213
     - 389.8
     - 24.92
     - 0.28
     - ones_fraction
   * - grid_ff, 85.0 C, 3.6 V
     - 0.3491
     - 0.6905
     - 449
     - 500.9
     - 0.6112
     - -2.37
     - 220
     - 375.8
     - 25.05
     - 0.2724
     - ones_fraction
   * - grid_fs, -40.0 C, 3.0 V
     - 0.3669
     - 0.6567
     - 546
     - 691.2
     - 0.7797
     - -2.37
     - 148
     - 88.93
     - -25.63
     - 0.2963
     - ones_fraction
   * - grid_fs, -40.0 C, 3.3 V
     - -0.1992
     - 0.6667
     - 553
     - 701.7
     - 0.7757
     - -2.429
     - 157
     - 84.95
     - -28.82
     - 0.2762
     - lyapunov, ones_fraction
   * - grid_fs, -40.0 C, 3.6 V
     - -0.7147
     - 0.6667
     - 556
     - 711.4
     - 0.7708
     - -2.471
     - 164
     - 81.69
     - -31.47
     - 0.2658
     - lyapunov, ones_fraction
   * - grid_fs, 27.0 C, 3.0 V
     - 0.3421
     - 0.6162
     - 515
     - 633.3
     - 0.7342
     - -2.335
     - 177
     - 173.1
     - 2.956
     - 0.3015
     - ones_fraction
   * - grid_fs, 27.0 C, 3.3 V
     - 0.3963
     - 0.6562
     - 522
     - 645.5
     - 0.7316
     - -2.396
     - 185
     - 163.3
     - 3.778
     - 0.282
     - ones_fraction
   * - grid_fs, 27.0 C, 3.6 V
     - 0.3705
     - 0.6245
     - 526
     - 654.9
     - 0.7262
     - -2.443
     - 193
     - 155.2
     - 2.871
     - 0.2718
     - ones_fraction
   * - grid_fs, 85.0 C, 3.0 V
     - 0.3253
     - 0.6675
     - 474
     - 574.3
     - 0.6615
     - -2.213
     - 206
     - 294
     - 20.21
     - 0.3058
     - ones_fraction
   * - grid_fs, 85.0 C, 3.3 V
     - 0.04346
     - 0.6072
     - 485
     - 585.9
     - 0.6613
     - -2.288
     - 214
     - 278.1
     - 21.65
     - 0.2877
     - lyapunov, ones_fraction
   * - grid_fs, 85.0 C, 3.6 V
     - 0.3368
     - 0.6473
     - 491
     - 596.1
     - 0.6581
     - -2.345
     - 222
     - 262.6
     - 22.44
     - 0.2779
     - ones_fraction
   * - grid_sf, -40.0 C, 3.0 V
     - 0.3881
     - 0.6594
     - 549
     - 620.4
     - 0.7745
     - -2.447
     - 145
     - 196.1
     - -24.54
     - 0.3045
     - ones_fraction
   * - grid_sf, -40.0 C, 3.3 V
     - -0.8079
     - 0.6667
     - 562
     - 630.9
     - 0.7726
     - -2.536
     - 153
     - 188.7
     - -27.95
     - 0.2813
     - lyapunov, ones_fraction
   * - grid_sf, -40.0 C, 3.6 V
     - -0.3448
     - 0.6667
     - 569
     - 641.1
     - 0.7694
     - -2.6
     - 161
     - 179.9
     - -30.3
     - 0.2701
     - lyapunov, ones_fraction
   * - grid_sf, 27.0 C, 3.0 V
     - 0.3127
     - 0.6468
     - 521
     - 562.6
     - 0.7108
     - -2.306
     - 174
     - 346.3
     - 3.255
     - 0.3091
     - ones_fraction
   * - grid_sf, 27.0 C, 3.3 V
     - 0.3502
     - 0.6227
     - 535
     - 574.6
     - 0.711
     - -2.396
     - 182
     - 331.7
     - 3.972
     - 0.287
     - ones_fraction
   * - grid_sf, 27.0 C, 3.6 V
     - 0.3998
     - 0.6535
     - 541
     - 584.6
     - 0.7079
     - -2.465
     - 190
     - 318.6
     - 3.462
     - 0.2762
     - ones_fraction
   * - grid_sf, 85.0 C, 3.0 V
     - 0.2144
     - 0.6111
     - 479
     - 503.5
     - 0.6139
     - -2.142
     - 203
     - 480.6
     - 19.91
     - 0.3128
     - ones_fraction
   * - grid_sf, 85.0 C, 3.3 V
     - 0.3322
     - 0.686
     - 496
     - 515
     - 0.6183
     - -2.235
     - 211
     - 467.3
     - 21.23
     - 0.2928
     - ones_fraction
   * - grid_sf, 85.0 C, 3.6 V
     - 0.3356
     - 0.6622
     - 505
     - 525.6
     - 0.6192
     - -2.303
     - 218
     - 453.2
     - 22.47
     - 0.2823
     - ones_fraction
   * - grid_ss, -40.0 C, 3.0 V
     - 0.3878
     - 0.6561
     - 564
     - 713.5
     - 0.7831
     - -2.33
     - 146
     - 116.5
     - -27.36
     - 0.3499
     - ones_fraction
   * - grid_ss, -40.0 C, 3.3 V
     - -0.2795
     - 0.6667
     - 599
     - 726
     - 0.7844
     - -2.425
     - 152
     - 107.7
     - -30.93
     - 0.2934
     - lyapunov, ones_fraction
   * - grid_ss, -40.0 C, 3.6 V
     - -1.014
     - 0.6667
     - 608
     - 737.1
     - 0.7819
     - -2.487
     - 161
     - 99.82
     - -33.35
     - 0.2765
     - lyapunov, ones_fraction
   * - grid_ss, 27.0 C, 3.0 V
     - 0.3445
     - 0.6548
     - 539
     - 655.8
     - 0.7354
     - -2.248
     - 177
     - 243.9
     - 0.09964
     - 0.3467
     - ones_fraction
   * - grid_ss, 27.0 C, 3.3 V
     - 0.3706
     - 0.6377
     - 573
     - 668.8
     - 0.7396
     - -2.358
     - 181
     - 216.4
     - 0.4616
     - 0.2991
     - ones_fraction
   * - grid_ss, 27.0 C, 3.6 V
     - 0.3826
     - 0.6316
     - 582
     - 679.6
     - 0.7373
     - -2.426
     - 191
     - 200.7
     - 0.1133
     - 0.2825
     - ones_fraction
   * - grid_ss, 85.0 C, 3.0 V
     - 0.309
     - 0.6844
     - 498
     - 595.2
     - 0.6595
     - -2.11
     - 206
     - 380.3
     - 15.7
     - 0.3433
     - ones_fraction
   * - grid_ss, 85.0 C, 3.3 V
     - 0.3602
     - 0.6959
     - 535
     - 608.4
     - 0.6681
     - -2.223
     - 211
     - 352.1
     - 17.73
     - 0.3042
     - ones_fraction
   * - grid_ss, 85.0 C, 3.6 V
     - 0.3191
     - 0.6646
     - 546
     - 619.8
     - 0.6679
     - -2.295
     - 219
     - 331.9
     - 19.16
     - 0.2886
     - ones_fraction
   * - grid_tt, -40.0 C, 3.0 V
     - 0.3545
     - 0.6627
     - 549
     - 655.9
     - 0.7792
     - -2.431
     - 146
     - 129.9
     - -25.19
     - 0.3005
     - ones_fraction
   * - grid_tt, -40.0 C, 3.3 V
     - -1.721
     - 0.6667
     - 559
     - 666.4
     - 0.7764
     - -2.504
     - 155
     - 123.2
     - -28.47
     - 0.2788
     - lyapunov, ones_fraction
   * - grid_tt, -40.0 C, 3.6 V
     - -0.6061
     - 0.6667
     - 563
     - 676.8
     - 0.7725
     - -2.554
     - 163
     - 117.2
     - -30.45
     - 0.268
     - lyapunov, ones_fraction
   * - grid_tt, 27.0 C, 3.0 V
     - 0.341
     - 0.6244
     - 519
     - 598.5
     - 0.7254
     - -2.334
     - 176
     - 253.4
     - 3.504
     - 0.3054
     - ones_fraction
   * - grid_tt, 27.0 C, 3.3 V
     - 0.3713
     - 0.6446
     - 529
     - 609.6
     - 0.7239
     - -2.415
     - 184
     - 238.9
     - 3.293
     - 0.2846
     - ones_fraction
   * - grid_tt, 27.0 C, 3.6 V
     - 0.3773
     - 0.6256
     - 534
     - 619.9
     - 0.7202
     - -2.474
     - 191
     - 226.7
     - 3.111
     - 0.2741
     - ones_fraction
   * - grid_tt, 85.0 C, 3.0 V
     - 0.3373
     - 0.6953
     - 478
     - 539
     - 0.6402
     - -2.183
     - 204
     - 386.7
     - 19.97
     - 0.3094
     - ones_fraction
   * - grid_tt, 85.0 C, 3.3 V
     - 0.3401
     - 0.6693
     - 491
     - 550.5
     - 0.6421
     - -2.269
     - 212
     - 371
     - 21.37
     - 0.2903
     - ones_fraction
   * - grid_tt, 85.0 C, 3.6 V
     - 0.08561
     - 0.6247
     - 498
     - 561.5
     - 0.6412
     - -2.331
     - 220
     - 355.1
     - 22.91
     - 0.2802
     - lyapunov, ones_fraction
