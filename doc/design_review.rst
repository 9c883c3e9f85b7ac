.. ---------------------------------------------------------------------------
.. design_review.rst: findings against the plan and what covers them
.. ---------------------------------------------------------------------------

====================
dolay design review
====================

1. Findings
===========

The plan was read once before design work, for ordinary operation, limits and errors,
and the budgets. Each finding is listed below with its failing case, its severity, the
fix that the plan took and the test or run that covers it. A row whose test or run does
not exist yet says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 26 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Cells wider than the 27.54 um between the block's taps can't be legalised, and a
       wide tapless cell fails the tap rule in its middle.
     - high
     - Tapless cells are at most 27.14 um (59 sites). Wider cells carry their own ties
       at most 14 um apart and are placed before ``tapcell``.
     - ``tests/row.test`` (row-budget-1 to 3: 27.14 um passes, 27.60 um fails;
       row-ties-gap-1 and 2: ties 13.80 um apart pass, 14.26 um fail; row-ties-reach-1
       to 3: 6.67 um from an edge passes, 7.13 um fails) and ``tests/build.test``
       (build-CELL-2: each drawn cell's LEF width against the budget or its ties, read
       from its .mag; dlcs1_1 is 27.14 um, the whole budget; build-tied-1 builds a
       29.90 um cell with four ties; build-tiegap-1 and build-wide-1 fail). dldc4_1 is
       71.76 um with seven ties (build-dldc4_1-3: over the tapless budget, within its
       ties, and one site wider than its last tie reaches fails). In the routed block
       (``make block``) both dldc4_1 are placed FIRM before ``tapcell`` and a tap is
       added beside each (section 7, finding 17), and signoff's ``routed`` check passes
       the block's DRC in Magic's full rules.
   * - 2
     - CI can't finish within 60 minutes on two cores when ``make`` alone takes the hour.
     - high
     - Budgets in core-minutes measured on two cores, Liberty on a 5 x 5 grid with all
       slews in one transient, sweeps run once inside ``signoff run``.
     - A timed ``taskset -c 0,1 bash .ci/run`` on a clean clone when each part lands.
       With both drawn cells, their sweep benches and the routed block it took
       20 min 43 s and 35 core-minutes at commit 683ea94, of which ``make block``
       took about 2.4 (1 min 41 s on two cores). Liberty is not built yet.
   * - 3
     - The rebuilt check compared a committed LEF with itself, because the build wrote
       into ``lef/``.
     - high
     - Views are built under ``build/`` only, and ``make views`` copies them.
     - The fault ``stale_lef`` (``tests/faults/stale_lef.patch``) shortens pin A in a copy
       of the dlcs1_1 recipe, and ``rebuilt`` catches it.
   * - 4
     - The ss model of pfet_01v8_hvt stops ngspice ("Pclm is not positive") at W 0.42 um
       for L 0.45 to 0.60 um, so every ss run of the PMOS-sourced cells aborts.
     - high
     - PMOS sources are 0.45 um wide; the README and the CDL give the reason.
     - ``tests/models.test`` runs ``op`` on every device size of every drawn cell at tt
       and ss, and shows W 0.42 um, L 0.60 um stopping ngspice at ss.
   * - 5
     - dlm4_1 needs at least 30 inverters to reach 4 ns, and the paper's 90 do not fit.
     - high
     - A delay unit is two equal inverters, sharing one gate length with the NAND2 gates,
       and the cell carries its own ties.
     - Not built yet (dlm4_1, issue 5). The dlm4_1 specification rows are pending.
   * - 6
     - Energy per transition of dlcm4_1 counted its reference current over the window.
     - medium
     - Energy and internal power subtract the idle power of the same code and input
       level over the window.
     - ``tests/sweep.test``: sweep-energy-1 works the energy of both edges of one row
       by hand with idle powers of 1000 and 2000 nW, so that swapped input levels
       show, and sweep-hand-3 holds the rising edge of a test buffer to C V^2 of its
       switched capacitance within 20% (6% seen). The hand calculation of one dlcm4_1
       transition waits for dlcm4_1 (plan:test:ept_hand).
   * - 7
     - The Verilog model had no specify paths, so an SDF-annotated run had zero delay.
     - medium
     - ``dolay::lib`` writes one conditional path per legal code from the tt Liberty.
     - Not built yet (plan:view:verilog, plan:test:sdf_gatesim).
   * - 8
     - Near-threshold transients had no safe stop, and one late edge failed the bench.
     - medium
     - Windows set by count from the weakest source and extended at most three times; a
       late edge at vnear is a measured result.
     - ``dolay::sweep`` (README section 12): windows grow from 40 ns to at most
       2.56 us, and a late edge at vnear gives ``near_ok`` 0. ``tests/sweep.test``:
       sweep-window-1 to 3 run behavioural cells whose edge comes 2.5 us or 2.6 us
       after A at 1.0 V, or 2.6 us after A at 1.8 V, which is measured, late at vnear
       and a failed bench, in that order; sweep-near-1, sweep-nominal-1 and
       sweep-bench-3 and 4 do the same from CSV files and canned ngspice output.
   * - 9
     - A source shortened to 4.40 um escapes every row.
     - medium
     - The planted length is 2.00 um and the fault names dldc4_1_order alone.
     - The fault ``short_source_layout`` draws the S0 sources of both CSIs 2.00 um long
       in the layout alone, and ``lvs`` catches it. ``short_source_both`` draws them so in
       the layout and the schematic, and ``dldc4_1_order`` fails at tt and ss.
       ``swap_code_both`` exchanges S0 and S3 in both, and the same row fails at tt and
       ss.
   * - 10
     - The first sketch of dldc4_1 reached 4% rise and fall mismatch at code 14.
     - medium
     - Each inverter's P to N ratio is set by simulation, and the schematic is held to
       1.5% at code 0 before layout.
     - ``benches/schematic.tcl dldc4_1`` gives 0.92% at tt and 0.35% at ss at code 0,
       and at most 2.18% over every code at tt. On the extracted cell the completion
       holds offset the load of B1 (section 6, row 5). The sweep bench gave
       ``dldc4_1_rf`` 2.05% at tt and 3.73% at ss (code 14) on the first layout
       (commit a59e8df). With the code pin bank and its VP1 branch it gives 1.45% at
       tt and 1.20% at ss (commit e1e97fe). The mirrored halves, with equal holds and
       the trim of IV1 (section 8), give 1.54% at tt and 1.42% at ss (commit 6eac2cb),
       and ``benches/balance.tcl`` holds the schematic to 1.5% at every code.
   * - 11
     - With the platform's placement density the pipeline stops in global placement, and
       resizing can end below 65% utilisation.
     - medium
     - ``CORE_UTILIZATION`` 68 and ``PLACE_DENSITY`` about 0.75, then ``DIE_AREA``
       and ``CORE_AREA`` from the synthesised area at 68% (section 7, finding 14).
     - ``make block`` gives a utilisation of 78.57% at commit 6eac2cb
       (``benches/block.tcl``). signoff voids the bench's figure because it reads no
       netlist, so ``tests/block.test`` (block-spec-1) holds it to the row, which
       stands in ``signoff/pending`` as a tool item. The core's sizing is worked by
       hand in block-floorplan-1 and 2.

