CRAWL cell library datasheet
============================

CRAWL is a library of thick-oxide standard cells for the always-on wake-up timer of a 3.3 V
IHP SG13G2 chip. Every transistor is an ``sg13_hv_nmos`` or ``sg13_hv_pmos``, so the cells run
from the 3.3 V supply and leak very little while the timer waits.

Row template
------------

All cells sit on one row template, site ``crawl_hv``. Each number below is set in
``layout/template.py``, beside the rule that sets it. Rule names are those of the SG13G2 Layout
Rules. Lengths are in um, and y is measured from the cell's bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Value
     - Set by
   * - Site ``crawl_hv``
     - 0.48 by 5.04
     - Metal2 pitch of the kit's technology LEF, and twelve of its 0.42 um Metal1 tracks
   * - Rails
     - Metal1, 0.44 wide, centred on the bottom (VSS) and top (VDD) edges
     - as in the kit's cells, so that flipped rows share them
   * - Pin tracks
     - Metal1 tracks 3 to 9, at y = 1.26 to 3.78
     - the kit's Metal1 pitch of 0.42
   * - Gate length
     - at least 0.60 for NMOS and 0.50 for PMOS
     - SG13G2 Process Specification, sections 2.4 and 2.5, which rate a VGS of 3.3 V only from these lengths
   * - Gate gap with a shared contact
     - 0.38, which gives a pitch of 0.98 for 0.6 um NMOS gates
     - 2 x Cnt.f + Cnt.a
   * - Gate gap without a contact
     - 0.25, which gives a pitch of 0.85 for 0.6 um NMOS gates
     - Gat.b1
   * - Diffusion beyond the last gate
     - 0.34
     - Cnt.c + Cnt.a + Cnt.f
   * - Diffusion break
     - 0.89 from gate to gate
     - twice the diffusion beyond a gate, plus Act.b
   * - Placement grid
     - 5 nm inside the cell, cell width rounded up to whole sites
     - manufacturing grid
   * - NMOS diffusion
     - from y = 0.40 up to at most 1.48, so W is at most 1.08
     - drain Metal1 keeps M1.e from the rail with an M1.c1 end cap, and NW.d1 from the well
   * - PMOS diffusion
     - from y = 4.64 down to at most 2.72, so W is at most 1.92
     - pSD.i1 below the top edge, and NW.c1 above the well edge
   * - Diffusion to the cell's sides
     - at least 0.31
     - Act.b between abutted cells, and NW.c1 with the NWell reaching 0.31 past the side
   * - NWell
     - from y = 2.10 to 5.26, and 0.31 past each side
     - NW.c1 and NW.d1, 0.62 on either side of the well edge
   * - pSD
     - from y = 2.10 to the top edge, across the whole cell, and above each NWell tie of ``crawl_tap_1`` and ``crawl_bsinv_1`` from 0.03 above the tie to the top edge
     - pSD.i1 and pSD.j1, 0.40 from every gate
   * - nSD
     - not drawn, since N+ diffusion is wherever pSD is not
     - the SG13G2 Layout Rules derive nSD as all that pSD does not cover, and allow it drawn only where it equals pSD, as in Rhigh resistors (sections 4.2 and 6.4)
   * - ThickGateOx
     - over the whole cell, 0.20 past every edge
     - TGO.a, TGO.e so that abutted cells merge, and TGO.f for a lone one-site cell
   * - Ties
     - in ``crawl_tap_1``, Activ of 0.34 by 0.64 with two contacts, where the outer transistors of each row sit, and in ``crawl_bsinv_1``, which is too wide for the taps beside it to reach its middle
     - NW.e1, NW.f1, pSD.c1 and pSD.k
   * - Taps
     - logic cells carry no ties but ``crawl_bsinv_1``, and ``crawl_tap_1`` lies within 20 um of every device of the others
     - LU.a and LU.b

The NWell rules are the 0.62 um ones for thick oxide. The cells carry no DigiBnd marker, so the
smaller values that the SG13G2 Layout Rules allow inside DigiBnd (section 8.1) are not used.

The picture shows two rows of ``crawl_tap_1``, ``crawl_inv_1``, ``crawl_fill_1``,
``crawl_inv_1`` and ``crawl_tap_1``, the upper row flipped so that both share the VDD rail. It
was drawn by ``make doc``, which runs ``klayout -zz -r doc/pictures.py``.

.. image:: template_abutted.png
   :width: 60%

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Size (um)
     - Area (um2)
   * - ``crawl_inv_1``
     - ``Y = !A``
     - 4
     - 1.92 by 5.04
     - 9.68
   * - ``crawl_buf_1``
     - ``X = A``
     - 6
     - 2.88 by 5.04
     - 14.52
   * - ``crawl_tie_1``
     - ``HI = 1``, ``LO = 0``
     - 4
     - 1.92 by 5.04
     - 9.68
   * - ``crawl_dly4_1``
     - ``X = A``, four stages
     - 19
     - 9.12 by 5.04
     - 45.96
   * - ``crawl_dff_1``
     - ``Q = D`` on the rising edge of ``CLK``
     - 28
     - 13.44 by 5.04
     - 67.74
   * - ``crawl_bsinv_1``
     - ``Y = !A``, bootstrapped, Y on the window VBL to VBH
     - 389
     - 186.72 by 5.04
     - 941.07
   * - ``crawl_tap_1``
     - NWell tie to VDD, substrate tie to VSS
     - 2
     - 0.96 by 5.04
     - 4.84
   * - ``crawl_fill_1``
     - one site of wells and rails
     - 1
     - 0.48 by 5.04
     - 2.42

The areas are the figures ``CELL.area_um2`` that ``signoff run signoff/crawl.toml`` prints.

Pins
~~~~

