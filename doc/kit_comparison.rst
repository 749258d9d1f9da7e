.. Written by python3 -m charz.reference --out doc/kit_comparison.rst, from lib/ and a characterisation of the kit's cells; do not edit

.. list-table:: ``crawl_inv_1`` beside ``sg13g2_inv_1``
   :header-rows: 1

   * - Figure
     - ``crawl_inv_1`` tt, 3.3 V, 25 C
     - ``sg13g2_inv_1`` typical, 1.2 V, 25 C
     - ``crawl_inv_1`` ss, 3 V, 125 C
     - ``sg13g2_inv_1`` slow, 1.08 V, 125 C
   * - Delay, output rising (ps)
     - 112
     - 79
     - 156
     - 103
   * - Delay, output falling (ps)
     - 99
     - 74
     - 141
     - 96
   * - Transition, output rising (ps)
     - 97
     - 56
     - 149
     - 76
   * - Transition, output falling (ps)
     - 82
     - 45
     - 123
     - 62
   * - Input capacitance (fF)
     - 5.68
     - 3.10
     - 5.45
     - 2.98
   * - Leakage, mean of states (pW)
     - 0.288
     - 45.8
     - 44.7
     - 301
   * - Leakage, worst state (pW)
     - 0.514
     - 54
     - 80.3
     - 471
   * - Area (um2)
     - 9.68
     - 5.44
     - 9.68
     - 5.44

.. list-table:: ``crawl_buf_1`` beside ``sg13g2_buf_1``
   :header-rows: 1

   * - Figure
     - ``crawl_buf_1`` tt, 3.3 V, 25 C
     - ``sg13g2_buf_1`` typical, 1.2 V, 25 C
     - ``crawl_buf_1`` ss, 3 V, 125 C
     - ``sg13g2_buf_1`` slow, 1.08 V, 125 C
   * - Delay, output rising (ps)
     - 189
     - 106
     - 279
     - 149
   * - Delay, output falling (ps)
     - 194
     - 106
     - 286
     - 149
   * - Transition, output rising (ps)
     - 99
     - 50
     - 156
     - 78
   * - Transition, output falling (ps)
     - 85
     - 41
     - 136
     - 66
   * - Input capacitance (fF)
     - 4.80
     - 2.64
     - 4.63
     - 2.55
   * - Leakage, mean of states (pW)
     - 0.514
     - 92.7
     - 79.2
     - 524
   * - Leakage, worst state (pW)
     - 0.563
     - 105
     - 87.4
     - 563
   * - Area (um2)
     - 14.52
     - 7.26
     - 14.52
     - 7.26

.. list-table:: ``crawl_tie_1`` beside ``sg13g2_tiehi`` and ``sg13g2_tielo``
   :header-rows: 1

   * - Figure
     - ``crawl_tie_1`` tt, 3.3 V, 25 C
     - ``sg13g2_tiehi`` and ``sg13g2_tielo`` typical, 1.2 V, 25 C
     - ``crawl_tie_1`` ss, 3 V, 125 C
     - ``sg13g2_tiehi`` and ``sg13g2_tielo`` slow, 1.08 V, 125 C
   * - Leakage (pW)
     - 0
     - 107
     - 0
     - 24.1
   * - Area (um2)
     - 9.68
     - 14.52
     - 9.68
     - 14.52

.. list-table:: ``crawl_dly4_1`` beside ``sg13g2_dlygate4sd3_1``
   :header-rows: 1

   * - Figure
     - ``crawl_dly4_1`` tt, 3.3 V, 25 C
     - ``sg13g2_dlygate4sd3_1`` typical, 1.2 V, 25 C
     - ``crawl_dly4_1`` ss, 3 V, 125 C
     - ``sg13g2_dlygate4sd3_1`` slow, 1.08 V, 125 C
   * - Delay, output rising (ps)
     - 2382
     - 417
     - 3734
     - 644
   * - Delay, output falling (ps)
     - 2306
     - 434
     - 3744
     - 679
   * - Transition, output rising (ps)
     - 183
     - 62
     - 293
     - 100
   * - Transition, output falling (ps)
     - 211
     - 61
     - 331
     - 98
   * - Input capacitance (fF)
     - 2.73
     - 2.24
     - 2.67
     - 2.19
   * - Leakage, mean of states (pW)
     - 0.557
     - 376
     - 76.9
     - 1.8e+03
   * - Leakage, worst state (pW)
     - 0.697
     - 393
     - 102
     - 1.92e+03
   * - Area (um2)
     - 45.96
     - 16.33
     - 45.96
     - 16.33

A leakage of 0 means that every supply current of the cell was under 0.1 fA, the smallest current that the characteriser reports.