2. Cases of the second review
=============================

A second reading of the plan raised the two cases below. Each was checked with the
shortest simulation that could show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Result
     - Rule and status
   * - 1
     - A request that follows soon after the previous one is delayed less than
       characterised, because N1 has not finished its swing.
     - Held before the completion path. With the dlcs1_1 schematic at code 11 and tt
       (``benches/spacing.sp``, ``reports/spacing.md``), a falling A 0.5 ns after X rose
       came 19.6% early and the mirrored case 45.0% early, and A edges had to be
       9.04 ns apart to stay within 2%. With the completion path both lie within 0.1%
       at 0.5 ns.
     - Every CSI node carries a completion path (section 5). ``benches/settle.tcl``
       holds the worst shortfall at 0.5 ns over every legal code to 2% at tt and ss on
       the extracted cell (row ``dlcs1_1_settle``), and gives 0.099% and 0.156%. No
       minimum pulse width is published, and the pending row plan:case:edge_spacing is
       closed.
   * - 2
     - A code change on dlm4_1 while A rests high can pulse X low, because the output
       NAND2 sees both inputs high for one inverter delay.
     - Not simulated, because dlm4_1 is not drawn yet (issue 5).
     - dlm4_1's mux must hold X while one code bit changes with A at either level. It
       takes the covering term NAND2(section input, delayed input) into a NAND3 output
       gate, and every single-bit code change is benched at both levels of A
       (plan:case:dlm4_1_code_change). The current-starved cells hold N1 through
       whichever sources stay on, and a legal code change passes at worst through
       code 15, which leaves N1 floating for the skew of the code bits.