Every row cell has VDD and VSS on its rails. Every signal pin is on Metal1 and holds a square
of 0.29 um, centred on one of the pin tracks and on a vertical Metal2 track, where a Via1 lands
with its end cap on every side. The Metal2 tracks stand at x = 0.24 + 0.48 k. Coordinates are in
um from the cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Direction
     - Metal1 shapes
     - Via1 landing
   * - ``crawl_inv_1``
     - A
     - input
     - x = 0.30 to 1.13 on track 5 (y = 1.955 to 2.245)
     - Metal2 track 1 (x = 0.72)
   * - ``crawl_inv_1``
     - Y
     - output
     - the drain strip, x = 1.31 to 1.52 from y = 0.51 to 4.47, with a tab to x = 1.825 on track 4 (y = 1.535 to 1.825)
     - Metal2 track 3 (x = 1.68)
   * - ``crawl_buf_1``
     - A
     - input
     - x = 0.82 to 1.345 on track 5
     - Metal2 track 2 (x = 1.20)
   * - ``crawl_buf_1``
     - X
     - output
     - the drain strip, x = 2.29 to 2.50 from y = 0.51 to 4.47, with a tab to x = 2.015 on track 4
     - Metal2 track 4 (x = 2.16)
   * - ``crawl_tie_1``
     - HI
     - output
     - x = 0.82 to 1.825 on track 4, with the PMOS drain run up to y = 4.46
     - Metal2 track 3 (x = 1.68)
   * - ``crawl_tie_1``
     - LO
     - output
     - a strip x = 0.095 to 0.385 from track 3 to track 8, with runs to the NMOS drain and the PMOS gate
     - Metal2 track 0 (x = 0.24), anywhere from track 3 to track 8
   * - ``crawl_dly4_1``
     - A
     - input
     - x = 0.82 to 1.345 on track 4 (y = 1.535 to 1.825)
     - Metal2 track 2 (x = 1.20)
   * - ``crawl_dly4_1``
     - X
     - output
     - the drain strip, x = 8.36 to 8.57 from y = 0.51 to 4.47, with a tab to x = 8.255 on track 5
     - Metal2 track 17 (x = 8.40)
   * - ``crawl_dff_1``
     - CLK
     - input
     - x = 1.535 to 2.06 on track 3 (y = 1.115 to 1.405)
     - Metal2 track 3 (x = 1.68)
   * - ``crawl_dff_1``
     - D
     - input
     - x = 11.13 to 11.445 on track 3
     - Metal2 track 23 (x = 11.28)
   * - ``crawl_dff_1``
     - Q
     - output
     - the drain strip, x = 0.38 to 0.59 from y = 0.53 to 4.53, with a tab to x = 0.095 on track 4
     - Metal2 track 0 (x = 0.24)
   * - all
     - VDD
     - supply
     - top rail
     - none, since abutted rails join and the power grid ties them
   * - all
     - VSS
     - ground
     - bottom rail
     - none, since abutted rails join and the power grid ties them

Transistors
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Model
     - W (um)
     - L (um)
   * - ``crawl_inv_1``
     - MN
     - ``sg13_hv_nmos``
     - 0.8
     - 0.6
   * - ``crawl_inv_1``
     - MP
     - ``sg13_hv_pmos``
     - 1.6
     - 0.5
   * - ``crawl_buf_1``
     - MN0, first stage
     - ``sg13_hv_nmos``
     - 0.6
     - 0.6
   * - ``crawl_buf_1``
     - MP0, first stage
     - ``sg13_hv_pmos``
     - 1.2
     - 0.5
   * - ``crawl_buf_1``
     - MN1, output stage
     - ``sg13_hv_nmos``
     - 0.8
     - 0.6
   * - ``crawl_buf_1``
     - MP1, output stage
     - ``sg13_hv_pmos``
     - 1.6
     - 0.5
   * - ``crawl_tie_1``
     - MN, drives LO with its gate on HI
     - ``sg13_hv_nmos``
     - 0.6
     - 0.6
   * - ``crawl_tie_1``
     - MP, drives HI with its gate on LO
     - ``sg13_hv_pmos``
     - 0.6
     - 0.5
   * - ``crawl_dly4_1``
     - MN0, input stage
     - ``sg13_hv_nmos``
     - 0.32
     - 0.6
   * - ``crawl_dly4_1``
     - MP0, input stage
     - ``sg13_hv_pmos``
     - 0.32
     - 0.5
   * - ``crawl_dly4_1``
     - MN1, first long stage
     - ``sg13_hv_nmos``
     - 0.32
     - 2.4
   * - ``crawl_dly4_1``
     - MP1, first long stage
     - ``sg13_hv_pmos``
     - 0.64
     - 2.4
   * - ``crawl_dly4_1``
     - MN2, second long stage
     - ``sg13_hv_nmos``
     - 0.32
     - 2.4
   * - ``crawl_dly4_1``
     - MP2, second long stage
     - ``sg13_hv_pmos``
     - 0.64
     - 2.4
   * - ``crawl_dly4_1``
     - MN3, output stage
     - ``sg13_hv_nmos``
     - 0.8
     - 0.6
   * - ``crawl_dly4_1``
     - MP3, output stage
     - ``sg13_hv_pmos``
     - 1.6
     - 0.5

The transistors of every logic cell are placed by the library's placer, which
``doc/placer.rst`` describes. The tie cell's two transistors drive their outputs through each other's gates, so no gate of
the cell sits on a rail. Nothing in the cell pulls LO towards VDD, so LO settles at VSS and turns
MP on, which pulls HI to VDD.

The delay cell
~~~~~~~~~~~~~~

``crawl_dly4_1`` is a chain of four inverters. The two long stages in the middle set its delay,
the input stage keeps the load on A small, and the output stage is that of ``crawl_buf_1``, so
that the delay cell drives a load as the buffer does.

The cell is sized for the least leakage per picosecond of delay. Its leakage comes almost wholly
from the input and output stages, so a longer gate in the two middle stages adds delay at nearly
no cost in leakage. Each picosecond of delay then costs less leakage and less area, since the
delay grows faster than the gate length and the cell's width more slowly. In the sweep below,
doubling the middle gates from 1.5 um to 3 um gives 2.5 times the delay in 1.5 times the sites. What
ends this is the edge that a long stage passes on. The middle stages drive their next gate ever
more slowly, and the gate length is held where the slowest internal transition at ss, from 20 %
to 80 % of VDD, reaches 2 ns. That is the largest input slew of the Liberty tables, so the
output stage never sees an edge slower than those that every cell of the library is
characterised for.

Every transistor but the output stage's has the least width that the template can contact,
0.32 um, which gives the least leakage. The middle stages' PMOS are twice as wide. Their rising
edges are the slowest in the cell, so a wider PMOS lets the gates grow longer within the same
2 ns, which more than pays for its leakage. The sweep steps the gate length by 0.1 um near the
limit, and the chosen gates are the longest of its steps that keep within it.

