.. Written by python3 -m study; do not edit

Leakage per picosecond of delay
===============================

A delay cell in the wake-up timer leaks for as long as the timer waits, and you pay for its delay with that leakage. This page divides the standby leakage of each CRAWL delay cell by the delay that it gives, so that you can compare cells of different delays with each other and with the kit's delay gates.

Each leakage figure is measured on the cell's extracted netlist in two independent ways. For every CRAWL delay cell the two must agree within 10 % at both corners, which signoff checks through the bench ``leakage``.

Measurement
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Delay
     - Mean of the output's rising and falling 50 % delays, with a 10 fF load and an input ramp of 0.2 ns from rail to rail
   * - DC leakage
     - Mean of the VDD supply power at the operating points with the input low and with it high, by the characteriser's leakage rules
   * - Two-period leakage
     - Eq. (3) of the bootstrapped-inverter brief (section III-B), (E1 - E2) / (T1 - T2), where E1 and E2 are the energies that VDD gives over periods T1 and T2 of one transient, each period holding one rising and one falling input edge
   * - Agreement
     - Difference of the two leakage figures as a share of the DC figure
   * - Leakage per ps
     - Leakage over delay

The long period T1 is chosen so that leakage gives at least 4 times the switching energy of one cycle, rounded up to 1, 2 or 5 in its decade, and T2 is 10 times shorter. A pair is refused when leakage gives under 50 % of the long period's energy. Each pair runs again with tenfold tighter transient tolerances, and the two-period figure must move by under 0.1 %.

Results
-------

.. list-table:: Leakage per picosecond of delay
   :header-rows: 1

   * - Cell
     - Corner
     - Area (um2)
     - Delay (ps)
     - DC leakage (pW)
     - Two-period leakage (pW)
     - DC per ps (fW)
     - Two-period per ps (fW)
     - Agreement (%)
     - DC per ps over sg13g2_dlygate4sd3_1
     - Two-period per ps over the same
   * - ``crawl_dly4_1``
     - tt, 3.3 V, 25 C
     - 45.96
     - 2346.6
     - 0.557
     - 0.557
     - 0.2374
     - 0.2374
     - 0.0035
     - 0.000274
     - 0.000274
   * - ``crawl_dly4_1``
     - ss, 3 V, 125 C
     - 45.96
     - 3744.1
     - 76.87
     - 76.87
     - 20.53
     - 20.53
     - 0.0002
     - 0.00765
     - 0.00765
   * - ``sg13g2_dlygate4sd1_1``
     - typical, 1.2 V, 25 C
     - 14.52
     - 192.3
     - 163.4
     - 163.4
     - 849.7
     - 849.7
     - 0.0000
     - 0.981
     - 0.981
   * - ``sg13g2_dlygate4sd1_1``
     - slow, 1.08 V, 125 C
     - 14.52
     - 286.1
     - 902.4
     - 902.4
     - 3154
     - 3154
     - 0.0003
     - 1.18
     - 1.18
   * - ``sg13g2_dlygate4sd2_1``
     - typical, 1.2 V, 25 C
     - 14.52
     - 249.0
     - 165.2
     - 165.2
     - 663.2
     - 663.2
     - 0.0001
     - 0.765
     - 0.765
   * - ``sg13g2_dlygate4sd2_1``
     - slow, 1.08 V, 125 C
     - 14.52
     - 370.4
     - 945.4
     - 945.4
     - 2552
     - 2552
     - 0.0000
     - 0.951
     - 0.951
   * - ``sg13g2_dlygate4sd3_1``
     - typical, 1.2 V, 25 C
     - 16.33
     - 434.5
     - 376.4
     - 376.4
     - 866.5
     - 866.5
     - 0.0002
     - 1
     - 1
   * - ``sg13g2_dlygate4sd3_1``
     - slow, 1.08 V, 125 C
     - 16.33
     - 670.3
     - 1799
     - 1799
     - 2684
     - 2684
     - 0.0000
     - 1
     - 1

The last two columns divide each cell's leakage per ps by that of ``sg13g2_dlygate4sd3_1`` at the matching corner. The kit's typical corner stands beside tt and its slow corner beside ss.

``crawl_dly4_1`` agrees within 0.0035 % at its worst corner, tt, which meets the limit of 10 %.

.. image:: leakage.svg
   :alt: Leakage against delay on log axes, both methods, every cell and corner

Periods
-------

.. list-table:: Periods of the two-period method
   :header-rows: 1

   * - Cell
     - Corner
     - Switching energy (pJ)
     - Long period (ms)
     - Short period (ms)
     - Leakage in the long period (%)
     - Move with tighter tolerances (%)
   * - ``crawl_dly4_1``
     - tt, 3.3 V, 25 C
     - 0.608
     - 5000
     - 500
     - 82
     - 0.0008
   * - ``crawl_dly4_1``
     - ss, 3 V, 125 C
     - 0.486
     - 50
     - 5
     - 89
     - 0.0002
   * - ``sg13g2_dlygate4sd1_1``
     - typical, 1.2 V, 25 C
     - 0.0395
     - 1
     - 0.1
     - 80
     - 0.0000
   * - ``sg13g2_dlygate4sd1_1``
     - slow, 1.08 V, 125 C
     - 0.0321
     - 0.2
     - 0.02
     - 85
     - 0.0003
   * - ``sg13g2_dlygate4sd2_1``
     - typical, 1.2 V, 25 C
     - 0.0442
     - 2
     - 0.2
     - 88
     - 0.0002
   * - ``sg13g2_dlygate4sd2_1``
     - slow, 1.08 V, 125 C
     - 0.0356
     - 0.2
     - 0.02
     - 84
     - 0.0001
   * - ``sg13g2_dlygate4sd3_1``
     - typical, 1.2 V, 25 C
     - 0.0571
     - 1
     - 0.1
     - 87
     - 0.0000
   * - ``sg13g2_dlygate4sd3_1``
     - slow, 1.08 V, 125 C
     - 0.0454
     - 0.2
     - 0.02
     - 89
     - 0.0071

Running the study
-----------------

You regenerate this page and its plot with ``python3 -m study`` from the project's root. It needs ``PDK_ROOT``, the extracted netlists of the CRAWL delay cells, and those of the kit's delay gates, which ``signoff extract signoff/crawl.toml sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1`` writes into ``build/extracted``. Its ngspice runs stay in ``build/study``.

This page was written by ``python3 -m study``.