3. Findings from simulation
===========================

The extracted dlcs1_1 was simulated at tt with the study's driver and load before its
delay rows have a bench. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Test or run
   * - 1
     - Without a shunt on N1 the delay hardly moved with the code (0.15 to 0.24 ns
       from code 0 to 14), and the single-bit steps were out of order. N1 took most
       of its swing at once from the virtual rails. A hand estimate (half of W L Cox of
       each source that is on) gives them about 17 fF at code 0.
     - N1 carries an NMOS and a PMOS capacitor of L 3.0 um, so that one of them is in
       inversion at the start of either edge (delay-element paper, Sec. III, where a
       shunt capacitor serves the same end).
     - ``tests/delay.test`` (delay-order-1) holds the steps from code 0 in the order
       S3 > S2 > S1 > S0 > 0 on the schematic. The sweep bench holds the extracted
       cell to the ``dlcs1_1_order`` row, which passes at tt and ss.
   * - 2
     - The delay fell from code 3 to 4 (2.4%) and from code 7 to 8 (8.0%) on the
       schematic. The charge that the rails share into N1 grows with the channel area
       of the sources that are on, and codes 4 and 8 have the longer ones on. With the
       completion path on N1 the step from 3 to 4 rises, and the step from 7 to 8 still
       falls.
     - Not fixed. A hand estimate asks for about 140 fF on N1, or for a rail
       capacitance that does not change with the code.
     - ``tests/delay.test``: delay-mono-1 passes, and delay-mono-2 is kept as a listed
       miss in ``tests/misses`` (plan:case:dlcs1_1_monotonic).

4. Findings from the pin probe and the mutation draw
===================================================

An OpenROAD probe placed and routed dlcs1_1 among hd cells, and a random mutation
draw changed the recipe and schematic of dlcs1_1 one fault at a time. The findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Test or run
   * - 1
     - dlcs1_1 routed, but its pins had almost no on-grid access points. S0 to S3 were
       pads one contact high between the met1 tracks at 1.53 and 1.87 um, X lay between
       two x tracks, and only A had one point. Under the met1 virtual rails a strip
       from y 1.105 to 1.955 um keeps only two of its three points, because the via's
       met1 pad at 0.85 or 1.87 um comes within 0.14 um of the rail.
     - Signal pins are li1 strips on the x tracks over at least three met1 tracks
       (``pin`` in a recipe), and rails that cross a pin column are narrowed beside its
       points (``rail``). dlcs1_1 grew from 19.78 to 21.62 um for the S3 and A columns
       and the alignment of the source gates.
     - ``tests/grid.test`` (the strip refused one grid step off its track and over two
       tracks, the rail narrowed one grid step inside each clearance) and
       ``tests/build.test`` (build-offgrid-1). ``benches/pins.tcl`` gives
       ``min_access_points = 4`` on dlcs1_1, against 0 before. ``tests/pins.test``
       holds the figure to the ``pin_access`` row, because signoff voids a bench that
       reads no netlist (``signoff/pending``), and compares OpenROAD's points with a
       count from the LEF geometry on every pin of dlcs1_1.
   * - 2
     - The router keeps a point that the rule above would block in x, because it turns
       the via to L1M1_PR_R, whose met1 pad is 0.23 um wide in x.
     - None needed in the cells, which keep the stricter rule. The LEF count follows the
       router.
     - ``tests/pins.test`` (pins-met1-3, a listed miss in ``tests/misses``, and
       pins-met1-5).
   * - 3
     - A device width under 0.42 um (0.17 um on an nfet, 0.30 um on the PMOS switch) made
       gencell print a warning, draw 0.42 um anyway and end the build with success. Only
       LVS saw the fault, because the schematic disagreed.
     - ``dolay::place::mos`` compares the parameters that gencell stores and the gate it
       draws with the request, and the build fails on any difference.
     - ``tests/build.test`` (build-narrow-1, build-narrow-2, build-short-1, build-odd-1,
       build-twin-1 and build-edge-1).
   * - 4
     - With the poly contact under the label of pin A removed, Magic wrote a LEF without
       PIN A and the build ended with success.
     - The build reads back the LEF it has written and fails when a port of the
       schematic is not a PIN of it.
     - ``tests/build.test`` (build-bare-1, build-lef-1 to build-lef-6).
   * - 5
     - The S1 sources of dlcs1_1 drawn 1.26 um long instead of 2.40 um, in both recipe
       and schematic, pass every check that exists. On the schematic at tt code 13
       becomes 40% faster and code 12 falls below code 11.
     - Not fixed. The committed Liberty, held by ``rebuilt``, is expected to catch it.
     - None yet (``signoff/pending``, plan:case:dlcs1_1_short_s1).