``python3 -m study.sizing --workers 6 --extracted build/extracted/crawl_dly4_1.spice`` ran
the sweep below on the schematic with the kit's models for drawn devices (``pre_layout=0``) and
with the wiring capacitance of the drawn cell on its internal nodes. It measured the delay as the
leakage study does, with a 10 fF load and a 0.2 ns input ramp. It chose middle gates of 2.4 um,
a middle PMOS of 0.64 um and an input PMOS of 0.32 um. The last line gives the extracted cell,
measured by the same runs.

.. include:: dly4_sizing.rst

The flip-flop
~~~~~~~~~~~~~

``crawl_dff_1`` stores D on the rising edge of CLK. Two inverters make the cell's own clock
phases, cn and c, from CLK. The master is a clocked inverter from D with a clocked keeper, and it
follows D while CLK is low. The slave is a transmission gate from the master's output with a
clocked keeper, and it follows the master while CLK is high. An inverter drives Q from the
slave's keeper node, so a load on Q never reaches a stored node.

No stage fights another, since each keeper is off while its input stage drives, so the devices
can be small. Every NMOS but Q's has the least width that the template can contact, 0.32 um, and
every PMOS but Q's is 0.48 um wide, so that its edges come nearer to the NMOS's. All gates have
the least lengths, 0.6 um and 0.5 um.
Q's stage is 0.5 um and 0.8 um wide, so that Q drives the next stage's clock with edges like
those of the other cells. The placer puts the 24 transistors into 28 sites. In four columns the
NMOS and PMOS gates take opposite clock phases, so those gates are contacted apart. The cell
carries 17.42 fF of wiring, of which cn, which spans nearly the whole cell, carries the most.

The figures below are read from ``lib/crawl_tt.lib`` and ``lib/crawl_ss.lib``, which ``make``
writes, at a CLK slew of 0.1 ns and a Q load of 0.01 pF for the delays, and at D and CLK slews of
0.2 ns for the constraints.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 25 C
     - ss, 3.0 V, 125 C
   * - CLK to Q, Q rising
     - 0.873 ns
     - 1.364 ns
   * - CLK to Q, Q falling
     - 0.958 ns
     - 1.511 ns
   * - Setup, D rising
     - 0.139 ns
     - 0.246 ns
   * - Setup, D falling
     - -0.008 ns
     - 0.014 ns
   * - Hold, D rising
     - -0.067 ns
     - -0.121 ns
   * - Hold, D falling
     - 0.173 ns
     - 0.244 ns
   * - Least CLK pulse, high and low
     - 0.472 ns and 0.573 ns
     - 0.713 ns and 0.895 ns
   * - Capacitance of CLK and D
     - 2.76 fF and 2.64 fF
     - 2.68 fF and 2.54 fF
   * - Leakage, mean of the eight states
     - 0.99 pW
     - 160 pW

The hold of a falling D is positive because the master closes only once the clock phases have
followed CLK. In the block's ripple counter, D of each stage comes from its own Q through an
inverter, about 1 ns after the clock edge, so every hold is met with margin.

The kit's flip-flop ``sg13g2_dfrbp_1`` takes 52.62 um2 and leaks 567 pW, by the kit's
Liberty at 1.2 V and 25 C (``sg13g2_stdcell_typ_1p20V_25C.lib``). ``crawl_dff_1`` takes 67.74 um2,
29 % more, with thick-oxide gates of 0.5 um and 0.6 um on a 5.04 um row, and it leaks about
570 times less at 25 C. It has no reset, which the timer does not need, since its counter runs
from any state. The kit's cell is a thin-oxide cell on 1.2 V, so its delays are not compared
here.

The bootstrapped inverter
~~~~~~~~~~~~~~~~~~~~~~~~~

``crawl_bsinv_1`` gives ``Y = !A`` with Y swinging between two window rails, VBL and VBH, that sit
inside the VDD supply. It follows the bootstrapped inverter of Design of a Subthreshold-Supply
Bootstrapped CMOS Inverter Based on an Active Leakage-Current Reduction Technique (section II and
Figure 2), moved into the window. Its output transistors see a gate that a ``cap_cmim`` boost
capacitor has pushed beyond the window, above VBH or below VBL, so the transistor that drives Y
turns on hard and the one that holds Y off sees a reverse gate drive. Every junction of the cell
stays reverse-biased while it switches, waits and ramps, as long as VDD ramps no faster than the
Supplies section allows. The input A is the one node that leaves the rails. The cell that drives
it overshoots VDD and VSS on each edge, so the gates on A see more than VDD. The cell's supply is
therefore lower than the oxide's rating of 3.3 V, as the Supplies section states.

The cell has three stages.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Stage
     - What it does
   * - Input inverter
     - An inverter on VBH and VBL. It takes A from VSS to VDD or from VBL to VBH, and no oxide sees
       more than VDD at either swing. Its output ``inverted`` is the first window-level node.
   * - Pre-driver
     - A bootstrapped inverter whose boost capacitors ``inverted`` drives and whose switches A
       gates. Its output ``drive`` swings across the window with edges that a plain window-level
       inverter could not give.
   * - Output stage
     - The bootstrapped inverter proper. ``drive`` moves CBP and CBN, ``pre_nb`` sets the switches
       MP2 and MN2, which join NB to the boosted NP or NN, and NB drives MPD and MND.

In both bootstrapped stages MP1 and MN1, which restore NP to VBH and NN to VBL, take their gate
from NB. While NP is boosted, NB sits at NP, so MP1 sees no gate drive. The switches turn before
the capacitors move, so NB already sits at the node that is about to be boosted. The output
stage's switches take their gate from ``pre_nb``, the pre-driver's own boosted node, which moves
beyond the window at the same moment as ``inverted`` and well before ``drive``. A weak transistor
of a 10 um gate (MPH and MNH) returns each boost node into the window, so that after any wait NB
and Y sit at their rails.

The four MIMs set the cell's width. The input inverter and the pre-driver stand at the left side,
and the output stage stands beside them under the end of the pre-driver's plates, so that
``pre_nb`` reaches its switches without running under the ``drive`` plates. The cell is too wide
for the taps beside it to reach the middle of its row, so it carries two well and substrate ties
of its own, one beside the pre-driver and one beside the output stage. Every layer above Metal2
that the cell draws is blocked in its LEF over the whole cell.

