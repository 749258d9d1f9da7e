Design review
=============

This page keeps the findings of the design review of CRAWL in one table. For each finding you can see the case that fails, how severe it is, what the design does about it, and the test or run that covers it.

So far the row template, the cells ``crawl_inv_1``, ``crawl_buf_1``, ``crawl_tie_1``, ``crawl_dly4_1``, ``crawl_dff_1``, ``crawl_bsinv_1``, ``crawl_tap_1`` and ``crawl_fill_1``, the placer, the characteriser and the routed block ``crawl_waitline`` exist. The cells' DRC, abutment, LVS, parasitic extraction, LEF, originality, logic, Liberty and arcs items pass in ``signoff run signoff/crawl.toml`` at tt and ss, which ends SIGNOFF OPEN because the other cells and views are not built yet and stand in ``signoff/pending``. Where a test belongs to a part that is not built yet, the table names that part.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 14 6 25 25 27

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Full-swing input on the boost capacitors
     - high
     - If A drove CBP and CBN directly from 0 V to 3.3 V, a rising edge would lift NP to 2.2 + 0.8 x 3.3 = 4.84 V, which is 1.5 V into the NWell. A falling edge would pull NN to -1.54 V, into the substrate.
     - The cell has its own input stage, which ends in an inverter on VBH and VBL. Only window-level nodes drive the boost capacitors.
     - The bsinv bench with A driven by ``crawl_buf_1`` at every corner and temperature, when ``crawl_bsinv_1`` and ``crawl_buf_1`` are built.
   * - 2
     - Window-level output into a VDD-level gate
     - high
     - A 3.3 V hv inverter whose input sits at 1.1 V or 2.2 V has both transistors on. It draws microamperes where it should leak a fraction of a picoampere. Case 3 of the second table gives the figures for ``crawl_inv_1``.
     - Y may drive only window-level receivers. The datasheet and the Liberty state this, and the block takes Y to a window-level output pin.
     - The datasheet and Liberty of ``crawl_bsinv_1``, and the bsinv bench, which loads Y with a second ``crawl_bsinv_1``, when the cell is built. Case 3 of the second table shows that this load draws current unless the input stage changes.
   * - 3
     - Gate lengths below the oxide rating
     - high
     - A VGS of 3.3 V is rated only for NMOS gates of 0.6 um and PMOS gates of 0.5 um or longer (SG13G2 Process Specification, sections 2.4 and 2.5). A 0.6 um NMOS pair with a shared contact needs a 0.98 um pitch, which the first proposal of 0.96 um did not give.
     - Every gate is at least 0.6 um long for NMOS and 0.5 um for PMOS. Devices sit on the 5 nm grid with gaps taken from the rules, and each cell's width is rounded up to whole sites.
     - DRC and LVS of every cell, which pass for ``crawl_inv_1``, ``crawl_tap_1`` and ``crawl_fill_1``. The schematic rule test ``tests/test_schematic_rules.py`` reads every schematic and fails on any shorter gate, and the placement reader refuses one too. Both run in ``make check``.
   * - 4
     - Oxide limit tied to the corner supply
     - high
     - With the limit set to each corner's own VDD, an ff corner at 3.6 V would pass while every gate sat 0.3 V above its rating.
     - The oxide limit is 3.3 V at every corner, and no corner runs above 3.3 V. The ff corner uses 3.3 V at -40 C.
     - The locked row ``bsinv_oxide`` and the locked corner table, which holds tt at 3.3 V and ss at 3.0 V. The bsinv bench supplies the figure when ``crawl_bsinv_1`` is built. The ff corner is not in the lock yet and stays on the pending list.
   * - 5
     - Thin window margin and supply sequencing
     - high
     - The junction margin is (1 - beta) x VDD / 3, only 55 mV at a beta of 0.95. If VDD and VBH are up while VBL still sits at 0.4 V, an edge with a beta of 0.8 pulls NN to 0.4 - 0.8 x 1.8 = -1.04 V. If VDD collapses while VBH holds, every p+ diffusion at VBH is forward-biased.
     - The window is a ratio of VDD. The bench ramps the three supplies together and with each one skewed by its tolerance, and it collapses VDD.
     - The power-up and power-down runs of the bsinv bench, row ``bsinv_junction``, when ``crawl_bsinv_1`` is built. Case 2 of the second table shows that the power-down part of this fix is not enough.
   * - 6
     - Small inverter at threshold on slow, cold silicon
     - medium
     - A source-to-body bias of VDD / 3 raises the PMOS threshold at ss and -40 C above the 1.0 V window, so the inverter on VBH and VBL barely turns on. That case had not been simulated.
     - MP1, MN1, MP2 and MN2 may take their gate drive rail to rail from VDD and VSS. The bsinv rows run at -40 C and 125 C at every corner.
     - The locked rows ``bsinv_junction``, ``bsinv_oxide`` and ``bsinv_boost``, which list -40 C, 25 C and 125 C. The bsinv bench supplies their figures when ``crawl_bsinv_1`` is built.
   * - 7
     - Long delay gates in fixed placer columns
     - medium
     - A 2 um gate needs 2.38 um, five sites, but a placer that gives every finger one 0.96 um column draws the cell too narrow, in both the solver and the enumerator.
     - In both the solver and the enumerator, the gap between two gates follows from their lengths and from whether the diffusion between them is contacted.
     - The placer test case ``long_gates``, two-high stacks of 2 um gates, where the solver and the enumerator both give 12 sites and equal costs (``tests/test_placer.py``).
   * - 8
     - Exhaustive check too large at eight fingers
     - medium
     - The two rows are searched together, so eight fingers in each row give (8! x 2^8)^2 candidates, about 10^14, which is days of search.
     - The enumerator takes only cells with at most six fingers in each row, about 2 x 10^9 candidates. It fails past 10^10 candidates and prints how many it tried.
     - ``tests/test_placer.py`` checks that the enumerator refuses a cell with seven fingers in a row, and that it fails one candidate past a given limit and passes at that limit.
   * - 9
     - Boost figure blind to the lower capacitor
     - medium
     - Eq. (1) of Design of a Subthreshold-Supply Bootstrapped CMOS Inverter Based on an Active Leakage-Current Reduction Technique, section III-A, covers only CBP. With CBN open the cell still inverts without boost, and a figure taken on NP alone does not move.
     - The figure is the smaller of the two nodes' efficiencies, taken on both edges.
     - The fault ``boost_cap_open_design``, which joins CBN to ``drive`` in the schematic and the layout alike and fails ``spec:bsinv_boost`` in ``signoff run``.
   * - 10
     - Select-swap fault escaping its check
     - medium
     - A fault build that re-characterises lets the Liberty follow the fault. An A to X arc without a ``when`` condition is simulated at code 3 only, and the swap leaves code 3 alone.
     - ``select_swap`` fails ``spec:dlysel_steps``, because its delays come out in the order d0, d2, d1, d3 with one falling step. ``select_swap_arcs`` fails ``arcs`` through one arc for each select code. Fault builds keep the committed Liberty.
     - The faults ``select_swap`` and ``select_swap_arcs``, added with ``crawl_dlysel_1``.
   * - 11
     - Wrong leakage from tight simulator tolerances
     - high
     - At an abstol of 1e-17 the operating point fails and ngspice falls back to a transient without stopping. The leakage that it then prints for an inverter has the wrong sign and is hundreds to thousands of times too large. A tenfold lower gmin gives the same wrong figure, so a check on gmin alone passes it.
     - Leakage runs use an abstol of 1e-16. A run fails when its log shows stepping failure or the transient fallback, the currents into the cell must sum to zero, and one point is repeated with abstol and gmin ten times lower.
     - The characteriser's unit tests in ``tests/test_charz_numerics.py``, among them a garbled log, a log with the fallback and logs with failed stepping, and the leakage study when it is built. ngspice 45 did not fall back on the extracted inverter at abstols from 1e-17 down to 1e-22, so the failing logs are a real log with ngspice's own messages inserted.
   * - 12
     - CI budget without slack
     - high
     - The step budgets filled exactly 60 minutes with no install step, and a fault built with ``make`` re-characterised and re-routed for about 10 minutes each.
     - The budget totals 45 minutes with installs. Characterisation puts many points into one ngspice run, and a fault build redraws only the patched cell.
     - The step times that ``make check`` prints on every CI run.
   * - 13
     - Y loses its level during the timer's wait
     - high
     - With A held, MP1 and MN2 are fully off, so only junction leakage sets NB. On about 100 fF a leakage of 0.1 pA moves NB by 1 V in a second, and at mid-window both MPD and MND conduct.
     - Each boost node of both bootstrapped stages has a weak transistor with a 10 um gate, MPH from VBH to NP and MNH from VBL to NN, which returns it into the window in both input states. NB follows the node that its switch joins it to, so the operating point is the state after any wait.
     - Row ``bsinv_hold`` of the ``bsinv`` bench, read at the operating points and after a 200 ms idle, at every corner and temperature. ``test_hold_is_y_from_the_operating_point`` and ``test_idle_must_settle_the_boost_nodes`` in ``tests/test_bsinv_bench.py``.
   * - 14
     - A window that holds while VDD collapses
     - high
     - With VDD at 0 V and VBH at 2.2 V, a p+ source at VBH carries 358 uA into its NWell.
     - The datasheet requires VSS <= VBL <= VBH <= VDD at every instant and a window that follows VDD by its ratio. The bench ramps the supplies that way, nominal and with each rail skewed by its tolerance.
     - Rows ``bsinv_junction`` and ``bsinv_ramp_forward`` of the ``bsinv`` bench. ``test_window_order_on_the_ramps`` in ``tests/test_bsinv_bench.py``. The block's window source comes with the cell's place in ``crawl_waitline``, which is not built yet.
   * - 15
     - One bootstrapped inverter cannot drive another
     - high
     - An input stage on VDD and VSS with its input at a window level conducts through both transistors, and MP1 gated straight from a window-level A drains the boost.
     - A drives an inverter on VBH and VBL first. MP1 and MN1 take their gates from NB, which reaches the boosted NP or NN, so no gate drive leaves the window except by the boost itself, and both input swings work alike.
     - Row ``bsinv_window_input`` of the ``bsinv`` bench, whose operating points hold A at VSS, VBL, VBH and VDD, and whose Y drives a second ``crawl_bsinv_1``. ``test_window_ratio_picks_the_greater_level`` in ``tests/test_bsinv_bench.py``.
   * - 16
     - No circuit keeps every junction reverse-biased to the end of a power-down ramp
     - high
     - Below about 0.45 V no transistor can keep a boost node following VDD on a 1 ms ramp.
     - The junction margin counts while VDD is at or above 1.0 V. Below it, the bench reads each device's forward body current, which must stay at or below 1 nA. The datasheet allows ramps of 1 ms or longer.
     - Rows ``bsinv_junction`` and ``bsinv_ramp_forward``. ``test_floor_between_margin_and_forward_current`` and ``test_forward_current_is_the_lone_junction_current``, which checks the body current against the junction biased alone in a one-device deck.
   * - 17
     - A static path that holds a boost node at VDD or VSS fails on every ramp
     - medium
     - A node held at VDD has no margin at rest and falls behind VDD on a ramp.
     - MPH and MNH return NP and NN to VBH and VBL, which leaves VDD / 3 of headroom.
     - The ramp runs of the ``bsinv`` bench, row ``bsinv_junction``.
   * - 18
     - A window-level input is very slow at ss and -40 C
     - medium
     - A window-gated hv PMOS with 1 V of reverse body bias carries nanoamperes, so one cell driving another is far slower, and its delay has not been measured.
     - The Liberty times A with a full swing only, and the datasheet says so. The boost row is read on the cell driven at full swing, and the hold, junction and oxide rows cover both cells.
     - The ``bsinv`` bench. The chain of ten with window-level inputs, at every corner and temperature, is not run yet.
   * - 19
     - The window sat on its bounds, so any tolerance broke them
     - medium
     - A window on its bounds with an outward skew of 66 mV lifts NP above VDD and pulls NN below VSS.
     - The window is 0.345 VDD to 0.655 VDD with a tolerance of 0.01 VDD, so with its tolerance it stays inside VDD / 3 to 2 VDD / 3. The characteriser refuses a window that leaves its bounds. The bench reads the junction margin at each node's peak.
     - ``test_window_refused`` and ``test_window_just_inside_its_bounds`` in ``tests/test_charz_window.py``, ``test_junction_margin_by_the_peak_boost`` in ``tests/test_bsinv_bench.py``, and the skewed ramp runs of the bench. The supply study that sets the window against delay and leakage is not run yet.
   * - 20
     - The boost capacitors could not be wired, and the router could cross their stacks
     - medium
     - ``cap_cmim`` has its bottom plate on Metal5 and its top plate on TopMetal1, and a stack left open in the LEF can be crossed by a block route.
     - The cell draws each stack from Metal1 to TopMetal1, and its LEF blocks every layer that it uses above Metal2 over the whole cell.
     - The ``lvs`` and ``lef`` items of ``crawl_bsinv_1``, the planted fault ``boost_cap_open``, which ``lvs`` catches, and ``test_bsinv_blocks_every_upper_layer`` in ``tests/test_lef.py``. The routed block does not hold the cell yet.
   * - 21
     - Placer effort counted twice
     - high
     - z3 keeps one running count for each context. The placer added the tie-break solver's count, which already held the optimisation's, to the optimisation's, so a cell whose optimisation took over half its rlimit was refused after its first tie-break call, and every reported count was about twice the work.
     - The effort is the count after the last call, and each call may use only the rlimit less the count so far.
     - ``test_effort_counted_once`` in ``tests/test_placer.py`` reads the count after every call of aoi21, checks that it only grows and that its last value is the effort, and places the cell with an rlimit one unit above the effort, where the calls before the last already take over half. One unit less fails.
   * - 22
     - A CI run past 60 minutes
     - high
     - A default rlimit of 2e9 would have decided a flip-flop in about 12 minutes, and a test that solved a flip-flop-size case again would have added as much.
     - Every library cell states its rlimit in its schematic and must decide within half of it. ``make place`` has 5 minutes. The tests check the committed placements with ``crawl-place check`` and compare them with the rebuilt ones rather than solving them again, and the large cases run only in ``make placer-study``.
     - ``test_committed_placement_checked``, ``test_library_cell_within_half_its_rlimit`` and ``test_stated_rlimit_half_kept`` in ``tests/test_placer.py``, the step times of every CI run, and the scaling table in ``doc/placer.rst``.
   * - 23
     - Two planned cells could not be placed
     - high
     - ``crawl_bsinv_1`` holds ``cap_cmim`` instances, which the placer read as transistors and refused. ``crawl_dlysel_1`` may need fourteen to nineteen fingers a row.
     - The placer lists devices that are not transistors and leaves them to the wiring script. A cell that can't be decided whole is placed in parts, with the split in its schematic and each part's optimum stated as proven for that part alone.
     - ``test_other_devices_left_to_wiring``, ``test_placed_in_parts`` and ``test_bad_parts_refused`` in ``tests/test_placer.py``, and the cases ``select_delay`` and ``select_delay_parts`` of the scaling table, with twenty fingers a row.
   * - 24
     - The enumerator's bound did not bound test time
     - medium
     - The six-by-six case has about 2e9 candidates and takes about 15 minutes, inside a 3-minute test row. A committed result that recorded only its command would go stale unseen when the schematic, the limits or the rules changed.
     - The full six-by-six run belongs to ``make placer-study``, outside ``make check``. Its result carries SHA-256 hashes of its inputs and fails as stale when one differs. The tests give the enumerator a bound of 15,000,000 candidates, just above their largest case.
     - ``tests/test_placer_record.py``, with its stale-record cases, and the enumerator calls in ``tests/test_placer.py``.
   * - 25
     - A lever could lose the optimum unseen
     - medium
     - Columns pack to the left, so a row and its mirror image can differ in span. Mirror breaking or pairing switched on only for large cells, where no enumerator runs, could keep the dearer arrangement.
     - Pairing, mirror breaking and the local search only find an upper bound, and every proof runs without them. Every lever runs in the same mode on every cell, the small cases included.
     - ``test_solver_against_enumerator`` on every small case with the default levers, and ``test_levers_keep_the_optimum``, which places aoi21 with each lever on and off and compares each result with the enumerator's.
   * - 26
     - No cell input can keep the oxide row at tt
     - high
     - At tt VDD is 3.3 V, the oxide rating, and the row counts gate to body. ``crawl_buf_1`` driving A overshoots VDD on its falling input edge, the more the faster that edge, which puts more than 3.3 V from the NMOS gates on A to the substrate, and its undershoot does the same from the input PMOS gate to its NWell. A heavier load on A only lowers the kick, and a series device on A would put a diffusion on A and fail the junction row instead.
     - Nothing inside the cell meets the row at tt. ``bsinv_oxide`` stays on the pending list with this cause. A run over VDD, with the buffer driven from library cells and from the tables' fastest slew, finds the highest supply at which the row holds, and the datasheet gives it as the cell's supply.
     - Rows ``bsinv_oxide`` and ``bsinv_oxide_driven``, which the cell misses at tt by up to 110.5 mV behind the fastest slew and which stay on the pending list with this cause. ``signoff sim signoff/crawl.toml bsinv --corner tt --at vdd=3.18,3.185,3.19,3.195,3.2 --at temp=-40,25,125`` meets both up to 3.19 V at all three temperatures, from 1.9 mV, and misses them at 3.195 V. The datasheet gives 3.19 V as the cell's highest supply. The bench's operating points solve with KLU, since with ngspice's default solver the one with A at VDD failed to converge at 3.25 V.
   * - 27
     - Window-level PMOS too slow for a 1 ms ramp at ss and -40 C
     - high
     - A PMOS with its source at VBH and its NWell at VDD has about 1 V of reverse body bias and carries only picoamperes at ss and -40 C. On power-down the load cell's ``inverted``, held by its input PMOS, lags VBH and ends above its NWell's margin while VDD is still above 1.0 V.
     - The datasheet gives the fastest ramp at which the junction row holds, and the bench ramps at it. A ramp slower than 1 ms is a listed miss with its figure.
     - ``make ramp-study`` runs the bench's ten ramp runs at both corners and three temperatures over a range of rises and falls and writes ``doc/bsinv_ramp.rst``. Every rise from 0.1 ms holds. A fall of 1 ms misses by 71.8 mV at ss and -40 C, and every fall on its grid from 10 ms holds, the least margin 6.1 mV. The datasheet allows a rise of 1 ms and a fall of 10 ms, and row ``bsinv_junction`` of ``signoff run`` is met at those ramps, from 6.05 mV at ss and -40 C. The fall slower than 1 ms is the listed miss ``plan:miss:bsinv_ramp``.
   * - 28
     - The pre-driver was too weak for the boost
     - high
     - On the first layout the pre-driver's boost decayed before ``drive`` had finished its swing, MP2 and MN2 joined NB to its boost node only after that node had moved, and NP's precharge stalled below VBH. The boost row read 46.3 % at ss and -40 C and 68.5 % at best.
     - MP2 and MN2 take their gates from ``pre_nb``, which is boosted beyond the window on each edge. MPD_PRE is 15 um wide in 8 fingers rather than 3 um, the pre-driver MIMs are 28 um long rather than 7 um, and MP1_PRE and MN1_PRE are 1 um wide rather than 0.3 um, so that the pre-driver's boost nodes recover within half a 10 MHz period. CBP and CBN are 60 um long rather than 23.5 um. MP1 and MN1 are shorter and wider, so that NP and NN recover within half a 10 MHz period at ss and 125 C. The pre-driver's keepers keep their 10 um gates rather than growing to 20 um, since its MIMs are four times larger and already hold the boost through the edge, and the bench's 10 kHz run on the schematic with 5 um keepers left ``drive`` 0.14 V short of VBH 50 us after an edge at ss and -40 C, which cut NN's boost to 72.5 %. The output stage carries its own well and substrate tie, so that it can stand beside the pre-driver and ``pre_nb`` stays under its own stage's plates. The cell grows from 158 to 389 sites.
     - Row ``bsinv_boost`` of the ``bsinv`` bench in ``signoff run`` on the redrawn extracted cell, met from 83.6 % (ss and -40 C, NN on the 10 kHz run) to 86.6 % at every corner and temperature with 200 fF on Y beside a second ``crawl_bsinv_1``. A lighter load gives less boost, and a second ``crawl_bsinv_1`` alone on Y gives less than the specification's 80 %. The fault ``boost_cap_open_design``, which joins CBN to ``drive`` in both views, fails that row, since Y then never rises through the window's middle within half a 10 MHz period and such an edge counts as no boost (``test_boost_counts_none_where_y_never_rises`` in ``tests/test_bsinv_bench.py``). The hand check ``test_boost_by_the_capacitive_divider`` stays a listed miss, since the divider overstates the boost by about 10 %.
   * - 29
     - The hv models end at 10 um of gate length
     - medium
     - The kit's hv models cover gate lengths up to 10 um and finger widths from 0.3 um to 10 um. The schematic rule check refused only short gates, so a longer keeper would have simulated outside the models unseen.
     - The schematic rule check refuses a gate longer than 10 um and a finger narrower than 0.3 um or wider than 10 um. A longer keeper is drawn as a series stack.
     - ``tests/test_schematic_rules.py``, with the cases ``nmos_too_long`` and ``pmos_too_long`` 5 nm past 10 um, ``finger_narrow`` 5 nm under 0.3 um, ``finger_wide`` 5 nm past 10 um, ``bad_fingers`` with a finger count that is not whole, and ``model_range_edges`` with a device on each bound, which passes.
   * - 30
     - Supply chosen behind a slow edge
     - medium
     - An ideal 1 ns ramp into ``crawl_buf_1`` chose 3.26 V. Library drivers kick A further past VDD.
     - The bench drives the buffer from library cells and the fastest slew.
     - Row ``bsinv_oxide_driven``.