5. Findings from the settle bench
=================================

The completion path of dlcs1_1 was sized with the settle bench, first on the schematic
and then on the netlist that ``signoff extract`` writes, at tt and ss. The findings are
listed below. The last row is the path that was drawn, which departs from the series
pairs on A and X that the plan gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Test or run
   * - 1
     - Series pairs gated by A and by X, 2.0 um NMOS and 4.0 um PMOS, left code 14
       short by 10.7% at tt and 49% at ss on the schematic at 0.5 ns (fall-first). The hvt PMOS pair conducts only once X is below
       VDD - \|Vtp\|, about 0.65 V at ss, which is after X's 50% point, and at code 14 X
       gets there slowly. A 6 um PMOS pair still left 19% at ss and an 8 um pair 5%.
     - The PMOS pair's inner gate moved to XE, an inverter on N1 with a low threshold,
       so that it turns on before X's 50% point.
     - Schematic runs of the settle deck, not committed.
   * - 2
     - With XE, four fingers of 0.95 um (PMOS) and 0.5 um (NMOS) gave 0.52% at tt and
       1.17% at ss on the schematic, but 1.78% at tt and 8.19% at ss on the extracted
       cell. The middle node of each series pair floats between edges, and its swing
       when A moves couples into N1. The virtual rails, joined to N1 through the switch,
       recover through the one weak source of code 14 and kept N1 tens of millivolts off
       its rail 0.35 ns after X at ss. At code 14 and ss N1 needs 27 ns to reach the threshold, so
       a few millivolts are a percent of delay.
     - N1 is held by one PMOS and one NMOS whose gates are decoded, G = !(AB & N1) and
       H = !(AB | N1) with AB = !A. They have no floating node, and at rest they hold N1,
       and through the switch the virtual rail in use, at their rails.
     - ``benches/settle.tcl`` on the extracted cell: 0.099% at tt and 0.156% at ss, both
       at code 8 fall-first. The hold devices release one inverter and one gate delay
       after A moves, which lengthens every delay alike. The fault ``weak_hold_gate``,
       a G decoder with 0.42 um NMOS in layout and schematic, passes drc and lvs and
       fails the row with 2.66% at ss.
   * - 3
     - At reltol 1e-4 the X crossing of the 26 ns fall of code 14 at ss moved by 5.6 ps
       when a later source edge moved, so the bench's correction of the A placement
       could not bring the spacing within its 5 ps check.
     - The deck writer sets reltol 1e-5, which holds that crossing within 0.1 ps and
       doubles the bench's run time.
     - ``tests/settle.test`` (settle-deck-1). The bench takes about 100 s a corner.
   * - 4
     - The completion path costs area and delay. dlcs1_1 grew from 21.62 to 27.14 um
       and from 58.81 to 73.82 um\ :sup:`2`, the whole tapless budget, and the extracted
       delays at tt rose by about 40% (code 0 from 0.518/1.352 to 0.717/1.917 ns rise
       and fall).
     - Taken. dldc4_1 and dlcm4_1 carry two such paths and will need their own ties.
     - ``signoff run`` (lef, pex) and the settle bench.

6. Findings from the dldc4_1 sizing and layout
==============================================