Pins
^^^^

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Direction
     - Use
   * - A
     - input
     - VSS to VDD from any other cell, or VBL to VBH from another ``crawl_bsinv_1``
   * - Y
     - output
     - VBL to VBH. It may drive only a window-level receiver, such as A of another
       ``crawl_bsinv_1``, and never a VDD-level gate, which would draw microamperes
   * - VDD, VSS
     - supply
     - the rails, which also bias the NWell and the substrate
   * - VBH, VBL
     - supply
     - the window rails, on long Metal2 pins that a block's straps reach

Size, delay and leakage
^^^^^^^^^^^^^^^^^^^^^^^

The cell was redrawn once, for its boost. The first layout's pre-driver let its own boost decay
before ``drive`` had finished its swing, and its switches joined NB to the boost node only after
that node had moved, so the boost read 46.3 % at ss and -40 C. The redrawn cell has a pre-driver
PMOS five times wider, pre-driver MIMs four times longer and output MIMs 2.55 times longer, and its
boost is at least 83.6 % at every corner and temperature with 200 fF on Y beside a second
``crawl_bsinv_1``. A lighter load gives less boost, and a second ``crawl_bsinv_1`` alone on Y gives
less than the specification's 80 %. The table gives both layouts. Delays run from A at half VDD to
Y at the middle of the window, with a 0.2 ns ramp on A and 200 fF on Y.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Figure
     - First layout
     - Redrawn
     - Run that made it
   * - Sites and area
     - 158, 382.23 um2
     - 389, 941.07 um2
     - ``CELL.area_um2`` of ``signoff run``
   * - Delay at tt, Y falling and rising
     - 6.81 and 7.71 ns
     - 4.37 and 7.25 ns
     - ``study/review/run.sh``, deck ``bsinv_delay_tt.sp``
   * - Delay at ss and 125 C, Y falling and rising
     - 11.81 and 13.00 ns
     - 7.75 and 12.42 ns
     - ``study/review/run.sh``, deck ``bsinv_delay_ss.sp``
   * - Leakage at tt, A low and high
     - 0.0205 and 0.0237 pW
     - 0.0408 and 0.0331 pW
     - ``lib/crawl_tt.lib``, from ``make``
   * - Leakage at ss and 125 C, A low and high
     - 64.8 and 63.8 pW
     - 200.6 and 132.6 pW
     - ``lib/crawl_ss.lib``, from ``make``
   * - Least boost over every corner and temperature, with 200 fF on Y beside a second
       ``crawl_bsinv_1``
     - 46.3 %
     - 83.6 %
     - row ``bsinv_boost`` of ``signoff run``

The first layout's figures come from the same runs on the netlist that ``signoff extract`` wrote
for it, and from the Liberty files, at commit 363904c. ``tests/test_review_decks.py`` checks the
delay deck at tt against the typical Liberty's table, extended in a straight line from 50 fF and
100 fF to 200 fF, and the two agreed within 1 % on the redrawn cell. The leakage at 125 C grew
with the pre-driver. With A low, its 15 um PMOS is off with the window across it, and with A high,
its NMOS is.

Supplies
^^^^^^^^

The window is a fixed share of VDD. The bounds keep every junction reverse-biased with the boost
on, and the nominal window sits inside them by its tolerance. ``charz/cells.toml`` holds the
shares, and the characteriser, the bench and sign-off read them from there.

.. list-table::
   :header-rows: 1
   :widths: 16 24 20 20 20

   * - Rail
     - Nominal
     - At tt (3.3 V)
     - At ss (3.0 V)
     - Bound
   * - VBH
     - 0.655 VDD, within 0.01 VDD
     - 2.1615 V
     - 1.965 V
     - 2 VDD / 3 at most
   * - VBL
     - 0.345 VDD, within 0.01 VDD
     - 1.1385 V
     - 1.035 V
     - VDD / 3 at least

You keep VSS <= VBL <= VBH <= VDD at every instant, ramps included. The window source must
follow VDD by its ratio as VDD rises and falls. A window that holds while VDD collapses
forward-biases every p+ diffusion at VBH into the dead NWell, and no sizing of the cell prevents
that.

You let VDD rise from 0 V to its level in 1 ms or longer, and fall back to 0 V in 10 ms or
longer. The fall is the harder case. A window-level PMOS has its NWell at VDD, about 1 V above its
source, and at ss and -40 C it carries only picoamperes. When VDD falls faster, the load cell's
``inverted``, which such a PMOS holds at VBH, lags the falling VBH, and its junction to the NWell
forward-biases while VDD is still above 1.0 V.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 40

   * - Ramp
     - Allowed
     - Fastest that holds
     - Least junction margin at the allowed ramp
   * - Rise
     - 1 ms
     - 0.1 ms, the fastest run
     - 28.8 mV at ss and -40 C
   * - Fall
     - 10 ms
     - 10 ms, where 9 ms misses by 12.3 mV
     - 6.1 mV at ss and -40 C

The figures come from ``make ramp-study``, which runs the ten ramp runs of the bsinv bench at tt
and ss, at -40, 25 and 125 C, over a range of rises and falls, and writes every margin into
``doc/bsinv_ramp.rst``. A ramp holds there where every junction keeps a reverse bias while VDD is
at or above 1.0 V, and every forward junction current below 1.0 V stays within 1 nA. The margin
of a fall at ss and -40 C does not grow steadily with its length. It dips to 1.4 mV at 40 ms
before it grows again, so the study runs falls 1 ms to 5 ms apart between 5 ms and 50 ms, and
falls between those points were not run. The bench of ``signoff run`` rises in 1 ms and falls in
10 ms. The rise could be faster, but a faster rise would shorten the bench's time step over its
whole run, so the allowed rise stays at the library's aim of 1 ms. The fall is ten times slower
than that aim.

You run the cell from a VDD of at most 3.19 V. The gate oxide is rated for 3.3 V, gate to body
included. As the input of ``crawl_buf_1`` falls, the buffer's output stage kicks A above VDD
through its gate-drain capacitance, and as that input rises, it kicks A below VSS. The faster the
buffer's input edge, the larger the kick. With VDD at 3.3 V, the overshoot puts the NMOS gates on
A, ``MN2_PRE`` the worst, past the rating to the substrate.

