Design review
=============

This table keeps the faults that the design review found in the plan, with the fix that the project carries and the test or run that covers each one. Cases from later reviews follow in the same form. A row whose test comes with a later part of the work says which part brings it, and that part stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A new circuit for every bench reads the PSP models again (0.35 s, more than an 8 ns run of ``sg13g2_dfrbp_2``), and plots kept by ``remcirc`` grow a worker without bound.
     - Blocks the budgets
     - A worker loads one bench template as one circuit and runs its points with ``alterparam`` and ``reset``. Each plot is destroyed once read, and jobs are grouped by netlist, corner and template. A session holds one circuit at a time, because ``alterparam`` and ``reset`` on an older circuit replaced it by a copy of the newer one.
     - ``tests/test_session.py`` (200 points, one model load, flat memory, and switching circuits), and the run count and time that ``make sample`` prints
   * - 2
     - The sign-off's ``netlist`` key is filled for every corner, so fresh corners would open files that don't exist.
     - Blocks sign-off
     - ``goagelib netlists`` writes all 30 files. A fresh corner's file is the kit's subcircuit unchanged, and the characterizer reads the same files.
     - ``tests/test_netlist.py`` (device lines equal the kit's), and ``signoff run`` in CI
   * - 3
     - ``sg13g2_sdfbbp_1`` in the kit's formatting is 60 KB, past the 50 KB budget.
     - Misses a requirement
     - The compact writer prints four significant digits, unindented rows without spaces, one line per leakage state, and an index only where it differs from the template. Refinement stops at 12 points an axis of a timing arc and 16 of a constraint table, and the writer refuses a file over 50 KB, naming cell and corner.
     - ``tests/test_cell_library.py``, which writes the timing groups of ``sg13g2_sdfbbp_1`` at ``slow_1p08V_150C_eol`` on 12 by 12 tables
   * - 4
     - A cache key without the included netlist leaves every aged result a stale hit after a new mission profile.
     - Wrong numbers, silently
     - The key covers the expanded deck with netlists inlined, the point, temperature, supply, model section, ``.spiceinit``, the OSDI files, libngspice and the kit's ``versions.txt``.
     - ``tests/test_aging_sign.py`` (a 1 mV change of one ``VAGE`` source misses, and 125 C and 150 C keys differ)
   * - 5
     - Hidden-power ``when`` conditions swapped between the clock and data pins pass a power check at unseen points.
     - The required fault stays uncaught
     - A condition check in ``goagelib verify`` for every hidden-power group. A ``when`` never names its own pin, and toggling the pin under it changes no output by the cell's ``ff`` or ``latch`` group, judged only on the edges for which the group gives energy. A violation is a failing item.
     - ``tests/test_verify_hidden_conditions.py`` (the clock's condition on D alone, D's on the clock alone, and both), and the ``[[fault]]`` ``hidden_power_when_swapped``, whose build writes ``sg13g2_dfrbp_2`` at ``typ_1p20V_25C_eol`` again from the cache
   * - 6
     - The kit's output power tables of ``sg13g2_dfrbp_2`` hold half the load's C VDD squared, so one accounting can't match every kit table.
     - Blocks the 40% gate
     - The kit comparison reads each cell's load share from the fitted slopes of its kit output tables, against half and all of C VDD squared, and takes it out of the kit's values before it sums each event. Section "Kit power by event" below gives the rest of the comparison. The table-by-table figure printed beside the gate still converts each table to its own slope.
     - ``tests/test_verify_kit_power.py`` (kit tables with and without the slope, and the real kit tables of ``sg13g2_dfrbp_2``), and ``make verify`` in CI, which prints every table's slope and each cell's convention with its evidence. The measured reason for the 40% width is the section "Reason for the kit power bound" of ``doc/degradation.rst``, which ``make report`` writes from Magic extractions of both cells, ``tests/test_extract.py`` (a hand calculation of one net) and ``tests/test_report.py``
   * - 7
     - In ``sg13g2_dlhrq_1`` reset acts on qint_b alone, so at GATE=1, D=1, RESET_B=0 qint is high while Q is low, and a check that every storage node holds the forced state rejects a valid state.
     - Blocks the aged latch netlists
     - Each storage node has its own expected value, an expression of the pins and IQ, in the cell description.
     - ``tests/test_stress.py`` (that vector of ``sg13g2_dlhrq_1``)
   * - 8
     - A 20 ps time step made a ``sg13g2_dfrbp_2`` slew 30% high.
     - Wrong numbers or broken budgets
     - The step cap is a twelfth of the faster of the input ramp and the output edge, at most 2.5 ps at the smallest grid slew, and never more than 10 ps, a quarter of the fastest internal edge. A 5 ps cap still moved the smallest slew by 0.6% when halved, and an eighth of a 600 fF edge moved its delay by 0.48%. In a run of the step test of ``tests/test_bench.py`` with that cap lifted, the step reached 100 ps at 2.5 ns and 600 fF, where halving it moved the delay by 0.91%. Crossings are read on a local cubic spline, and a run ends once its outputs settle. Since the switched start, every transient's steps follow the truncation error under ``trtol=1`` and ``reltol=1e-5``, capped at 20 ps, so that a prologue's quiet stretch costs few points.
     - ``tests/test_bench.py`` (at the four corners of the clock-to-output tables at both typical corners, and at one clear point, the runs under truncation-error control with a 20 ps cap, which replaced these caps with the switched start, differ from runs on a fixed 1.25 ps step by no more than 0.5% in delay or transition)
   * - 9
     - Constraint tables with refinement and long bisections drove the CI sample past 60 minutes.
     - CI fails
     - Grids are refined once by ``goagelib refine`` and their index values written into the cell description, so the sample measures those points alone. Each constraint point starts from a guess of the points above it and to its left, and a bracketed secant on the inverse push-out stops at 1 ps. The CI sample is ``sg13g2_dfrbp_2`` at ``typ_1p20V_25C_eol``, with a run budget that ``make sample`` enforces.
     - ``tests/test_constraint.py`` (the search, the guesses and the refinement on model tables), and ``make sample`` in CI, which prints its run count and time and fails past 2,800 runs

Second plan review
------------------

These cases came from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A capture switches Q and Q_N of ``sg13g2_dfrbp_2`` in one event. Writing the whole supply energy on both pins lets OpenSTA count it twice, while every table-by-table comparison passes.
     - Power reads double
     - Split each event's energy evenly between the outputs that switch in it, so that the tables of Q and Q_N sum to it, and compare OpenSTA's total power for one toggling flip-flop with its supply energy.
     - ``tests/test_energy.py`` (the split), and ``tests/test_verify_sta_power.py`` (OpenSTA against ngspice, and a library with the whole event on both outputs, which fails)
   * - 2
     - A clock fall with D unlike Q switches the master while Q holds, and no hidden-power case holds that energy. A condition check that judges both edges of a group refuses the group that would.
     - Energy is missing
     - Add CLK fall energy for D unlike Q, and judge each hidden-power group only on the edges for which it gives energy.
     - The groups ``D&RESET_B&!Q`` and ``!D&RESET_B&Q`` on CLK with ``fall_power`` alone in ``cells/sg13g2_dfrbp_2.toml``, and ``tests/test_verify_hidden_conditions.py`` (a capture group with ``rise_power`` fails, the same group with ``fall_power`` alone passes)

The third case claimed that a profile with RESET_B high for 99.9% of life makes the aged clear delay shorter than the fresh one by far more than 1 ps, so that the aging order check would refuse a correct arc. It did not hold for ``sg13g2_dfrbp_2`` at ``typ_1p20V_25C_eol``. Under ``profiles/reset_rarely.toml`` the aged clear and preset arcs came out 8 ps to 35 ps slower than the fresh ones at 18.6 ps and 2.5 ns input slew, because every other transistor of the reset path ages too. ``tests/test_aging_profile.py`` runs that case and keeps it.

Start state
-----------

The first case came from direct runs on benches that reach their start state by switching the cell. The other two are faults 10 and 11 of the plan's second review round, found in the plan's fix for the first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every bench started from ``.ic`` on the storage nodes, which leaves a floating stack node such as net9 of ``sg13g2_dfrbp_2`` at its operating-point level. After D fell 0.5 ns before the clock that node sits at -0.215 V instead of 0.046 V, and the hold tables read 2.0 to 8.9 ps optimistic at 12 random unseen points, six of them past the bound. The own unseen-point checks started from the same forced state and could not see it.
     - Wrong numbers in the unsafe direction
     - Every edge, hidden-power, capacitance, constraint and pulse-width run writes its start state through the pins from a reset or an open latch at t = 0, and each input then makes its last move T before the measured event. Only the supplies and the inputs are set at t = 0. Each kind takes the strictest of four histories, measured at its table corners. The own power and constraint checks place their write steps apart from the characterizer's and name the history on every line.
     - ``tests/test_switched_start.py`` (the fresh hold at D slew 18.6 ps and CLK slew 1,263 ps within 1 ps of a bisection on a bench written in the test, which gives at least 2 ps less from ``.ic``, and the latch's GATE to Q rise within 1 ps of a bench in which D moved 0.5 ns before GATE), ``tests/test_history.py``, and the history table of the README
   * - 10
     - A hold search at a 2.5074 ns clock slew has a clock ramp of 4.18 ns, so a prologue clock fall 0.5 ns or 2 ns before the measured edge overlaps it, and a D held from the start can't leave Q = 1 with D = 0.
     - Blocks a requirement
     - T runs from the end of an input's last prologue ramp to the start of the event's first ramp, and prologue edges run at the smallest grid slew. A logic model of the cell decides which histories each start state admits, and the others are counted as not applicable.
     - ``tests/test_history.py`` (a rendered deck of every bench kind of both cells, at the slowest slew and largest load and every constraint placement, sets no node at t = 0 and has no overlapping ramps of one source, and a flip-flop holding Q = 1 with D = 0 has no held history), and the history table of the README
   * - 11
     - The prologue adds simulated time to every run while the run count, the only budget CI enforced, stays the same.
     - Blocks the budgets
     - The history is measured apart from the sample. ``make sample`` prints its time points and steps beside its run count. Every transient takes its steps from the truncation error under tightened tolerances, capped at 20 ps, so a prologue's quiet stretch costs few points. CI is timed on 2 cores.
     - ``tests/test_bench.py`` (edge runs against a fixed 1.25 ps step within 0.5%), ``tests/test_constraint_step.py`` (a hold and a recovery limit agree within 1 ps with those of a fixed 2.5 ps step), the sample's printed time points, and ``.ci/run`` under ``taskset -c 0,1``

Kit power by event
------------------

The first case came from reading the kit's power tables beside goagelib's, event by event. The other two are faults 12 and 13 of the plan's second review round, found in the plan's fix for the first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit power check scored each kit table on its own and left out the kit's input groups without a ``when``. The kit keeps the energy of D passing the open latch ``sg13g2_dlhrq_1`` in D's group without a ``when`` and only equal and opposite fragments in its Q from D tables, so Q from D scores a median of 3,149% on the rise and 4,157% on the fall, and the latch's tables 99.87%. Summed per event, D passing the open latch and a GATE capture differ by 9.26% to 17.07% at 18.6 ps and 1 fF, in the kit power check of the committed libraries.
     - Wrong numbers, and a gate that measures the split rather than the energy
     - The gate sums the tables that a Liberty reader charges for each event, one input edge from one stable state, in both libraries, and compares the sums at the kit's grid points. The table-by-table figure and the figure under OpenSTA's reading are printed beside it without gating.
     - ``tests/test_verify_kit_power.py`` (a made-up pair whose events agree while their tables differ, the bound in both directions, both orders of the largest differences, a ``when`` naming a missing pin, a garbled table, and one event of each cell summed in the test with its own reader), and the kit power check in ``make verify``
   * - 12
     - The kit's Q and Q_N tables of ``sg13g2_dfrbp_2`` hold about the same energy, so reading each as a whole capture or as half of one both fit, and a reading chosen against goagelib's own energies would absorb a factor of 2.
     - Wrong numbers, silently
     - Each cell's convention is committed in its description from evidence in the kit alone, the load slope against half and all of C VDD^2 and the one-output sibling ``sg13g2_dfrbpq_2``, and the check derives it again from the kit and fails where the two differ.
     - ``tests/test_verify_kit_power.py`` (the committed evidence against the kit's tables), ``tests/test_kit_power_doubled.py`` (``tests/faults/doubled_energy.patch`` doubles every energy that a copy of the checkout writes, and the gate fails)
   * - 13
     - A toggle that moves no output from a state that no hidden-power ``when`` covers is charged 0 in the event sum, while the kit's table is charged, for example CLK falling with CLK = 1, D = 1, Q = 0 and RESET_B = 1.
     - Wrong numbers, silently
     - The hidden-power condition check enumerates the same events as the comparison and requires exactly one group of the toggling pin to hold in each state where the toggle moves no output, with the table of its edge.
     - ``tests/test_verify_hidden_conditions.py`` (a flip-flop with one state left uncovered, one with two groups in the same state, one whose group lacks the edge's table, and the committed libraries)

Use beside the kit's library
---------------------------

These cases came from timing and mapping a design whose registers come from goagelib's libraries and every other cell from the kit's, as a new user would. The last row is fault 14 of the plan's second review round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA 3.1.0 names a cell from the first library read and times it with the last one read. With the kit's library first, ``get_lib_cells`` names the kit's ``sg13g2_dfrbp_2`` while the path is timed on goagelib's tables, and the other way round the cell is named as goagelib's and timed on the kit's. Nothing told the user which order gives which, and no check covered it.
     - Wrong numbers, silently
     - The recipe ``sta/beside_kit.tcl`` defines a fresh and an aged corner and reads the kit's library first and goagelib's second at each. The ``beside_kit`` check of ``make verify`` compares OpenSTA's clock-to-Q and setup lookups of goagelib's flip-flop with goagelib's tables, and a kit NAND's with the kit's, within 0.1 ps at both corners.
     - ``tests/test_beside_kit.py`` (the check passes in the recipe's order and fails on clock-to-Q and setup at both corners in the other, the bound just past in either lookup, a hand calculation on a table whose axes run load first), and the ``beside_kit`` check in ``make verify``
   * - 2
     - OpenSTA matches timing groups between the two libraries by related pin, type, sense, ``when`` and ``sdf_cond``, and times a group without a match on the first library's table after Warning 1111. With the kit's library first, the latch's left-out constraints and the flip-flop's clear and preset arcs, which goagelib split by a ``when`` on CLK, were timed at end of life on the kit's fresh tables.
     - Wrong numbers, silently
     - Each timing group takes the keys of one kit group, and the writer refuses any other key and two groups under one key. The clear and preset arcs are one group each, over both clock phases, taking the larger delay and transition at each point. The recipe refuses a cell with any timing-group warning, a left-out arc among them, and a signal port that the other cell lacks.
     - ``tests/test_cell_library.py`` (every written group keyed as the kit's, another ``when``, sense or ``sdf_cond`` refused, two groups under one key refused), ``tests/test_beside_kit.py`` (a copy with the clear arc's ``when`` changed, one with the removal arc left out and one with a port renamed, each refused, the changed copy refused after a ``suppress_msg`` of the warnings, and a sequential kit cell that goagelib lacks)
   * - 3
     - ``abc -liberty build/lib/typ_1p20V_25C_eol.lib`` stops with "Library with only 0 cell classes cannot be used", because a goagelib library holds no combinational cell. The mapping check passed only because its design had no logic between its registers.
     - Blocks a requirement
     - ``sta/map.tcl`` maps flip-flops and latches with ``dfflibmap`` to goagelib's library and logic with ``abc`` to the kit's library of the same corner. The design ``sta/designs/map.v`` holds logic between two register banks and a latch.
     - ``tests/test_verify_mapping.py`` (the mapped netlist holds goagelib's 4 flip-flops and latch and the kit's logic cells, a library without the latch fails, the kit's library in goagelib's place fails), and the mapping check in ``make verify``
   * - 4
     - Aging can make hold slack larger. On ``sta/designs/path.v``, two ``sg13g2_dfrbp_2`` with a 0.1 ns clock transition, ``report_checks -path_delay min`` of OpenSTA gives 0.2194 ns at ff2/D on the fresh merged library of this version and 0.2434 ns on the aged one, so hold timed on the aged library alone is optimistic. The documents did not say to time hold on both.
     - Wrong numbers, silently
     - The recipe reports setup at the aged corner and hold at both, and the report gives the setup and hold slack of the recipe's design at both corners.
     - ``tests/test_beside_kit.py`` (both corners' slacks), ``tests/test_report.py`` (the hold section)
   * - 5
     - The report gave the guard band in percent only, which for hold and removal, whose fresh values lie near zero, read 569% and 160% in the summary that ``make report`` wrote for commit 54d75f1.
     - Misleads the user
     - Every kind's margin is given in ps, fJ, pW or fF beside the percent, and the constraint kinds in ps alone.
     - ``tests/test_report.py`` (two kinds with unequal margins in both orders, a hold margin in ps with no percent, a fresh value of zero counted in the absolute columns, an fJ margin against a hand calculation)
   * - 6
     - ``sg13g2_dlhrq_1`` was written without its setup, hold, recovery, removal and pulse-width tables, so the recipe refused the latch beside the kit's library, and a counter with a reset latch that ``sta/map.tcl`` mapped could be timed in no way that the user guide describes.
     - Blocks a requirement
     - The latch's constraint tables are written at both typical corners, keyed as the kit cell's, so the recipe accepts the latch.
     - ``tests/test_recipe_latch.py`` (``sta/designs/map.v`` mapped with its latch and timed through the recipe at both corners, OpenSTA's setup and hold lookups within 0.1 ps of goagelib's tables at OpenSTA's slews, and the recipe refusing the design when the latch's setup group is cut from the aged library)
   * - 14
     - With the kit's library read first, an arc that goagelib leaves out or writes under another ``when`` gets no corner match, and OpenSTA times it at end of life on the kit's fresh table after a warning. At 150 C a copied header would also state ``nom_temperature : 125``.
     - Wrong numbers, silently
     - Rows 1 and 2 above. The writer states each corner's own temperature, process and voltage from the specification, and takes no header value of the kit's library for them.
     - ``tests/test_beside_kit.py`` (both reading orders, the copy with one ``when`` changed), ``tests/test_cell_library.py`` (a library at 150 C states 150 as its nominal and operating temperature)

Latch constraints
-----------------

These cases are faults 15, 16 and 17 of the plan's third review round. They came from the kit's own tables of ``sg13g2_dlhrq_1`` and from OpenSTA 3.1.0, and the latch's constraint tables came with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The kit's ``sg13g2_dlhrq_1`` at ``slow_1p08V_125C``, D at 2.5074 ns and GATE at 0.0186 ns, has a hold of -0.531 ns and a setup of 0.550 ns. A hold search placed only after the closing edge passes every trial and returns 0 ns, and a fixed settle time fails a correct capture at a large load.
     - Wrong numbers
     - Each latch trial is judged by the value that Q holds once GATE has closed, at a run end after the reference delay with its push-out and three of the reference output's transitions. Every search may place the constrained edge on either side of the closing edge, over the slower input's whole ramp and 1 ns more, and returns a negative value where the limit lies before it.
     - ``tests/test_latch_constraint_sign.py`` (the written setup and hold at that point at both typical corners have the sign of the kit's value at ``typ_1p20V_25C``), ``tests/test_latch_clocked_start.py`` (a hold and a setup at a grid point within 2 ps of the strictest of two switched starts of a second bench with its own deck), ``tests/test_latch_constraint.py`` (each criterion just inside and just past its limit, a capture that moved and came back, a limit before the closing edge, and a bracket that can't close, naming the table and point), and the ``constraints`` check of ``make verify`` at unseen points
   * - 16
     - The clock gate's disabling edge has no GCLK pulse in its reference trial, so a push-out criterion has nothing to measure, and a runt pulse gets no verdict.
     - Blocks a requirement
     - One criterion for each sense of GATE and SCE, with the high level at 90% of VDD and the low at 10%, so that a runt pulse fails. This comes with the clock gate ``sg13g2_slgcp_1``, which is not built yet and stands in ``signoff/pending``.
     - A trial that makes a runt pulse on GCLK and must fail, which comes with the clock gate and is not built yet
   * - 17
     - A rise table in a latch's ``clear`` group is written and counted, but OpenSTA 3.1.0 builds only the fall arc and drops it without a message, and a separate release group raises Warning 1111 beside the kit, whose cell has no such arc.
     - Wrong numbers, silently
     - goagelib writes no release table. ``recovery_falling`` covers the release against the closing edge, and the user guide says that the release through an open latch is not timed, as in the kit. ``signoff/pending`` keeps the arc with that reason.
     - ``tests/test_sta_edges.py`` (every written library read by OpenSTA, failing where a written table has no arc in ``report_edges``, and a made-up latch with a rise table in its clear group, which fails)

Latch constraints after a reopened latch
----------------------------------------

This case came from direct searches of the written latch tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After the latch reopened from the other value, recovery and D-falling hold read up to 11.7 ps optimistic. Setup missed inside its first GATE interval.
     - Optimistic timing
     - Reopened history per table, 16 values an axis, unseen points in every interval.
     - ``tests/test_latch_clocked_start.py``

Latch clear power
-----------------

This case came from the direct runs of the latch's clear at unseen points in ``tests/test_latch_clear_energy.py``, on the latch files of commit dda5521.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Q's clear group on RESET_B had no ``when``, and read up to 5.05 fJ high with the latch open and 2.45 fJ low when closed.
     - Wrong power
     - A group for each GATE level, and a power check of each state's run.
     - ``tests/test_latch_clear_energy.py``

Power
-----

These cases came from single runs of the edge benches on ``sg13g2_dfrbp_2`` and ``sg13g2_dlhrq_1`` at ``typ_1p20V_25C`` while the energy measurement was built. The tests in the last column guard the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A window that ends once the outputs settle left out energy that internal nodes drew afterwards, 1.7 fJ of a 32 fJ capture of ``sg13g2_dfrbp_2`` at 18.6 ps and 1 fF.
     - Power reads low
     - Every edge run goes on for at least 1 ns after the input ramp ends. Against runs 8 ns long, that left 0.06 fJ of the capture out, and 0.21 fJ of a 41 fJ clear.
     - ``tests/test_bench.py`` (three times the tail moves no energy by more than 0.5% or 0.1 fJ)
   * - 2
     - At 99% of its swing a 600 fF load has drawn 8.6 fJ less than C VDD squared, a fifth of the capture's internal energy.
     - Power reads low at large loads
     - Take out the charge that each rising output's load drew in the window times VDD, which is C VDD squared once the output has settled.
     - ``tests/test_energy.py`` (an ideal capacitor switched through the bench draws C VDD squared on the rise and nothing on the fall, within 2%)
   * - 3
     - The step that serves delay, a twelfth of the slower edge, reached 83 ps at 1.26 ns input slew and put the internal energy of ``sg13g2_dlhrq_1`` 2.3% high. The jumps between loads with different steps made refinement reject the GATE to Q arc.
     - Wrong power, and a lost arc
     - Cap every step at 10 ps, which came within 0.04% of a 0.5 ps step. Truncation-error control under a 20 ps cap has since taken its place, as row 8 of the plan review says.
     - ``tests/test_bench.py`` (at nine points no energy differs from that of a fixed 1.25 ps step by more than 0.5% or 0.1 fJ), and midpoint refinement on power

Bad input, interrupts and a damaged cache
-----------------------------------------

These cases came from probes of a fresh clone with bad input, signals and a damaged cache. No probe lost data or left a partial library, but each left the user stuck or told nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A cache file overwritten with ``garbage, not json`` stopped every later run with a ``JSONDecodeError`` that named no file, and ``{}`` gave ``KeyError: 'delay'``.
     - Stuck until the file is found and deleted
     - A cache entry that can't be read, is not a JSON object of finite numbers or lacks a measurement its caller reads is a miss. A warning names the file, and the point is simulated and stored again. Entries are written under a temporary name and renamed, and a failed write leaves no file behind.
     - ``tests/test_cache.py`` (garbage, ``{}``, a missing ``delay``, strings, NaN, infinities and lists, a failed write, and a bench point simulated again after its entry was damaged)
   * - 2
     - SIGINT to ``characterize`` waited for every queued run, about 12 minutes, and then printed a ``KeyboardInterrupt`` traceback.
     - Can't be stopped
     - On an interrupt the pool's queued jobs are cancelled and its workers ended before the arc threads are joined. One line says how many runs are kept in the cache, the exit status is 130 and no library is written. The next run takes those runs from the cache.
     - ``tests/test_interrupt.py``
   * - 3
     - SIGTERM ended the parent while its workers went on simulating under PID 1.
     - Orphaned workers
     - SIGTERM takes the same path as SIGINT, and every worker asks Linux to end it when its parent dies.
     - ``tests/test_interrupt.py``
   * - 4
     - ``verify --only mapping`` passed a library with a stray token that ``goagelib parse`` refuses, because Yosys read it.
     - A broken library passes
     - Every check first reads each library it names with goagelib's parser, and a library that can't be read, or a glob that matches nothing, fails the check.
     - ``tests/test_command_line.py`` (a stray token given to every check)
   * - 5
     - A cell not in the kit, a ``PDK_ROOT`` without the kit and profiles with a probability of 1.5, an unknown pin or no default gave tracebacks of 14 to 76 lines.
     - The input at fault goes unnamed
     - The command line turns every error of an input into one line ``error: ...`` naming the input, with exit status 2, as the Liberty commands do. ``characterize`` tells a cell missing from the kit from a netlist not yet built, and checks every cell, corner and netlist before the first run.
     - ``tests/test_command_line.py``
   * - 6
     - ``PDK=nokit`` was replaced by ``ihp-sg13g2`` without a word, and ``kit = "nokit"`` in the specification let ``stress`` and ``characterize`` simulate.
     - Runs under a kit it does not support
     - Every command checks ``PDK`` and the specification's kit before it does anything else, and refuses any kit but ``ihp-sg13g2`` with the same line. CI sets ``PDK=ihp-sg13g2``, since this machine's environment names another kit.
     - ``tests/test_command_line.py`` (five commands under ``PDK=nokit``, and three in a copy of the checkout whose specification names ``nokit``)
   * - 7
     - ``stress`` under another profile overwrote ``build/stress/sg13g2_dfrbp_2.json`` while the aged netlist still said that its shifts came from that file.
     - Aged tables under the wrong profile
     - Stress results are kept in ``build/stress/PROFILE/``. Each aged netlist names its profile and the SHA-256 of its shift table, and ``characterize --profile`` refuses a netlist whose profile, banner digest or aging sources don't match the stress result of the profile asked for.
     - ``tests/test_profile_netlists.py``
   * - 8
     - ``merge`` took a 57 KB per-cell file into ``lib/`` without a word.
     - The 50 KB budget goes unchecked
     - ``merge`` refuses a one-cell input over 50 KB and names it, and ``characterize`` reports a cell over the budget in one line.
     - ``tests/test_command_line.py`` (a file of exactly the budget merges, one byte more is refused)
   * - 9
     - Commands run outside the checkout's root did not find ``profiles/default.toml``.
     - Works only from one folder
     - The project's own files, and its build folder, resolve from the package.
     - ``tests/test_command_line.py`` (two commands from a temporary folder)
   * - 10
     - ``goagelib parse FILE | head -3`` ended in a ``BrokenPipeError`` traceback.
     - Noise
     - A reader that leaves early ends the command quietly.
     - ``tests/test_command_line.py``
   * - 11
     - ``characterize`` for one corner rewrote the committed file's ``Run:`` line although no table changed.
     - A diff with no change
     - Each file names the command that writes just that cell at that corner.
     - ``tests/test_command_line.py`` (the command, and the ``Run:`` line of every committed file)
   * - 12
     - Every worker left its ``build/runs/worker-PID/`` folder behind.
     - The build folder grows without bound
     - A session removes its run folder when its process ends cleanly. A worker that is killed keeps it for inspection.
     - ``tests/test_interrupt.py``
   * - 13
     - The help of ``stress``, ``netlists``, ``characterize`` and ``sample`` gave no description, no valid corners or cells and no default for ``-j``.
     - Guesswork
     - Each help says what the command does, lists the specification's corners and the described cells, and gives every default.
     - ``tests/test_command_line.py``

Header, limits and profile
--------------------------

These cases came from reading goagelib's files beside the kit's library, and from stopping runs and moving a profile out of ``profiles/``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The header lacked the kit's ``default_max_transition`` (2.5074), ``default_max_capacitance`` (0.3), ``default_fanout_load``, ``default_input_pin_cap`` and the other ``default_*`` values, which a tool takes for a pin that gives none.
     - Other limits than the kit's
     - Every header attribute and group of the kit's library of the corner is written as the kit writes it, wire loads and templates among them, but for the kit's release stamps and the corner's own values.
     - ``tests/test_kit_header.py`` (every committed file against the kit's header, and copies with a default or a wire load changed in one digit)
   * - 2
     - Input pins carried ``max_transition : 2.507``, rounded to four digits below the last index value 2.5074, so the grid's own top point was a slew violation. Outputs lacked the kit's ``min_capacitance : 0.001``, cells their ``cell_footprint``, and the flip-flop's D wrote ``nextstate_type`` unquoted where the kit quotes it.
     - False violations, and a cell that can't be swapped by footprint
     - The writer copies ``max_transition``, ``min_capacitance``, ``max_capacitance`` and ``nextstate_type`` of each pin and the cell's ``cell_footprint`` from the kit's cell as the kit writes them, and refuses a kit limit that is not a number.
     - ``tests/test_kit_header.py`` (every pin of every committed file against the kit's, copies with one limit changed in its last digit, a quote dropped or the footprint left out, and no table stopping short of a pin's limit), ``tests/test_kitdata.py`` (a garbled kit limit stops)
   * - 3
     - The 150 C corners take the header of the kit's 125 C library, so a value copied from it would state ``nom_temperature : 125``.
     - Wrong corner, silently
     - ``nom_temperature``, ``nom_voltage``, ``operating_conditions`` and ``default_operating_conditions`` come from the corner, and the kit's header must hold each so that none is left out.
     - ``tests/test_cell_library.py`` (a library at either 150 C corner states 150 in every attribute that names a temperature), ``tests/test_kit_header.py`` (the written header at ``slow_1p08V_150C_eol``), ``tests/test_kitdata.py`` (a kit header without one of them stops)
   * - 4
     - A library named its mission profile by the file's stem alone, so two profiles under one name gave the same comment. Its ``Run:`` line failed from another folder with "error: profile auto_mission not found" when the profile lay outside ``profiles/``, and a file ``default.toml`` outside ``profiles/`` was dropped from the line as if it were the project's default.
     - Libraries that can't be told apart or made again
     - The comment of an aged library names the profile, each input's and IQ's probability and the SHA-256 of the shift table. The ``Run:`` line names a profile of ``profiles/`` by its name and any other by its whole path.
     - ``tests/test_profile_netlists.py`` (the lines under ``profiles/reset_rarely.toml``, and a copy with one probability changed giving another digest), ``tests/test_command_line.py`` (the line of a profile outside ``profiles/`` read from three folders)
   * - 5
     - SIGTERM ended a run with status 130, the status of SIGINT.
     - A script can't tell the two stops apart
     - The status is 143 after SIGTERM and 130 after SIGINT.
     - ``tests/test_interrupt.py``
   * - 6
     - Every stop left an empty ``build/runs/worker-PID/`` folder for each worker, since a terminated worker runs no clean-up.
     - The build folder grows without bound
     - The command removes the folder of each ended worker that holds nothing but its ``.spiceinit``, and keeps any other.
     - ``tests/test_interrupt.py`` (no folder left after a stop by SIGINT or SIGTERM, an abort that keeps the one folder holding a file, and the removal on folders with and without one)