The dldc4_1 schematic was sized with ``benches/schematic.tcl`` at tt and ss, and the
drawn cell was then measured with ``benches/settle.tcl`` on the netlist that
``signoff extract`` writes, which carries the wiring and junction capacitance that the
schematic lacks. The sources, switches and code inverters kept their sizes. The
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Test or run
   * - 1
     - The sources that are on hold channel charge on the virtual rail, which reaches
       N1 or N2 when the switch closes. Code 2 keeps the 4.80 um S0 source on, and on
       the draft schematic it was 12 ps faster than code 1 at a code 0 of 0.89 ns.
     - The shunt PMOS capacitor is 0.95/0.60 um, and with the drawn completion paths
       and drivers the order holds on the schematic by 5 ps at tt and 15 ps at ss, with
       code 0 at 0.986 ns. A larger capacitor widens the margin and passes the fast
       row's 1.0 ns (table below).
     - ``benches/schematic.tcl dldc4_1`` (weight_order = 1 at tt and ss). The extracted
       cell keeps the order by 17 ps at tt and 39 ps at ss, and the sweep bench
       passes the row ``dldc4_1_order``.
   * - 2
     - The delay falls from code 3 to 4 and from 7 to 8, on the schematic and on the
       extracted cell. Codes 4 and 8 turn the shorter sources off and keep the longer
       ones on, as in dlcs1_1 (section 3, row 2).
     - Not fixed. The sources keep their sizes, and ``dldc4_1_mono`` is a stretch row.
     - ``benches/schematic.tcl`` (nonmono_steps = 2 at tt and ss), and the sweep bench
       on the extracted cell (the same two steps at tt and ss).
   * - 3
     - The extracted code 0 is 1.55 ns at tt, against 0.99 ns on the schematic, because
       junction and wiring capacitance load N1, N2 and the virtual rails. The PMOS
       sources at 0.45 um and the minimum switches set the current.
     - Not fixed. The mirrored halves and switches of two fingers bring it to 1.44 ns
       (section 8), and the specification's ``dldc4_1_fast`` row stands in
       ``signoff/pending``.
     - The sweep bench of ``signoff run`` (``tpd_min_ns`` = 1.552 ns at tt, 1.437 ns
       at commit 6eac2cb).
   * - 4
     - With the completion paths alone the next edge at code 14 came 2.83% early at tt
       and 2.52% at ss (fall-first). The switch that opens leaves charge on its virtual
       rail, and with one long source on, the rail keeps it until the next edge.
     - Each virtual rail has a clamp to its supply, gated by the input of the driver
       of its switch, so it lets go before the switch closes. The recovery of VP2
       still coupled into VP1 (2.07 fF) after its clamp let go, so the VP1 and VN1
       lines keep to the supply side of their contacts and VP2 sits lower. The figure
       fell to 1.00% at tt and 1.73% at ss, and is 1.02% and 1.47% with the code pin
       bank (commit e1e97fe). With the mirrored halves VP1 and VP2 couple by 1.92 fF
       again, and the figure is 0.61% at tt and 1.22% at ss with switches of two
       fingers (commit 6eac2cb, section 8).
     - ``signoff run`` (row ``dldc4_1_settle``).
   * - 5
     - The net that crosses the sources from the left to the right half couples into
       the inner rails. With C1 crossing beside VP2 its fall pushed VP2 down at the
       start of every edge of CSI2, and code 14 rose and fell 10% apart on the extracted
       cell.
     - B1 crosses instead, IV2 sits beside the CSI2 switch, and B1 gates the clamps of
       CSI2. B1 loads IV0 with its wire, so the holds of N1 (2 x 0.95 and 2 x 0.50 um)
       are larger than those of N2 (2 x 0.45 um). Rise and fall of the extracted cell
       lie within 2.05% at every code at tt, and 3.73% apart at code 14 at ss, over the
       3% of the rf row.
     - The sweep bench of ``signoff run`` (``rf_mismatch_pct`` 2.05% at tt and 3.73%
       at ss at commit a59e8df). The code pin bank (section 7, finding 18) moved B1
       and the rails, and at commit e1e97fe the row ``dldc4_1_rf`` passes with 1.45%
       and 1.20%. The mirrored halves (section 8) draw both halves alike, with equal
       holds, and at commit 6eac2cb the row passes with 1.54% and 1.42%, and
       ``dldc4_1_vsdr_rf`` with 1.42% at tt and 4.14% at ss.