The bsinv bench drives ``crawl_buf_1`` from three sources and reads the oxides behind each. Two
are library cells fed by an ideal edge with a slew of 0.1 ns, and the third is an ideal edge with
the Liberty tables' fastest slew of 0.02 ns, both from 20 % to 80 %. The table gives the oxide
margin behind each at the library's tt corner of 3.3 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source ahead of ``crawl_buf_1``
     - At -40 C
     - At 25 C
     - At 125 C
   * - ``crawl_dly4_1``
     - -80.1 mV
     - -77.8 mV
     - -70.9 mV
   * - Two ``crawl_inv_1`` in series
     - -100.8 mV
     - -101.7 mV
     - -99.7 mV
   * - Fastest slew of the tables
     - -108.1 mV
     - -110.5 mV
     - -110.5 mV

These margins are those that the bsinv bench printed for its runs ``driven_dly4``,
``driven_inv_pair`` and ``driven_fastest_slew`` in ``signoff run signoff/crawl.toml``. At ss, with
VDD at 3.0 V, the least of them is 198.1 mV, behind the fastest slew at 25 C.

The fastest slew sets the cell's supply. The oxide margin falls by about 1 mV for each millivolt of
VDD, and the bsinv bench run over VDD with the tt models gave these margins, each the least over
all of its runs.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - VDD
     - Oxide margin at -40 C
     - At 25 C
     - At 125 C
   * - 3.18 V
     - 14.1 mV
     - 12.1 mV
     - 12.4 mV
   * - 3.185 V
     - 9.0 mV
     - 7.0 mV
     - 7.2 mV
   * - 3.19 V
     - 3.9 mV
     - 1.9 mV
     - 2.1 mV
   * - 3.195 V
     - -1.2 mV
     - -3.2 mV
     - -3.0 mV
   * - 3.2 V
     - -6.3 mV
     - -8.3 mV
     - -8.1 mV

The run was ``signoff sim signoff/crawl.toml bsinv --corner tt --at vdd=3.18,3.185,3.19,3.195,3.2
--at temp=-40,25,125``, with the window at its ratio of each VDD. Every other row of the bench
held at each of these points.

Timing
^^^^^^

The Liberty files time A with a full swing from VSS to VDD only. A window-level input, from
another ``crawl_bsinv_1``, drives the input inverter's PMOS with only the window's width of gate
drive against a reverse body bias, so it is far slower, most of all on slow silicon in the cold.
Its delay has not been measured, so you leave such an edge time to settle before you rely on it.
The Liberty gives Y's delays and slews between 50 % and 20 % to 80 % of the window, with VBH and
VBL as Y's related power and ground pins. Each of its edges starts from the cell's operating point.
The boost nodes take microseconds to return into the window after an edge, so an edge that follows
another within that time is slower. Where A fell 50 ns after it rose, Y rose 21 % later into
100 fF at tt than it does from the operating point, 5.94 ns against 4.92 ns at a 0.1 ns slew, in
the characteriser's deck of both edges (``charz.measure.arc_deck``) run once on the redrawn cell.

Energy
^^^^^^

The Liberty's ``rise_power`` and ``fall_power`` give the energy that VDD, VBH and VBL deliver in
the 50 ns after each edge of A, less the energy of Y's load. Each edge starts from the cell's
operating point. The load's share is its capacitance times the square of the window, split
between the two edges, so a rise and a fall together leave it out.

The boost nodes go on returning into the window for microseconds after the 50 ns, and the cell
gives a little energy back to the rails as they do. The table leaves that out, so a slow cycle
costs slightly less than the sum of the two tables.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Span after each edge, tt, 20 ps into 1 fF
     - A rises
     - A falls
     - Run that made it
   * - 50 ns, as the Liberty takes it
     - 517.4 fJ
     - 622.3 fJ
     - ``study/review/run.sh``, deck ``bsinv_energy.sp``
   * - 1 us
     - 494.3 fJ
     - 619.7 fJ
     - ``study/review/run.sh``, deck ``bsinv_energy.sp``
   * - 10 us
     - 489.8 fJ
     - 614.8 fJ
     - ``study/review/run.sh``, deck ``bsinv_energy.sp``

Over the 10 us after each edge the pair costs 3.1 % less than over 50 ns. The deck's figures
include the load, 1 to 2 fJ an edge. ``tests/test_review_decks.py`` takes the load out of the
50 ns figures as the characteriser does and compares them with the typical Liberty's
``fall_power`` (518.4 fJ) and ``rise_power`` (620.6 fJ) at 20 ps and 1 fF, within 2 %.

Placing the cells
-----------------

You place ``crawl_tap_1`` so that no transistor lies farther than 20 um from one of its ties.
You close every gap in a row with ``crawl_fill_1``, so that the
wells, the pSD band and the ThickGateOx stay continuous. Rows are flipped in turn, so that
neighbouring rows share their VDD or VSS rail.

Every cell, ``crawl_tap_1`` included, covers its top edge with pSD across its whole width, at
least 0.31 um deep. Flipped rows meet there, so the implants of two rows that share a VDD rail
join into one band wherever the cells stand. The generator refuses to write a cell that leaves
this band open. ``crawl_tap_1`` covers only the strip from 0.03 um above its NWell tie to the
edge.

Using the library in OpenROAD
-----------------------------

``block/flow.tcl`` is an OpenROAD script that places and routes a block on the library, and
``make block`` runs it on ``crawl_waitline``. You can follow it for your own block. It reads the
kit's technology LEF ``sg13g2_tech.lef``, then ``lef/crawl_site.lef``, the cells' LEF files and
``lib/crawl_tt.lib``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Step
     - What you do
   * - Floorplan
     - ``initialize_floorplan -site crawl_hv``, with the core's corner on a whole site and row.
   * - Tracks
     - Metal1, Metal3 and Metal5 horizontal at a pitch of 0.42 um from 0, and Metal2 and Metal4
       vertical at a pitch of 0.48 um from 0.24 um. The Metal2 tracks then run over the middle of
       each site, where the cells' pins take a Via1.
   * - Taps
     - ``tapcell -tapcell_master crawl_tap_1 -distance 13.92``.
   * - Power
     - Metal1 rails of 0.44 um that follow the rows, and Metal4 straps joined to them.
   * - Placement
     - ``global_placement`` and ``detailed_placement``, with the pins on Metal2.
   * - Fill
     - ``filler_placement crawl_fill_1`` closes every row.
   * - Routing
     - Signals on Metal2 to Metal4. The cells use only Metal1.
   * - GDS
     - ``python3 -m block.stream`` reads the DEF with the kit's KLayout technology and layer map,
       and draws every cell from its own GDS. It refuses a cell that would come from its LEF.

