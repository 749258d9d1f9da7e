.. Written by python3 -m charz.reference from lib/ and a characterisation of sg13g2_inv_1; do not edit

.. list-table::
   :header-rows: 1

   * - Figure
     - ``crawl_inv_1`` tt, 3.3 V, 25 C
     - ``sg13g2_inv_1`` typical, 1.2 V, 25 C
     - ``crawl_inv_1`` ss, 3 V, 125 C
     - ``sg13g2_inv_1`` slow, 1.08 V, 125 C
   * - Delay, output rising (ps)
     - 112
     - 79
     - 155
     - 103
   * - Delay, output falling (ps)
     - 99
     - 74
     - 140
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
     - 0.513
     - 54
     - 80.3
     - 471
   * - Area (um2)
     - 9.68
     - 5.44
     - 9.68
     - 5.44