The trade-off between the fast row and the order on the draft schematic is listed in
the following table. The draft fed the completion gates from A and B1 directly and had
no rail clamps. Each row changes the shunt capacitors of N1 and N2 alike and keeps
every other size of the draft, and the delays come from the schematic bench's deck at
tt on copies of the draft CDL, which are not committed. A first sketch, with a
0.95/1.50 um PMOS capacitor, gave a code 0 of 1.015 ns and a step from code 1 to 2 of
-4.0 ps.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 36

   * - PMOS capacitor W/L (um)
     - NMOS capacitor W/L (um)
     - Code 0 (ns)
     - Code 14 (ns)
     - Step 1 to 2 (ps)
     - Other falling steps (ps)
   * - 0.95/0.50
     - 0.55/0.50
     - 0.738
     - 3.704
     - -19.2
     - 3-4 -108, 5-6 -22, 7-8 -285, 9-10 -22, 11-12 -354
   * - 0.95/0.95
     - 0.55/0.50
     - 0.888
     - 5.104
     - -12.3
     - 3-4 -102, 5-6 -6, 7-8 -281, 11-12 -253
   * - 0.95/1.25
     - 0.55/0.50
     - 0.984
     - 6.002
     - -7.4
     - 3-4 -97, 7-8 -275, 11-12 -188
   * - 0.95/1.50
     - 0.55/0.50
     - 1.063
     - 6.739
     - -3.4
     - 3-4 -92, 7-8 -270, 11-12 -133
   * - 0.95/1.75
     - 0.55/0.50
     - 1.142
     - 7.471
     - +0.6
     - 3-4 -87, 7-8 -264, 11-12 -80
   * - 0.95/2.00
     - 0.55/0.50
     - 1.220
     - 8.200
     - +4.7
     - 3-4 -83, 7-8 -258, 11-12 -26
   * - 0.95/3.00
     - 0.55/0.50
     - 1.537
     - 11.186
     - +21.2
     - 3-4 -63, 7-8 -233
   * - 0.95/0.95
     - 0.69/1.00
     - 1.025
     - 6.195
     - -6.2
     - 3-4 -95, 7-8 -276, 11-12 -180
   * - 0.95/1.50
     - 0.69/1.00
     - 1.199
     - 7.821
     - +2.7
     - 3-4 -85, 7-8 -264, 11-12 -61

7. Findings of the block review
===============================

A review of the changes after the first cell raised findings 12 to 23. Those that the
routed pipeline answers are listed below with the run or test that covers each. The
block is built by ``make block`` (README section 13), and signoff's ``routed`` check
holds its GDS to DRC and LVS.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Test or run
   * - 14
     - ORFS refuses ``CORE_UTILIZATION`` together with ``DIE_AREA`` and ``CORE_AREA``,
       reads no ``DONT_TOUCH`` variable, and its floorplan and placement would buffer,
       resize or remove the dolay cells. A do-not-touch mark set before ``pdngen``
       leaves their supplies on no net.
     - ``DIE_AREA`` and ``CORE_AREA`` alone, written to ``build/block/floorplan.mk``
       from the synthesised area at 68%. The mark is set in ``PRE_FLOORPLAN_TCL``,
       lifted in ``PRE_PDN_TCL`` and set again in ``POST_PDN_TCL``, and the dolay
       cells are in ``DONT_USE_CELLS``.
     - The block's LVS in ``routed`` (2,620 devices matched at commit e1e97fe, every
       supply pin on its net). ``tests/block.test`` block-floorplan-1 to 6 and
       block-synth-1 to 5.
   * - 17
     - With the platform's taps every 27.60 um, a dldc4_1 can't be legalised, and
       placed first it leaves rows without a tap beside it.
     - Wide cells are placed FIRM before ``tapcell``, spread over the rows and centred,
       and ``block/tapcell.tcl`` adds a tap against each side where no tap of the row
       lies within 14 um and the site is free. The block at commit e1e97fe took 4.
     - ``tests/block.test`` block-taps-* (a cell at the row's end, one site from the
       core edge, two that abut, taps 13.80 and 14.26 um away on both sides, 14.00 and
       14.01 um in both orders, taps in another row). The reach is judged by
       ``routed`` (finding 22).
   * - 18
     - A counted access point is not a routed pin. Cell met1 across the S0 column of
       dldc4_1 left 5 met1 violations in a block probe, and 3 to 4 in the first
       ``make block`` runs.
     - dldc4_1 was redrawn with its code pins in a bank between the PMOS and the NMOS
       sources, so no cell met1 but the rails comes within 0.285 um in x of a pin
       track. The cell grew from 56.58 to 92.92 um, and the mirrored halves of the
       halves review keep the rule at 71.76 um.
     - ``make block``: 0 violations after 4 iterations, and every dolay pin of the
       routed block has the same on-grid points as the pins bench for its master and
       orientation (``block/access.tcl``, block-access-1 to 6). ``routed`` passes DRC
       and LVS. ``dolay::pins::column_clear`` lists any met1 on a pin column
       (``tests/pins.test``); dlcs1_1, whose narrowed virtual rails cross S2, S1, S0
       and A, is its listed miss pins-column-9, and it routes clean in the block.
   * - 22
     - A reach check of the block's own would judge what signoff judges.
     - The tap step keeps its tests and writes no verdict on the reach.
     - ``routed`` runs Magic with ``drc style drc(full)``, whose rules hold LU.2 and
       LU.3 (sky130A.tech). A probe block built with no taps at all failed ``routed``
       with 1,500 LU.2 and 1,631 LU.3 markers, so no tool item is needed.
   * - 23
     - With met1 barred from a pin column, a three-track strip leaves li1 for one wire
       above it and one or two below, and more nets than that cross the source region
       of dldc4_1.
     - Pin strips of exactly three tracks (y 1.105 to 1.955 um). In the pin bank VP2
       passes above the strips in li1 and VN1 and B1 below, and the code lines pass
       under the other strips in poly. N1, A1 and B1 pass under A in li1.
     - The routed block, with every pin of every drawn cell connected.