``tapcell`` gives the first tap of a row ``-distance`` from the row's start, and its rows take
turns, so in one row the taps stand twice that far apart and the taps of the row that shares the
well fill the gaps. A device's nearest tie of its own well therefore lies at most the distance
plus one tap along the row and one row height across it. The distance of 13.92 um is the largest
whole number of sites for which that sum stays within the 20 um of LU.a and LU.b.
``python3 -m layout.template --tap-distance`` prints it.

The routed block
~~~~~~~~~~~~~~~~

``crawl_waitline`` is the timer's block, and each cell joins it when it is built. Its core is
sized for the whole timer, ten rows of 120 sites, so it keeps its footprint as cells join. It
holds the parts below now.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Part
     - Cells when the timer is complete
     - Cells now
   * - Reference clock buffer
     - ``crawl_buf_1``
     - ``crawl_buf_1``
   * - 8-bit ripple counter
     - ``crawl_dff_1`` and ``crawl_inv_1``
     - eight ``crawl_dff_1``, each toggled by a ``crawl_inv_1`` whose output also clocks the next stage
   * - Compare register
     - ``crawl_dff_1`` in a shift chain, with hold-fix cells between the stages
     - none
   * - Programmable pulse delay
     - ``crawl_dly4_1`` and ``crawl_dlysel_1``
     - ``crawl_dly4_1`` between the last counter stage and the wake driver
   * - Wake output
     - ``crawl_bsinv_1``, driven by ``crawl_buf_1``
     - ``crawl_buf_1``, at VDD level
   * - Power-good flags
     - ``crawl_tie_1``
     - ``crawl_tie_1``

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - reference clock
   * - ``wake``
     - output
     - wake request, from the last stage through ``pulse_delay`` and ``wake_driver``
   * - ``alive``
     - output
     - 1 while the always-on domain has power, from the HI output of ``crawl_tie_1``
   * - ``alive_n``
     - output
     - 0 while the always-on domain has power, from its LO output
   * - ``VDD``, ``VSS``
     - supply
     - the Metal4 straps

The figures below are those that ``make block`` printed, with seed 42, in its ``flow: figure``
lines. Utilisation counts every cell but the fill cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 67.20 by 60.48 um
   * - Core
     - 2903.04 um2
   * - Logic cells
     - 8 ``crawl_dff_1``, 8 ``crawl_inv_1``, 2 ``crawl_buf_1``, 1 ``crawl_dly4_1`` and 1 ``crawl_tie_1``, 703.99 um2
   * - Taps
     - 24 ``crawl_tap_1``, 116.12 um2
   * - Fill
     - 861 ``crawl_fill_1``, 2082.93 um2
   * - Utilisation
     - 28.3 %

The cell areas add up to the core's, so every row is full. As a hand check, eight flip-flops of
67.74 um2, eight inverters of 9.68 um2, two buffers of 14.52 um2, one delay cell of 45.96 um2 and
one tie of 9.68 um2 make 703.99 um2, and with 24 taps of 4.84 um2 that is 820.11 um2, or 28.3 % of
2903.04 um2.

``signoff run`` judges the block in its ``routed`` check. It runs the kit's DRC deck on the GDS,
the latch-up rules LU.a and LU.b included, and compares a netlist extracted from the GDS with
the database's. Both pass. The pending list names each cell that the block does not hold yet.
In the picture, which ``make doc`` draws with the same script, the cells
sit near the pins at the bottom edge, and the Metal4 straps run up the core in pairs.

.. image:: crawl_waitline.png
   :width: 70%

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Written by
   * - Liberty, typical
     - ``lib/crawl_tt.lib``
     - ``python3 -m charz``, the characteriser
   * - Liberty, slow
     - ``lib/crawl_ss.lib``
     - ``python3 -m charz``
   * - Verilog
     - ``verilog/crawl_cells.v``
     - ``python3 -m charz.verilog``, from the two Liberty files
   * - LEF
     - ``lef/NAME.lef`` and ``lef/crawl_site.lef``
     - ``python3 -m layout.lef``, from the GDS
   * - Placement
     - ``cells/NAME/NAME.place``
     - ``build/placer/crawl-place``, the placer, from the schematic

``make`` rebuilds every view into ``build/``, and ``signoff run`` compares the committed copies
with the rebuilt ones. ``doc/placer.rst`` describes the placer and gives each cell's width and
the placer's effort. After a change you run ``make views`` to copy the rebuilt views over the
committed ones.

Characterisation
----------------

The characteriser runs ngspice on the netlist that ``signoff extract`` writes for each cell, with
the kit's models. The Liberty files hold the corners below, which are the specification's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Liberty
   * - tt
     - ``mos_tt``, ``cap_typ``, ``res_typ``
     - 3.3 V
     - 25 C
     - ``lib/crawl_tt.lib``
   * - ss
     - ``mos_ss``, ``cap_wcs``, ``res_typ``
     - 3.0 V
     - 125 C
     - ``lib/crawl_ss.lib``

The ff corner is not characterised yet.

Tables and thresholds
~~~~~~~~~~~~~~~~~~~~~

Every delay and transition table has seven input slews and seven loads. Each input is a straight
ramp between the rails, and the slew index is its time from 20 % to 80 % of VDD.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input slew index
     - 0.02, 0.05, 0.1, 0.2, 0.5, 1 and 2 ns
   * - Load index
     - 0.001, 0.002, 0.005, 0.01, 0.02, 0.05 and 0.1 pF
   * - Delay
     - from the input's 50 % crossing to the output's
   * - Transition
     - from 20 % to 80 % of VDD at the output
   * - Input capacitance
     - the charge that the input takes on each edge over VDD, at 0.1 ns and 0.01 pF
   * - Internal energy
     - the supply's energy over the edge, less leakage, and less the load's C VDD\ :sup:`2` on a rising output
   * - Leakage
     - the supply power at the DC operating point of each input state, and the cell's figure is their mean

