.. Written by python3 -m study.sizing --workers 6 --extracted build/extracted/crawl_dly4_1.spice; do not edit

.. list-table::
   :header-rows: 1

   * - Inner L (um)
     - Input PMOS W (um)
     - Inner PMOS W (um)
     - Sites
     - Leakage tt (pW)
     - Delay tt (ns)
     - Leakage per ps tt (fW)
     - Leakage per ps ss (fW)
     - Slowest internal transition ss (ns)
   * - 0.6
     - 0.32
     - 0.32
     - 12
     - 0.585
     - 0.577
     - 1.0153
     - 92.551
     - 0.48
   * - 0.6
     - 0.32
     - 0.64
     - 12
     - 0.643
     - 0.519
     - 1.2388
     - 119.626
     - 0.27
   * - 0.6
     - 0.64
     - 0.32
     - 12
     - 0.612
     - 0.548
     - 1.1152
     - 105.128
     - 0.47
   * - 0.6
     - 0.64
     - 0.64
     - 12
     - 0.669
     - 0.485
     - 1.3807
     - 137.917
     - 0.26
   * - 1
     - 0.32
     - 0.32
     - 13
     - 0.524
     - 0.898
     - 0.5839
     - 52.322
     - 0.84
   * - 1
     - 0.32
     - 0.64
     - 13
     - 0.582
     - 0.811
     - 0.7175
     - 66.372
     - 0.45
   * - 1
     - 0.64
     - 0.32
     - 13
     - 0.550
     - 0.859
     - 0.6405
     - 59.388
     - 0.84
   * - 1
     - 0.64
     - 0.64
     - 13
     - 0.608
     - 0.762
     - 0.7982
     - 76.424
     - 0.45
   * - 1.5
     - 0.32
     - 0.32
     - 15
     - 0.509
     - 1.383
     - 0.3682
     - 32.282
     - 1.27
   * - 1.5
     - 0.32
     - 0.64
     - 15
     - 0.566
     - 1.256
     - 0.4508
     - 40.258
     - 0.81
   * - 1.5
     - 0.64
     - 0.32
     - 15
     - 0.536
     - 1.332
     - 0.4019
     - 36.472
     - 1.27
   * - 1.5
     - 0.64
     - 0.64
     - 15
     - 0.592
     - 1.189
     - 0.4980
     - 46.047
     - 0.81
   * - 1.8
     - 0.32
     - 0.32
     - 17
     - 0.506
     - 1.720
     - 0.2939
     - 25.540
     - 1.55
   * - 1.8
     - 0.32
     - 0.64
     - 17
     - 0.562
     - 1.568
     - 0.3584
     - 31.592
     - 1.11
   * - 1.8
     - 0.64
     - 0.32
     - 17
     - 0.532
     - 1.663
     - 0.3198
     - 28.781
     - 1.55
   * - 1.8
     - 0.64
     - 0.64
     - 17
     - 0.588
     - 1.491
     - 0.3943
     - 35.989
     - 1.11
   * - 2
     - 0.32
     - 0.32
     - 17
     - 0.504
     - 1.964
     - 0.2564
     - 22.195
     - 1.85
   * - 2
     - 0.32
     - 0.64
     - 17
     - 0.560
     - 1.795
     - 0.3118
     - 27.319
     - 1.34
   * - 2
     - 0.64
     - 0.32
     - 17
     - 0.530
     - 1.902
     - 0.2786
     - 24.972
     - 1.85
   * - 2
     - 0.64
     - 0.64
     - 17
     - 0.586
     - 1.711
     - 0.3424
     - 31.044
     - 1.34
   * - 2.2
     - 0.32
     - 0.32
     - 18
     - 0.502
     - 2.223
     - 0.2260
     - 19.486
     - 2.18
   * - 2.2
     - 0.32
     - 0.64
     - 18
     - 0.558
     - 2.037
     - 0.2740
     - 23.875
     - 1.60
   * - 2.2
     - 0.64
     - 0.32
     - 18
     - 0.528
     - 2.155
     - 0.2451
     - 21.893
     - 2.18
   * - 2.2
     - 0.64
     - 0.64
     - 18
     - 0.584
     - 1.947
     - 0.3001
     - 27.068
     - 1.60
   * - 2.3
     - 0.32
     - 0.32
     - 19
     - 0.502
     - 2.358
     - 0.2128
     - 18.319
     - 2.35
   * - 2.3
     - 0.32
     - 0.64
     - 19
     - 0.558
     - 2.164
     - 0.2577
     - 22.397
     - 1.73
   * - 2.3
     - 0.64
     - 0.32
     - 19
     - 0.528
     - 2.288
     - 0.2306
     - 20.569
     - 2.35
   * - 2.3
     - 0.64
     - 0.64
     - 19
     - 0.584
     - 2.070
     - 0.2819
     - 25.364
     - 1.73
   * - 2.4
     - 0.32
     - 0.32
     - 19
     - 0.501
     - 2.496
     - 0.2008
     - 17.258
     - 2.54
   * - 2.4 (chosen)
     - 0.32
     - 0.64
     - 19
     - 0.557
     - 2.294
     - 0.2428
     - 21.055
     - 1.87
   * - 2.4
     - 0.64
     - 0.32
     - 19
     - 0.527
     - 2.424
     - 0.2176
     - 19.364
     - 2.54
   * - 2.4
     - 0.64
     - 0.64
     - 19
     - 0.583
     - 2.198
     - 0.2654
     - 23.820
     - 1.87
   * - 2.5
     - 0.32
     - 0.32
     - 20
     - 0.501
     - 2.639
     - 0.1897
     - 16.289
     - 2.73
   * - 2.5
     - 0.32
     - 0.64
     - 20
     - 0.556
     - 2.428
     - 0.2292
     - 19.833
     - 2.02
   * - 2.5
     - 0.64
     - 0.32
     - 20
     - 0.527
     - 2.564
     - 0.2055
     - 18.266
     - 2.73
   * - 2.5
     - 0.64
     - 0.64
     - 20
     - 0.583
     - 2.329
     - 0.2502
     - 22.414
     - 2.02
   * - 2.6
     - 0.32
     - 0.32
     - 20
     - 0.500
     - 2.784
     - 0.1797
     - 15.401
     - 2.93
   * - 2.6
     - 0.32
     - 0.64
     - 20
     - 0.556
     - 2.566
     - 0.2167
     - 18.715
     - 2.17
   * - 2.6
     - 0.64
     - 0.32
     - 20
     - 0.526
     - 2.708
     - 0.1944
     - 17.261
     - 2.93
   * - 2.6
     - 0.64
     - 0.64
     - 20
     - 0.582
     - 2.463
     - 0.2363
     - 21.131
     - 2.17
   * - 3
     - 0.32
     - 0.32
     - 22
     - 0.499
     - 3.405
     - 0.1465
     - 12.504
     - 3.80
   * - 3
     - 0.32
     - 0.64
     - 22
     - 0.554
     - 3.154
     - 0.1757
     - 15.084
     - 2.83
   * - 3
     - 0.64
     - 0.32
     - 22
     - 0.525
     - 3.319
     - 0.1582
     - 13.984
     - 3.80
   * - 3
     - 0.64
     - 0.64
     - 22
     - 0.580
     - 3.039
     - 0.1910
     - 16.972
     - 2.83

On the extracted netlist of the cell as drawn, the same runs give a leakage of 0.557 pW and a delay of 2.349 ns at tt, and a slowest internal transition of 1.95 ns at ss.
