DC map over the operating range
===============================

Each row is one sweep of the map bench at a process, analog supply and temperature, with typical passives and a 1.2 V core supply. Misses name the figures outside the project's rows (exponent at least 0.2, ones fraction 0.45 to 0.55, span at least 400 mV).

The figures below are from the schematic, made by ``make map_grid`` on commit 03c0679 with uncommitted changes. This file is written by megrim/tables.py from that run's logs.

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
     - -71.36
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
     - -72.98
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
     - -75.35
     - 0.2604
     - lyapunov, ones_fraction
   * - grid_ff, 27.0 C, 3.0 V
     - 0.3445
     - 0.6368
     - 475
     - 540.1
     - 0.7064
     - -2.395
     - 177
     - 272.1
     - -35.76
     - 0.2863
     - ones_fraction
   * - grid_ff, 27.0 C, 3.3 V
     - 0.3678
     - 0.6474
     - 480
     - 549.6
     - 0.7023
     - -2.467
     - 185
     - 261.6
     - -35.75
     - 0.2743
     - ones_fraction
   * - grid_ff, 27.0 C, 3.6 V
     - 0.3908
     - 0.6578
     - 484
     - 559.1
     - 0.6979
     - -2.522
     - 192
     - 250
     - -35.58
     - 0.2664
     - ones_fraction
   * - grid_ff, 85.0 C, 3.0 V
     - 0.2683
     - 0.678
     - 434
     - 481.6
     - 0.6099
     - -2.233
     - 206
     - 401
     - -17.34
     - 0.2916
     - ones_fraction
   * - grid_ff, 85.0 C, 3.3 V
     - 0.331
     - 0.6888
     - 443
     - 491.7
     - 0.611
     - -2.308
     - 213
     - 389.8
     - -15.73
     - 0.28
     - ones_fraction
   * - grid_ff, 85.0 C, 3.6 V
     - 0.3486
     - 0.7084
     - 449
     - 500.9
     - 0.6112
     - -2.37
     - 220
     - 375.8
     - -14.97
     - 0.2724
     - ones_fraction
   * - grid_fs, -40.0 C, 3.0 V
     - 0.3666
     - 0.67
     - 546
     - 691.2
     - 0.7797
     - -2.37
     - 148
     - 88.93
     - -75.78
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
     - -77.46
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
     - -79.16
     - 0.2658
     - lyapunov, ones_fraction
   * - grid_fs, 27.0 C, 3.0 V
     - 0.3421
     - 0.6287
     - 515
     - 633.3
     - 0.7342
     - -2.335
     - 177
     - 173.1
     - -41.41
     - 0.3015
     - ones_fraction
   * - grid_fs, 27.0 C, 3.3 V
     - 0.3962
     - 0.6698
     - 522
     - 645.5
     - 0.7316
     - -2.396
     - 185
     - 163.3
     - -39.29
     - 0.282
     - ones_fraction
   * - grid_fs, 27.0 C, 3.6 V
     - 0.3706
     - 0.6361
     - 526
     - 654.9
     - 0.7262
     - -2.443
     - 193
     - 155.2
     - -39.35
     - 0.2718
     - ones_fraction
   * - grid_fs, 85.0 C, 3.0 V
     - 0.3247
     - 0.6887
     - 474
     - 574.3
     - 0.6615
     - -2.213
     - 206
     - 294
     - -22.75
     - 0.3058
     - ones_fraction
   * - grid_fs, 85.0 C, 3.3 V
     - 0.04343
     - 0.6929
     - 485
     - 585.9
     - 0.6613
     - -2.288
     - 214
     - 278.1
     - -20.1
     - 0.2877
     - lyapunov, ones_fraction
   * - grid_fs, 85.0 C, 3.6 V
     - 0.3371
     - 0.6632
     - 491
     - 596.1
     - 0.6581
     - -2.345
     - 222
     - 262.6
     - -18.51
     - 0.2779
     - ones_fraction
   * - grid_sf, -40.0 C, 3.0 V
     - 0.3869
     - 0.6738
     - 549
     - 620.4
     - 0.7745
     - -2.447
     - 145
     - 196.1
     - -75.22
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
     - -76.99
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
     - -78.31
     - 0.2701
     - lyapunov, ones_fraction
   * - grid_sf, 27.0 C, 3.0 V
     - 0.3128
     - 0.6795
     - 521
     - 562.6
     - 0.7108
     - -2.306
     - 174
     - 346.3
     - -41.59
     - 0.3091
     - ones_fraction
   * - grid_sf, 27.0 C, 3.3 V
     - 0.3499
     - 0.6378
     - 535
     - 574.6
     - 0.711
     - -2.396
     - 182
     - 331.7
     - -39.49
     - 0.287
     - ones_fraction
   * - grid_sf, 27.0 C, 3.6 V
     - 0.3999
     - 0.6691
     - 541
     - 584.6
     - 0.7079
     - -2.465
     - 190
     - 318.6
     - -39.09
     - 0.2762
     - ones_fraction
   * - grid_sf, 85.0 C, 3.0 V
     - 0.2146
     - 0.6296
     - 479
     - 503.5
     - 0.6139
     - -2.142
     - 203
     - 480.6
     - -23.55
     - 0.3128
     - ones_fraction
   * - grid_sf, 85.0 C, 3.3 V
     - 0.3325
     - 0.7076
     - 496
     - 515
     - 0.6183
     - -2.235
     - 211
     - 467.3
     - -20.94
     - 0.2928
     - ones_fraction
   * - grid_sf, 85.0 C, 3.6 V
     - 0.3359
     - 0.6785
     - 505
     - 525.6
     - 0.6192
     - -2.303
     - 218
     - 453.2
     - -18.84
     - 0.2823
     - ones_fraction
   * - grid_ss, -40.0 C, 3.0 V
     - 0.3887
     - 0.672
     - 564
     - 713.5
     - 0.7831
     - -2.33
     - 146
     - 116.5
     - -80.1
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
     - -81.63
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
     - -82.63
     - 0.2765
     - lyapunov, ones_fraction
   * - grid_ss, 27.0 C, 3.0 V
     - 0.345
     - 0.6735
     - 539
     - 655.8
     - 0.7354
     - -2.248
     - 177
     - 243.9
     - -46.66
     - 0.3467
     - ones_fraction
   * - grid_ss, 27.0 C, 3.3 V
     - 0.3712
     - 0.6529
     - 573
     - 668.8
     - 0.7396
     - -2.358
     - 181
     - 216.4
     - -44.42
     - 0.2991
     - ones_fraction
   * - grid_ss, 27.0 C, 3.6 V
     - 0.3829
     - 0.6438
     - 582
     - 679.6
     - 0.7373
     - -2.426
     - 191
     - 200.7
     - -43.57
     - 0.2825
     - ones_fraction
   * - grid_ss, 85.0 C, 3.0 V
     - 0.3085
     - 0.7048
     - 498
     - 595.2
     - 0.6595
     - -2.11
     - 206
     - 380.3
     - -29.6
     - 0.3433
     - ones_fraction
   * - grid_ss, 85.0 C, 3.3 V
     - 0.3601
     - 0.7107
     - 535
     - 608.4
     - 0.6681
     - -2.223
     - 211
     - 352.1
     - -25.79
     - 0.3042
     - ones_fraction
   * - grid_ss, 85.0 C, 3.6 V
     - 0.3191
     - 0.6867
     - 546
     - 619.8
     - 0.6679
     - -2.295
     - 219
     - 331.9
     - -23.24
     - 0.2886
     - ones_fraction
   * - grid_tt, -40.0 C, 3.0 V
     - 0.3555
     - 0.6741
     - 549
     - 655.9
     - 0.7792
     - -2.431
     - 146
     - 129.9
     - -75.6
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
     - -77.31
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
     - -78.3
     - 0.268
     - lyapunov, ones_fraction
   * - grid_tt, 27.0 C, 3.0 V
     - 0.3411
     - 0.6409
     - 519
     - 598.5
     - 0.7254
     - -2.334
     - 176
     - 253.4
     - -41.1
     - 0.3054
     - ones_fraction
   * - grid_tt, 27.0 C, 3.3 V
     - 0.3714
     - 0.6624
     - 529
     - 609.6
     - 0.7239
     - -2.415
     - 184
     - 238.9
     - -39.97
     - 0.2846
     - ones_fraction
   * - grid_tt, 27.0 C, 3.6 V
     - 0.3768
     - 0.6381
     - 534
     - 619.9
     - 0.7202
     - -2.474
     - 191
     - 226.7
     - -39.27
     - 0.2741
     - ones_fraction
   * - grid_tt, 85.0 C, 3.0 V
     - 0.3372
     - 0.7154
     - 478
     - 539
     - 0.6402
     - -2.183
     - 204
     - 386.7
     - -23.24
     - 0.3094
     - ones_fraction
   * - grid_tt, 85.0 C, 3.3 V
     - 0.3403
     - 0.6855
     - 491
     - 550.5
     - 0.6421
     - -2.269
     - 212
     - 371
     - -20.59
     - 0.2903
     - ones_fraction
   * - grid_tt, 85.0 C, 3.6 V
     - 0.08541
     - 0.6973
     - 498
     - 561.5
     - 0.6412
     - -2.331
     - 220
     - 355.1
     - -18.21
     - 0.2802
     - lyapunov, ones_fraction