A cell whose output moves for several states of its other inputs gets, at each table point, the
delay of its slowest state, with the transition of that same state.

The table points of one arc run as copies of the cell in one ngspice run, each with its own supply.
Each edge's window grows until every output has settled within 0.01 % of VDD, so that no edge
starts before the last one has finished. ``make`` characterises every cell at both corners on a
pool of workers, one ngspice thread each, and prints the time that it took.

Leakage runs
~~~~~~~~~~~~

An hv transistor leaks a fraction of a picoampere at 25 C, which ngspice resolves only with
tight tolerances. Each leakage run therefore has these guards.

* The operating point uses an abstol of 1e-16.
* A run fails when its log shows gmin or source stepping failing, or the fallback to a transient operating point.
* The currents into each cell's ports must sum to zero within 1 % of the largest.
* The first input state of every cell is run again with abstol and gmin ten times lower, and its leakage must move by less than 1 %.
* Each output must sit within 10 % of VDD of the level that its function gives.

A port current under the abstol of 1e-16 A is below what the run resolves and counts as zero. A
cell with an input must show some current. ``crawl_tie_1`` has no input and no transistor that is
off between its rails, so at both corners every current of its run lies under the floor, and its
Liberty gives a leakage of 0. Its outputs are checked at their levels all the same.

The kit's PSP model puts a fixed conductance of 1e-15 S from drain to source inside every
transistor (``GMIN`` in its ``PSP103_module.include``), which ngspice's ``gmin`` option does not
change. It carries 3.3 fA through each off transistor at 3.3 V, and the leakage figures include
it. With A low, ``crawl_inv_1`` draws 19.0 fA at tt, and its off NMOS reports a drain current of
15.7 fA without that conductance, so it makes about a sixth of the inverter's leakage at 25 C.
These figures are those that ``python3 -m pytest tests/test_study.py -s -k drain`` printed. At ss
the conductance carries 9 fW at 3.0 V, against the 44.7 pW of ``lib/crawl_ss.lib``.

Flip-flops
~~~~~~~~~~

``crawl_dff_1`` stores D on the rising edge of CLK. You describe a flip-flop in
``charz/cells.toml`` by the clock and data pins of its Liberty ``ff`` group, and its one output
follows the stored state IQ.

.. code-block:: toml

   [crawl_dff_1]
   outputs = { Q = "IQ" }
   ff = { clocked_on = "CLK", next_state = "D" }

The characteriser takes a flip-flop with one clock, one data pin and one output, and refuses any
other. Its Liberty group holds an ``ff (IQ, IQN)`` group with CLK as its clock pin, and these
figures.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Liberty group
     - Index
   * - CLK to Q delay and transition
     - ``timing`` on Q with ``timing_type : rising_edge``
     - the library's slews and loads
   * - Setup and hold of D rising and falling
     - ``timing`` on D with ``setup_rising`` and ``hold_rising``
     - D slew and CLK slew
   * - Least width of a high and a low CLK pulse
     - ``timing`` on CLK with ``min_pulse_width``
     - CLK slew
   * - Energy of a clock edge while Q holds
     - ``internal_power`` on CLK
     - the library's slews
   * - Energy of a clock edge that switches Q
     - ``internal_power`` on Q, related to CLK
     - the library's slews and loads
   * - Capacitance of CLK and D
     - ``capacitance`` on each input
     - none
   * - Leakage
     - ``leakage_power`` for each state of CLK, D and IQ
     - none

In ``rise_constraint`` and ``fall_constraint``, a setup or hold table belongs to the rising or the
falling D, and a pulse width table to the high or the low pulse.

Each measurement is a transient of a single copy of the cell that starts from its own operating
point. The clock first stores a known level, so that every trial starts from a state that the
flip-flop holds, whatever state the operating point found. The trials of one step run one after
another in one ngspice run. They use the tolerances that sign-off simulates with, which are
looser than those of the combinational arcs and move the clock-to-output delays by 2 ps and the
transitions by 5 ps at most.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Definition
   * - Setup
     - the least time from D's 50 % crossing to that of the rising CLK for which Q takes the new D
       with a clock-to-output delay at most 10 % over that of a far gap, at a load of 0.001 pF
   * - Hold
     - the least time from the rising CLK's 50 % crossing to that of D for which Q keeps the old
       D with the same delay, so a negative hold lets D move before the clock
   * - Pulse width
     - the least time between the two 50 % crossings of a CLK pulse for which the pulse stores D
       with the same delay, the wider of the pulses that store a 0 and a 1
   * - Stored level
     - Q within 10 % of VDD of its rail at the end of the trial
   * - Constraint index
     - D slew and CLK slew of 0.02, 0.2 and 2 ns
   * - CLK energy
     - the supply's energy over a clock edge with D equal to Q, the larger of D low and D high
   * - Q energy
     - the supply's energy over a clock edge that switches Q, less the CLK pin's figure at that slew,
       and less the load's C VDD\ :sup:`2` on a rising Q
   * - Capacitance
     - the charge that the pin takes on each edge over VDD, the larger over the states of the other
       input and, for CLK, also of edges that switch Q
   * - Leakage
     - the supply power at the DC operating point of each state of CLK, D and IQ

Since the CLK pin's energy counts on every clock edge, a power tool that adds it to Q's on the
edges that switch Q gets the whole energy of such an edge. For leakage, a transient walks each
copy of the cell into its state and writes its node voltages, which then lead the operating point
to that state, as nodesets. Q must sit at IQ there.

Setup, hold and pulse widths are found by bisection in 9 steps. Every search starts from a
bracket whose two ends are simulated first, and a bracket that does not hold a pass at one end
and a fail at the other stops the run. The far gap, whose delay the 10 % is taken against, lies
2 ns past the passing end. Each figure is the passing end of its last bracket, so the cell works
at every limit that the tables give. All searches of one table run together, one ngspice run for
each step.

.. list-table::
   :header-rows: 1

   * - Search
     - Passing end
     - Failing end
   * - Setup
     - 1.0 ns
     - -0.5 ns
   * - Hold
     - 0.5 ns
     - -1.0 ns
   * - Pulse width
     - 1.5 ns
     - 0 ns

A bracket widens beyond these ends by a quarter of the ramp of each edge, and a pulse width's by
half the ramp of the clock. The last bracket is then 3 ps wide at the fastest slews and 9 ps at
the slowest.