Further cases
-------------

A second reading of the plan and the process specification raised three more cases before anything had been simulated. All three hold. Two of them now have a short deck in ``study/review/``. You run both from the top of the repository with ``study/review/run.sh``, which works in ``build/review/`` and prints each figure. Both run at tt and 25 C.

.. list-table::
   :header-rows: 1
   :widths: 3 27 12 30 28

   * - #
     - Case
     - Status
     - Rule for the design
     - Run and result
   * - 1
     - The boosted nodes of ``crawl_bsinv_1`` are dynamic. While the timer waits with A high, NB and NP sit near 3.08 V with MP1 and MN2 off, and only junction leakage acts on them. A leakage of 0.1 pA moves a 100 fF node by 1 V in a second, and far faster at 125 C. Once NB reaches 1.65 V, MPD and MND each see only 0.55 V of gate drive and Y is no longer held. NN fails the same way with A low. Design of a Subthreshold-Supply Bootstrapped CMOS Inverter Based on an Active Leakage-Current Reduction Technique, section II, shows its NP falling from 389 mV to 303 mV within one period.
     - Met on the extracted cell at tt and ss, at -40, 25 and 125 C.
     - Each state of NB needs a static path back to its window rail, for example a weak PMOS from VBH to NP and a weak NMOS from VBL to NN, both gated by NB. These let the boost leak away but stop NB at about VBH or VBL, so Y keeps its level. The bsinv bench, when ``crawl_bsinv_1`` is built, must fail unless Y holds after the longest wait at every corner and temperature. The locked row ``bsinv_hold`` now asks for this.
     - The ``bsinv`` bench in ``signoff run``. Y of both cells sits within 0.0002 % of the window of its rail at every operating point and after a 200 ms idle.
   * - 2
     - The plan's power-down run cannot meet the 0 mV junction limit. With VDD collapsed to 0 V and VBH held at 2.2 V, the p+ diffusions of MP1 and MPD at VBH are 2.2 V forward-biased to their NWell, whatever their size. A pure ratio ramp fails as well. Start at tt with NP boosted to 3.08 V and floating, then let VDD fall 3.3 V and VBH fall 2.2 V. At a beta of 0.8, coupling lowers NP by at most 0.8 x 2.2 + 0.2 x 3.3 = 2.42 V, which leaves NP 0.66 V above a dead NWell.
     - Met on the extracted cell at the datasheet's ramps, a rise of 1 ms and a fall of 10 ms, with the window following by its ratio and skewed by its tolerance. A faster fall misses at ss and -40 C, and the datasheet forbids it.
     - The window source must keep VBH at or below VDD at all times and discharge CBP and CBN as soon as VDD starts to fall. It belongs in the block and in the power-down run of the bsinv bench, which checks it when ``crawl_bsinv_1`` is built. A power-down run that holds VBH while VDD collapses fails by construction, so the bench drives the supplies as that source does.
     - ``study/review/run.sh``, deck ``powerdown_junction.sp``. An ``sg13_hv_pmos`` of 1 um by 0.5 um with its gate and source at 2.2 V and its NWell at 0 V carries 358 uA through its source junction. As a second figure, the same device with its drain at 2.2 V as well draws 559 uA from its body, or 279 uA for each junction, which is within 30 % of the first. With the NWell at 3.3 V the body current is below 1 fA. The model has no well or rail resistance, so the figures show heavy conduction rather than the current on silicon.
   * - 3
     - The datasheet lets one ``crawl_bsinv_1`` drive another, which fails. With Y high at 2.2 V, an input stage on VDD and VSS has 2.2 V on its NMOS and 1.1 V on its PMOS, and both conduct. If A instead gated MP1 directly, MP1 would have 0.88 V of drive against NP at 3.08 V and would drain the boost.
     - Met on the extracted cell. Its input inverter sits on the window, and MP1 takes its gate from NB.
     - The input stage of ``crawl_bsinv_1`` must accept both a VSS to VDD swing and a VBL to VBH swing without static current, for example through a level shifter. The bsinv boost, junction and leakage runs repeat with A swinging from VBL to VBH, when the cell is built.
     - ``study/review/run.sh``, deck ``window_input.sp``. ``crawl_inv_1`` on 3.3 V draws 23.7 uA with A at 1.1 V and 13.7 uA with A at 2.2 V. With A at 0 V it draws 0.019 pA, and with A at 3.3 V it draws 0.34 pA. As a second figure, its NMOS alone, biased at the same gate and drain voltages, carries the same currents to four digits.

Found by the routed block
-------------------------

The first routed run of ``crawl_waitline`` failed the kit's rules pSD.a and pSD.b at one point on a shared VDD rail, where a ``crawl_tap_1`` in one row stood diagonally beside a ``crawl_inv_1`` in the flipped row. The tap cell had no pSD at its top edge, so two pSD corners touched across the rail. Signoff's abutment check sets each cell above and below only a sample of the others, and that sample did not hold this pair. ``crawl_tap_1`` now covers its top edge with pSD above its NWell tie, the generator refuses to write any cell that leaves its top edge open (``tests/test_edges.py``), and the block's DRC passes.
