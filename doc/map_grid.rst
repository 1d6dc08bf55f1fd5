DC map over the operating range
===============================

Each row is one sweep of the map bench at a process, analog supply and temperature, with typical passives and a 1.2 V core supply. Misses name the figures outside the project's rows (exponent at least 0.2, ones fraction 0.45 to 0.55, span at least 400 mV).

The figures below are from transistors, with the loop core extracted from its drawing and every other block from its schematic, made by ``make map_grid`` on commit 2cdc318. This file is written by megrim/tables.py from that run's logs.

Bench map
---------

.. list-table::
   :header-rows: 1

   * - Where
     - lyapunov
     - ones_fraction
     - fold_span_mv
     - peak_height_mv
     - top_width_mv
     - rise_slope
     - fall_slope_orbit
     - fold_product
     - fall_slope_image
     - third_below_peak_widths
     - m1_margin_min_mv
     - m3_margin_min_mv
     - m5_margin_min_mv
     - orbit_margin_mv
     - vbrk_minus_peak_mv
     - peak_per_vdda
     - Misses
   * - grid_ff, -40.0 C, 3.0 V
     - -0.9329
     - 0.6667
     - 480
     - 596.2
     - 149
     - 0.7726
     - -2.52
     - 1.174
     - -0.5522
     - -0.03888
     - -40.13
     - 265.4
     - -16.9
     - 103.2
     - -7.92
     - 0.2616
     - lyapunov, ones_fraction
   * - grid_ff, -40.0 C, 3.3 V
     - -0.9492
     - 0.3333
     - 483
     - 604.6
     - 155
     - 0.7658
     - -2.562
     - 1.196
     - -0.5395
     - 0.05152
     - -64.36
     - 481.4
     - 15.75
     - 103.8
     - -5.428
     - 0.2527
     - lyapunov, ones_fraction
   * - grid_ff, -40.0 C, 3.6 V
     - -0.7387
     - 0.3333
     - 486
     - 612.8
     - 160
     - 0.7588
     - -2.592
     - 1.208
     - -0.5696
     - 0.1016
     - -82.33
     - 700.3
     - 53.09
     - 104.2
     - -3.499
     - 0.2471
     - lyapunov, ones_fraction
   * - grid_ff, 27.0 C, 3.0 V
     - 0.3459
     - 0.6288
     - 456
     - 535.5
     - 178
     - 0.7045
     - -2.413
     - 0.9951
     - -1.542
     - -0.5857
     - 136.7
     - 256.9
     - 140.3
     - 244.6
     - -0.6958
     - 0.2758
     - ones_fraction
   * - grid_ff, 27.0 C, 3.3 V
     - 0.3565
     - 0.6358
     - 461
     - 545.1
     - 183
     - 0.699
     - -2.467
     - 1.025
     - -1.401
     - -0.4875
     - 105.6
     - 467.2
     - 170.7
     - 237.9
     - 2.817
     - 0.2657
     - ones_fraction
   * - grid_ff, 27.0 C, 3.6 V
     - 0.3875
     - 0.6583
     - 464
     - 553.1
     - 188
     - 0.6926
     - -2.513
     - 1.048
     - -1.311
     - -0.411
     - 81.76
     - 680.8
     - 205.8
     - 229.3
     - 4.483
     - 0.2593
     - ones_fraction
   * - grid_ff, 85.0 C, 3.0 V
     - 0.004862
     - 0.696
     - 418
     - 474.4
     - 206
     - 0.5997
     - -2.231
     - 0.7381
     - -2.064
     - -1.006
     - 325.1
     - 268.1
     - 305
     - 391.4
     - 7.151
     - 0.2856
     - lyapunov, ones_fraction
   * - grid_ff, 85.0 C, 3.3 V
     - 0.3331
     - 0.6886
     - 427
     - 483.9
     - 212
     - 0.6009
     - -2.297
     - 0.7791
     - -2.054
     - -0.9063
     - 298.6
     - 474.1
     - 340.2
     - 381.5
     - 10.45
     - 0.2752
     - ones_fraction
   * - grid_ff, 85.0 C, 3.6 V
     - 0.3268
     - 0.6586
     - 433
     - 492.7
     - 217
     - 0.6017
     - -2.351
     - 0.8127
     - -1.979
     - -0.827
     - 274.6
     - 683.6
     - 376.8
     - 369
     - 12.83
     - 0.2685
     - ones_fraction
   * - grid_fs, -40.0 C, 3.0 V
     - 0.3768
     - 0.6623
     - 517
     - 693.7
     - 148
     - 0.7828
     - -2.344
     - 1.052
     - -0.3053
     - -0.4678
     - -111.4
     - 135.4
     - -74.47
     - 63.81
     - -10.33
     - 0.2736
     - ones_fraction
   * - grid_fs, -40.0 C, 3.3 V
     - 0.2875
     - 0.6496
     - 524
     - 702.9
     - 156
     - 0.7767
     - -2.39
     - 1.08
     - -0.3045
     - -0.3238
     - -140.2
     - 348
     - -46.55
     - 63.01
     - -6.978
     - 0.2584
     - ones_fraction
   * - grid_fs, -40.0 C, 3.6 V
     - -0.2348
     - 0.6667
     - 526
     - 711.6
     - 161
     - 0.7702
     - -2.423
     - 1.096
     - -0.308
     - -0.241
     - -162
     - 565
     - -13.08
     - 62.66
     - -4.535
     - 0.251
     - lyapunov, ones_fraction
   * - grid_fs, 27.0 C, 3.0 V
     - 0.3459
     - 0.628
     - 498
     - 632.1
     - 178
     - 0.7341
     - -2.329
     - 0.9757
     - -0.8295
     - -0.6694
     - 1.503
     - 128.6
     - 26.4
     - 152.2
     - -3.037
     - 0.2891
     - ones_fraction
   * - grid_fs, 27.0 C, 3.3 V
     - 0.3569
     - 0.6332
     - 503
     - 641.8
     - 185
     - 0.7285
     - -2.381
     - 1.006
     - -0.8256
     - -0.5466
     - -28.55
     - 335.1
     - 57.92
     - 147.4
     - 0.6816
     - 0.2722
     - ones_fraction
   * - grid_fs, 27.0 C, 3.6 V
     - 0.3899
     - 0.6597
     - 506
     - 650.5
     - 191
     - 0.7217
     - -2.418
     - 1.024
     - -0.7626
     - -0.4713
     - -51.43
     - 546.5
     - 94.05
     - 142.6
     - 3.081
     - 0.2639
     - ones_fraction
   * - grid_fs, 85.0 C, 3.0 V
     - 0.3326
     - 0.6923
     - 458
     - 568.9
     - 206
     - 0.6537
     - -2.205
     - 0.7875
     - -1.64
     - -1.026
     - 176.1
     - 140.6
     - 177.4
     - 284.9
     - 3.791
     - 0.2987
     - ones_fraction
   * - grid_fs, 85.0 C, 3.3 V
     - 0.3487
     - 0.6946
     - 468
     - 579.5
     - 213
     - 0.6518
     - -2.27
     - 0.828
     - -1.514
     - -0.902
     - 138.8
     - 342.7
     - 205.4
     - 272
     - 8.274
     - 0.2822
     - ones_fraction
   * - grid_fs, 85.0 C, 3.6 V
     - 0.118
     - 0.659
     - 475
     - 589.2
     - 219
     - 0.6478
     - -2.319
     - 0.8547
     - -1.468
     - -0.8184
     - 111.2
     - 549.8
     - 239.4
     - 258.6
     - 11.49
     - 0.2735
     - lyapunov, ones_fraction
   * - grid_sf, -40.0 C, 3.0 V
     - -1.786
     - 0.6667
     - 522
     - 622.1
     - 146
     - 0.7841
     - -2.504
     - 1.179
     - -0.811
     - 0.0006844
     - 77.14
     - 102.7
     - -31.49
     - 132.2
     - -12.28
     - 0.2805
     - lyapunov, ones_fraction
   * - grid_sf, -40.0 C, 3.3 V
     - -0.4812
     - 0.3333
     - 533
     - 631
     - 153
     - 0.7794
     - -2.571
     - 1.224
     - -0.7487
     - 0.1851
     - 36.12
     - 313.2
     - -10.74
     - 129.4
     - -8.997
     - 0.2624
     - lyapunov, ones_fraction
   * - grid_sf, -40.0 C, 3.6 V
     - -0.3618
     - 0.3333
     - 539
     - 639.8
     - 158
     - 0.7742
     - -2.617
     - 1.252
     - -0.7765
     - 0.2933
     - 5.116
     - 528.7
     - 16.87
     - 126.9
     - -6.25
     - 0.2545
     - lyapunov, ones_fraction
   * - grid_sf, 27.0 C, 3.0 V
     - 0.3306
     - 0.618
     - 505
     - 561
     - 175
     - 0.7153
     - -2.342
     - 0.9602
     - -1.945
     - -0.7066
     - 293.5
     - 97.33
     - 154.8
     - 309.4
     - -4.965
     - 0.2965
     - ones_fraction
   * - grid_sf, 27.0 C, 3.3 V
     - 0.3121
     - 0.6262
     - 516
     - 570.5
     - 181
     - 0.7121
     - -2.421
     - 1.012
     - -1.899
     - -0.5337
     - 247.6
     - 301.5
     - 175.6
     - 299.3
     - -1.187
     - 0.2767
     - ones_fraction
   * - grid_sf, 27.0 C, 3.6 V
     - 0.3988
     - 0.6517
     - 521
     - 579.5
     - 187
     - 0.7071
     - -2.478
     - 1.045
     - -1.842
     - -0.4223
     - 215.8
     - 511.3
     - 205.3
     - 290.4
     - 1.646
     - 0.2677
     - ones_fraction
   * - grid_sf, 85.0 C, 3.0 V
     - 0.1994
     - 0.6255
     - 465
     - 498.5
     - 204
     - 0.6079
     - -2.148
     - 0.6979
     - -2.045
     - -1.14
     - 489.8
     - 110.2
     - 325.3
     - 467.4
     - 2.167
     - 0.3057
     - lyapunov, ones_fraction
   * - grid_sf, 85.0 C, 3.3 V
     - 0.2713
     - 0.6513
     - 479
     - 507.9
     - 210
     - 0.6105
     - -2.236
     - 0.7542
     - -2.081
     - -0.9985
     - 452.7
     - 310.1
     - 354
     - 456
     - 5.68
     - 0.2869
     - ones_fraction
   * - grid_sf, 85.0 C, 3.6 V
     - 0.3308
     - 0.688
     - 488
     - 517.9
     - 216
     - 0.6112
     - -2.296
     - 0.7919
     - -2.087
     - -0.9018
     - 424.4
     - 515.5
     - 388.2
     - 443.3
     - 9.402
     - 0.2776
     - ones_fraction
   * - grid_ss, -40.0 C, 3.0 V
     - 0.3636
     - 0.6557
     - 549
     - 718.4
     - 147
     - 0.7922
     - -2.34
     - 1.061
     - -0.4854
     - -0.4388
     - 0.08403
     - -18.34
     - -94.51
     - 77.63
     - -16.56
     - 0.3175
     - ones_fraction
   * - grid_ss, -40.0 C, 3.3 V
     - -0.4336
     - 0.6667
     - 568
     - 729.4
     - 152
     - 0.7899
     - -2.41
     - 1.114
     - -0.4145
     - -0.1737
     - -53.46
     - 183.5
     - -81.56
     - 75.61
     - -10.75
     - 0.2712
     - lyapunov, ones_fraction
   * - grid_ss, -40.0 C, 3.6 V
     - -1.432
     - 0.6667
     - 577
     - 738.3
     - 159
     - 0.785
     - -2.461
     - 1.147
     - -0.3949
     - -0.018
     - -87.98
     - 396.3
     - -58.6
     - 71.87
     - -7.863
     - 0.2589
     - lyapunov, ones_fraction
   * - grid_ss, 27.0 C, 3.0 V
     - 0.3338
     - 0.6189
     - 533
     - 655.3
     - 178
     - 0.741
     - -2.277
     - 0.9464
     - -1.246
     - -0.7816
     - 155.7
     - -21.94
     - 35.07
     - 206.9
     - -10.07
     - 0.3303
     - ones_fraction
   * - grid_ss, 27.0 C, 3.3 V
     - 0.3714
     - 0.6508
     - 555
     - 666.8
     - 181
     - 0.7416
     - -2.367
     - 1.014
     - -1.174
     - -0.5376
     - 94.45
     - 173.7
     - 46.11
     - 188.2
     - -3.975
     - 0.2869
     - ones_fraction
   * - grid_ss, 27.0 C, 3.6 V
     - 0.3842
     - 0.6383
     - 562
     - 676.2
     - 188
     - 0.7371
     - -2.422
     - 1.048
     - -1.114
     - -0.4017
     - 56.85
     - 380.3
     - 71.93
     - 178.9
     - -0.6909
     - 0.2729
     - ones_fraction
   * - grid_ss, 85.0 C, 3.0 V
     - 0.2948
     - 0.6952
     - 490
     - 591.5
     - 206
     - 0.6574
     - -2.116
     - 0.7339
     - -1.999
     - -1.195
     - 353
     - -9.041
     - 204
     - 364.3
     - -3.193
     - 0.3338
     - ones_fraction
   * - grid_ss, 85.0 C, 3.3 V
     - 0.3423
     - 0.6796
     - 519
     - 603.1
     - 211
     - 0.663
     - -2.219
     - 0.8079
     - -1.915
     - -0.9872
     - 291.4
     - 183.2
     - 216.2
     - 340.7
     - 2.673
     - 0.2972
     - ones_fraction
   * - grid_ss, 85.0 C, 3.6 V
     - 0.0419
     - 0.6445
     - 529
     - 613.6
     - 217
     - 0.6611
     - -2.282
     - 0.8477
     - -1.864
     - -0.8659
     - 256
     - 385.3
     - 245
     - 323.8
     - 6.895
     - 0.2832
     - lyapunov, ones_fraction
   * - grid_tt, -40.0 C, 3.0 V
     - -0.323
     - 0.6667
     - 520
     - 657.9
     - 147
     - 0.7848
     - -2.436
     - 1.127
     - -0.507
     - -0.1743
     - -28.61
     - 118.4
     - -62.07
     - 89.69
     - -11.41
     - 0.2771
     - lyapunov, ones_fraction
   * - grid_tt, -40.0 C, 3.3 V
     - -1.361
     - 0.6667
     - 529
     - 667
     - 154
     - 0.7795
     - -2.491
     - 1.162
     - -0.4617
     - -0.01288
     - -64.7
     - 330
     - -38.47
     - 87.19
     - -8.076
     - 0.2604
     - lyapunov, ones_fraction
   * - grid_tt, -40.0 C, 3.6 V
     - -0.8798
     - 0.3333
     - 534
     - 676.3
     - 159
     - 0.774
     - -2.53
     - 1.184
     - -0.456
     - 0.07807
     - -91.67
     - 546.2
     - -8.292
     - 85.71
     - -4.952
     - 0.2529
     - lyapunov, ones_fraction
   * - grid_tt, 27.0 C, 3.0 V
     - 0.3498
     - 0.6284
     - 502
     - 596.6
     - 176
     - 0.7276
     - -2.353
     - 0.9847
     - -1.399
     - -0.6407
     - 136
     - 112.4
     - 81.08
     - 222
     - -4.095
     - 0.2929
     - ones_fraction
   * - grid_tt, 27.0 C, 3.3 V
     - 0.386
     - 0.6481
     - 510
     - 606.2
     - 183
     - 0.7234
     - -2.42
     - 1.027
     - -1.325
     - -0.4861
     - 95.11
     - 317.7
     - 105.3
     - 213.2
     - -0.325
     - 0.2745
     - ones_fraction
   * - grid_tt, 27.0 C, 3.6 V
     - 0.3827
     - 0.6449
     - 515
     - 615.6
     - 189
     - 0.718
     - -2.466
     - 1.052
     - -1.213
     - -0.3927
     - 68.14
     - 528.3
     - 138.2
     - 205.5
     - 2.823
     - 0.2659
     - ones_fraction
   * - grid_tt, 85.0 C, 3.0 V
     - 0.2866
     - 0.6657
     - 462
     - 533.7
     - 206
     - 0.6334
     - -2.184
     - 0.7497
     - -2.013
     - -1.07
     - 330.9
     - 124.8
     - 249.3
     - 374.6
     - 2.896
     - 0.3023
     - ones_fraction
   * - grid_tt, 85.0 C, 3.3 V
     - 0.3183
     - 0.6545
     - 474
     - 544.3
     - 211
     - 0.6338
     - -2.26
     - 0.7983
     - -1.952
     - -0.9434
     - 290.7
     - 325.7
     - 275.6
     - 361.4
     - 7.422
     - 0.2846
     - ones_fraction
   * - grid_tt, 85.0 C, 3.6 V
     - 0.352
     - 0.6996
     - 481
     - 553.7
     - 218
     - 0.6315
     - -2.317
     - 0.8318
     - -1.922
     - -0.8442
     - 263.3
     - 532
     - 309.9
     - 347.4
     - 10.43
     - 0.2756
     - ones_fraction