Before a flip-flop's layout is extracted, you can characterise its schematic as a stand-in. Copy
it into a folder with the other cells' extracted netlists, put a LEF of its size beside their
LEF files, and pass both folders with ``--extracted`` and ``--lef``. Keep such figures out of
``lib/``, since ``signoff run`` judges the extracted cell.

Verilog view
~~~~~~~~~~~~

Each module models the cell's function and carries a ``specify`` block. Every delay is a
``min:typ:max`` triplet in ns, with min and typ from the tt Liberty file and max from the ss file,
read at an input slew of 0.1 ns and a load of 0.01 pF. Tap and fill cells are empty modules. A
flip-flop's module stores D on the rising edge of CLK, and its ``$setup``, ``$hold`` and
``$width`` checks are read from the tables at the same point.

Cells beside the kit's own
--------------------------

The tables compare each logic cell with the kit's nearest cell, each at its own supply. Delays
and transitions are at an input slew of 0.1 ns and a load of 0.01 pF. The figures of the CRAWL
cells are those of ``lib/``. The kit's cells were characterised by the same code, on the netlists
that ``signoff extract`` writes for them, at the kit's typical corner (``mos_tt``, 1.2 V, 25 C)
and its slow corner (``mos_ss``, 1.08 V, 125 C). ``crawl_tie_1`` stands beside the kit's
``sg13g2_tiehi`` and ``sg13g2_tielo`` together, since it gives both levels. ``make doc`` wrote the
tables, by running ``python3 -m charz.reference``.

.. include:: kit_comparison.rst

At its own supply, ``crawl_inv_1`` is 1.3 to 1.5 times slower than the kit's inverter and has 1.8
times its input capacitance and area. ``crawl_buf_1`` is 1.8 to 1.9 times slower than
``sg13g2_buf_1`` and twice its area. Both leak 160 to 180 times less at 25 C and 7 times less at
125 C, which is what the library is for. ``crawl_tie_1`` takes two thirds of the area of the kit's
two tie cells. ``crawl_dly4_1`` gives 5.5 times the delay of ``sg13g2_dlygate4sd3_1`` in 2.8
times its area, and leaks 680 times less at 25 C and 23 times less at 125 C.

Leakage per picosecond of delay
-------------------------------

A delay cell leaks for as long as the timer waits, so what it costs is its leakage over the delay
that it gives. ``doc/leakage.rst`` gives that figure for ``crawl_dly4_1`` beside the kit's
``sg13g2_dlygate4sd1_1`` to ``sd3_1``, measured two ways on the extracted netlists. The DC way
takes the supply power at the operating points with the input low and high. The two-period way
is eq. (3) of the bootstrapped inverter brief (Ho, Chang and Su, section III-B), which
subtracts the energy of one transient period from that of a longer one. ``make doc`` writes the
page and its plot with ``python3 -m study``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Delay (ps)
     - Leakage (pW)
     - Leakage per ps (fW)
   * - ``crawl_dly4_1``
     - tt, 3.3 V, 25 C
     - 2347
     - 0.557
     - 0.237
   * - ``sg13g2_dlygate4sd3_1``
     - typical, 1.2 V, 25 C
     - 435
     - 376
     - 867
   * - ``crawl_dly4_1``
     - ss, 3.0 V, 125 C
     - 3744
     - 76.9
     - 20.5
   * - ``sg13g2_dlygate4sd3_1``
     - slow, 1.08 V, 125 C
     - 670
     - 1799
     - 2684

Per picosecond of delay, ``crawl_dly4_1`` leaks 3,600 times less than ``sg13g2_dlygate4sd3_1`` at
25 C and 130 times less at 125 C. Both ways agree within 0.004 % for every cell and corner, and
``signoff run`` holds the agreement of ``crawl_dly4_1`` to the specification's 10 % at tt and ss
through its bench ``leakage``. The figures are those of ``doc/leakage.rst``.

How the characteriser was checked
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run`` simulates the Liberty figures of every logic cell again, and its ``arcs`` items
pass at both corners. The unit test ``tests/test_reference.py`` also characterises
``sg13g2_inv_1`` and ``sg13g2_buf_1`` at the kit's slow corner on the kit's own table grid and
compares the results with the kit's slow Liberty file. The figures below are those that
``python3 -m pytest tests/test_reference.py -s`` printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``sg13g2_inv_1`` against the kit's slow Liberty file
     - ``sg13g2_buf_1`` against the kit's slow Liberty file
   * - Delays and transitions, mean over each table
     - within 4.2 % to 6.6 %
     - within 1.0 % to 2.0 %
   * - Delays and transitions at the fastest input and the largest load
     - within 0.8 %, where rise and fall differ by 15 % to 25 %
     - within 1.1 %, where rise and fall differ by 15 % to 24 %
   * - Rise plus fall energy, mean over the points where the load's C VDD\ :sup:`2` is under 15 times the kit's figure
     - 4.7 % higher, over 17 points
     - 3.0 % higher, over 35 points
   * - Input capacitance
     - 10 % higher
     - 20 % higher, past the test's 15 %
   * - Leakage in each input state
     - within 2.5 %
     - within 1.8 %

The buffer's input capacitance misses the test's bound of 15 %. The test stays in as an expected
failure, and the cause is not known yet.

The unit test ``tests/test_charz_sequential.py`` checks the flip-flop's figures against plain
transients on the schematic of ``crawl_dff_1`` at tt. At a D slew of 0.02 ns and a CLK slew of
2 ns, the bisection gives a setup of 144.3 ps for a rising D, where a sweep of the D edge in 10 ps
steps fails at 130 ps and passes at 140 ps, and the last bracket is 6.2 ps wide. At 0.1 ns and
0.01 pF, the clock-to-output table gives 578.8 ps for a rising Q and 624.6 ps for a falling one,
where a plain transient with the arc runs' tolerances gives 577.8 ps and 622.8 ps. These figures
are those that ``python3 -m pytest tests/test_charz_sequential.py -s -k plain`` printed.

The kit's tables were not made with a straight input ramp, so its rows with slow inputs differ
from these runs by up to 20 %. The kit's typical Liberty file gives 1.5 times the leakage that the
kit's models give with A high, so the leakage comparison is made at the slow corner only.