8. Findings of the halves review
================================

The review of the extracted dldc4_1 raised findings 19 to 21. The two halves of the
schematic were first compared by exchanging drivers and loads between them, with the
sweep deck of ``dolay::sweep`` (the study's ``buf_1`` driver and four ``inv_1`` loads)
on copies of the CDL at commit acae63f, which are not committed. The results at tt are
listed in the following table, as rise and fall mismatch at 1.8 V and the distance of
the VSDRs (rise minus fall over their mean, at 1.0 V over 1.8 V).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Schematic
     - rf code 0 (%)
     - rf code 14 (%)
     - VSDR code 0 (%)
     - VSDR code 14 (%)
   * - As at acae63f, holds of N1 2 x 0.95 and 2 x 0.50 um
     - 0.91
     - 1.44
     - +6.42
     - +5.53
   * - Holds of N1 equal to those of N2 (2 x 0.45 um)
     - 1.81
     - 0.65
     - -0.51
     - -0.30
   * - Equal holds, two ``inv_1`` loads added on B1
     - 1.19
     - 0.39
     - -0.81
     - +0.26
   * - Equal holds, IV2 and the CSI2 clamps fed by a ``buf_1`` from B1
     - 0.03
     - 0.96
     - +0.29
     - -0.57
   * - Drawn: equal holds, NOR PMOS 0.45 um, IV1 PMOS 2 x 0.65 um
     - 0.70
     - 0.81
     - +0.33
     - -0.47

The unequal holds were the whole of the VSDR distance on this deck. Once they are
equal, the rise of X still lags its fall by 2% at code 0, and feeding IV2 and the CSI2
clamps from a buffer of B1 removes that lag, while matching the loads of B1 and X
halves it. The remaining cause is therefore the drive of the second half: IV2 and the
clamps of CSI2 switch on the edge of B1, which IV0 gives from the slow ramp of N1,
while IV1 and the clamps of CSI1 switch on the sharp edge of A.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - No.
     - Case
     - Fix
     - Test or run
   * - 19
     - The extracted dldc4_1 at 73ffa61 balanced rise and fall at 1.8 V with larger
       holds on N1, and its VSDRs lay 26.8% apart at code 14 at tt.
     - The holds of N1 and N2 are equal, 2 x 0.45 um PMOS and NMOS.
     - ``dolay::models::halves`` (``tests/halves.test``, halves-1 to 12): the halves
       of the CDL are compared device by device through the node map N1/N2, VP1/VP2,
       VN1/VN2, A1/C1, AB1/AB2, G1/G2, H1/H2, A/B1 and B1/X, and a copy with one hold
       of N1 changed fails.
   * - 20
     - With equal devices the rise of X lags its fall by 1.8% at code 0 on the
       schematic at tt, because IV2 and the CSI2 clamps hang on B1 (table above).
     - One named trim on the driver side: the PMOS of IV1 is 2 x 0.65 um against
       2 x 0.95 um on IV2 (``*.TRIM MMPV1`` in the CDL), which slows the rise of A1 and
       so the fall of X. A trim on the node side (holds, clamps, switches, shunt
       capacitors, sources) fails ``dolay::models::halves``.
     - ``tclsh benches/balance.tcl dldc4_1`` at tt and ss, at the nominal supply and
       at vnear (README section 6).
   * - 21
     - By a square-law estimate the NAND that drives G and the NOR that drives H cross
       the threshold of IV0 between 1.8 V and 1.0 V.
     - Measured by a DC sweep of the forced node, every decoder of N1 and N2 switches
       below the threshold of its reader at both supplies and corners. The NOR PMOS
       went from 0.60 to 0.45 um, because at 0.60 um H came within 0.6% of the supply
       of IV0 at ss and vnear; at 0.45 um the least distance is 1.7%.
     - ``tclsh benches/decoders.tcl dldc4_1`` (``tests/halves.test``, decoders-9 runs
       it; decoders-1 to 8 judge canned runs).

The layout was then redrawn as two mirror-image halves (README section 4), and the
attempts on the fast row were measured on the netlist that ``signoff extract`` writes,
with ``dolay::sweep`` at tt and ss and ``benches/settle.tcl`` on the same netlist, on
copies of the named commits with the change applied in both the recipe and the CDL
(not committed). They are listed in the following table: code 0 at tt, the least step
between the single-bit codes 0, 1, 2, 4 and 8 (always from code 1 to 2), the settle
figure, the rise and fall mismatch and the VSDR mismatch, each at tt and ss, and the
width. The specification's rows allow 1.0 ns, a positive order, 2%, 3% and 5%.

.. list-table::
   :header-rows: 1
   :widths: 34 9 11 11 11 11 13

   * - Layout and change
     - Code 0 (ns)
     - Step 1 to 2 (ps)
     - Settle (%)
     - rf (%)
     - VSDR rf (%)
     - Width (um)
   * - Code pin bank with the equal halves of the schematic (b16fabc)
     - 1.542
     - +9.4, +27.1
     - 1.17, 1.66
     - 2.81, 2.65
     - 7.04, 5.92
     - 94.30
   * - Mirrored halves, minimum switches and holds (f5e4d90)
     - 1.582
     - +13.1, +33.0
     - 1.51, 2.35
     - 2.26, 1.59
     - 1.26, 3.92
     - 71.76
   * - Mirrored, PMOS holds 2 x 0.95 um (0280534)
     - 1.653
     - +17.2, +40.5
     - 0.73, 1.39
     - 2.73, 1.37
     - 1.95, 3.88
     - 71.76
   * - As above, shunt capacitors 0.95/0.36 and 0.55/0.30 um
     - 1.536
     - +12.1, +32.1
     - 0.82, 1.55
     - 3.00, 1.47
     - 1.88, 3.88
     - 70.84
   * - As 0280534, switches of two fingers
     - 1.508
     - +28.6, +57.9
     - 0.11, 0.46
     - 1.71, 1.20
     - 1.99, 4.06
     - 71.76
   * - Switches of two fingers, minimum holds (drawn, 6eac2cb)
     - 1.437
     - +23.2, +48.1
     - 0.61, 1.22
     - 1.54, 1.42
     - 1.42, 4.14
     - 71.76
   * - As 6eac2cb, shunt capacitors 0.95/0.36 and 0.55/0.30 um
     - 1.341
     - +18.1, +40.0
     - 0.63, 1.29
     - 1.54, 1.44
     - 1.44, 4.19
     - 70.84
   * - As 0280534, switches of two fingers, shorter shunt capacitors
     - 1.413
     - +23.5, +49.7
     - 0.12, 0.48
     - 1.73, 1.24
     - 2.00, 4.09
     - 70.84

Compact and equal virtual rails alone left code 0 at 1.58 ns and broke the settle row
at ss. VP1 and VP2 run on neighbouring tracks over the sources and couple by 1.92 fF,
and a rail whose node has just risen follows it up through its switch, so VP2 was
still 0.24 V low 0.5 ns after X fell and lifted VP1 during the next rise. Larger PMOS
holds recharged it sooner at a cost of 4.5% in code 0. Switches of two fingers do the
same through the switch, give the sources more of the delay (a wider range and a step
from code 1 to 2 twice as large) and bring code 0 down by 9%, so they were kept with
the minimum holds. The plan keeps the switches at minimum size, and this is a departure
from it. Shorter shunt capacitors take a further 7% from code 0 but shrink the recipe's
output by two sites, and the copy then failed nwell.2a and hvi.5 at its right edge in
``drc``, and with the holds of 2 x 0.95 um they put the rise and fall mismatch at
3.00%, the limit of the rf row. None of the attempts comes within 30% of the 1.0 ns of the fast row, which
stays open.
