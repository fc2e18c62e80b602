UVHAT design review
===================

1. Scope
--------

This document holds the findings of the design review of the UVHAT architecture, the cases of the second review of the plan, the findings of the review of the changed constraint method, the cases of the review of the constraint build that followed it, the cases of the review of the clock-gate, scan-flop and enable-flop build, the cases of the review of the recovery, removal and pulse-width build (section 7), the findings of the third review of the plan on predicted brackets, t0 and the method hash (section 8), the cases of the review of the build that answers them (section 9), and the findings of the fourth review on the history before the capture window (section 10). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet points at its row in ``signoff/pending``.

2. Findings of the design review
--------------------------------

The eleven findings of the architecture's design review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - A 1 ps maximum step makes each transient several times dearer, so a job overruns its budget.
     - high
     - The maximum step is 10 ps (``uvhat/settings.toml``) and the PWL corners of every ramp are breakpoints. With ngspice's default ``trtol`` the halved-step test failed on five of seven benches at tt_100C_1v80 (dlxtp_1 D to Q fall_transition moved 1.256 ps, dfrtp_4 CLK to Q rise_transition 1.113 ps, dlxtp_1 setup_falling 0.615 ps). ``trtol=0.5`` now refines the step at edges only, and crossings are placed on a cubic through four samples; all seven benches then pass.
     - ``tests/test_convergence.py`` reruns one delay and one constraint point of every bench with the step halved and fails above 0.5 ps.
   * - 2
     - A CI sample with refinement at five corner and netlist pairs costs about 24,000 transients.
     - high
     - CI rebuilds two cells at two corners on the committed index values without refining. ``uvhat char`` prints the planned count before it simulates, and ``make sample`` passes ``--max-transients 6000``, which fails the run above 6,000.
     - ``tests/test_cli.py`` (count printed, cap just past its limit, each bench's count pinned); the ``planned:`` line of ``make sample`` in CI.
   * - 3
     - A planted fault that changes the measurement sources makes a fault build recharacterise everything.
     - high
     - Each fault build remakes only the table it must move (``make fault-setup``, ``make fault-latch``) with ``uvhat char --only``, which merges into the sample's results. The temperature fault needs no build, because its catcher runs the patched session itself. The wrong-edge build simulates its 8 by 7 table again (504 planned transients), which took about 5 minutes on the one core that the fault run gave it, more than the 3 minutes of the plan.
     - The three ``[[fault]]`` entries of ``signoff/sample.toml``, run by ``signoff run`` in CI.
   * - 4
     - At ss_125C_1v60 with 5 ns slews a reference 2 ns away lies inside the push-out window, and a narrow warm bracket cannot follow the grid's large steps.
     - high
     - The reference distance is 2 ns plus both full ramps, confirmed by a second reference 2 ns farther within 0.5 ps. A warm bracket is centred on the value extrapolated from two solved neighbours with a half-width of their step (at least 100 ps in all) and falls back to the cold bracket when it does not hold.
     - ``tests/test_search_ss.py`` at 5 ns clock and data slews; ``tests/test_search.py`` for the bracket logic.
   * - 5
     - The narrowest buildable pulse equals slew / 0.6, so a pulse-width search with a failing bracket end errors on every table.
     - high
     - Not built yet. The pulse-width search is to start from slew / 0.6 and write it when the cell works there.
     - ``plan:arc:sky130_fd_sc_hd__dfrtp_4/min_pulse_width`` and ``plan:arc:sky130_fd_sc_hd__dlxtp_1/min_pulse_width`` in ``signoff/pending``.
   * - 6
     - A kit-median miss at a validation corner could be hidden by leaving the corner or a cell out.
     - high
     - A validation run never leaves an arc out: ``uvhat char`` writes the whole library and exits non-zero when a validation table misses. The presence check on ``signoff/pending`` and ``report.json`` is not built yet.
     - ``plan:check:validation-presence`` in ``signoff/pending``; signoff's reference check on tt_100C_1v80 in CI.
   * - 7
     - The wrong-edge push-out fault moves the table and the unseen points together, and a cache keyed by deck text alone can return values of the old code.
     - high
     - The independent constraint check runs a fresh batch deck with hand-written ``.meas`` lines and no session or cache. The cache key holds the hash of ``uvhat/measure/`` and ``uvhat/decks/`` and a label of the measurement, so one transient measured two ways gives two entries.
     - ``uvhat check-constraints`` in ``make test``; ``tests/test_session.py`` (source hash); the ``t0_wrong_edge_independent`` fault. Signoff's arcs check was also run as a catcher of this fault and did not catch it: it compares setup only roughly, and the cell still works at the optimistic setup (81.6 ps against 100.0 ps for dfrtp_4 at 0.5 ns clock and data slews, tt_100C_1v80).
   * - 8
     - Leakage from a short transient hold is not the DC value, and with extracted junctions stacking cuts little.
     - high
     - Not built yet. Leakage is to be solved per state with ``.op`` and ``.nodeset`` from the state-setting transient, and channel and junction currents reported apart.
     - ``plan:leakage``, ``plan:check:leakage`` and ``plan:study:leakage-devices`` in ``signoff/pending``.
   * - 9
     - A flop's low-pulse width measured from the leading edge allows large push-out, and a clock gate's low pulse measures the output gate.
     - medium
     - Not built yet. Pulse width is to be measured from the edge at which the output moves.
     - ``plan:arc:sky130_fd_sc_hd__dfrtp_4/min_pulse_width`` and ``plan:cell:sky130_fd_sc_hd__dlclkp_1`` in ``signoff/pending``.
   * - 10
     - Plain and extracted validation runs of one corner wrote one file under one name.
     - medium
     - Validation output goes to ``validate/CORNER_NETLIST/`` and the library is named ``sky130_fd_sc_hd__CORNER_NETLIST_validate``. Only the extracted run of tt_100C_1v80 is built.
     - ``signoff/sample.toml`` points at ``build/sample/validate/tt_100C_1v80_extracted``; ``plan:corner:tt_025C_1v80_plain`` in ``signoff/pending``.
   * - 11
     - libngspice keeps every analysis's vectors, so a worker grows by gigabytes over a job.
     - medium
     - Each run saves only the nodes it measures and sends ``destroy all`` after reading them.
     - ``tests/test_memory.py`` runs 1,000 transients in one session and fails when the resident size grows by more than 50 MB.

3. Cases of the second review
-----------------------------

The cases below were found by reading the plan. The table gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - A clock-gate hold search accepts a GCLK pulse that is cut short when GATE falls just before the enable latch closes, so the written hold time is too small.
     - high
     - The case holds for the plan. The clock gates are not built yet. The rule of their pending rows is that GCLK, when enabled, must also stay above 90 % of the swing from its rise until CLK falls, with a falling delay at most (1 + p) times its reference.
     - ``plan:cell:sky130_fd_sc_hd__dlclkp_1`` and ``plan:cell:sky130_fd_sc_hd__sdlclkp_4`` in ``signoff/pending``.
   * - 2
     - The 0.1 nW floor of the leakage bound is as large as the smallest entries, so an entry off by a factor of 2 passes.
     - high
     - The case holds for the plan. A 20 ns transient hold of dlxtp_1 at ss_125C_1v60 (supply currents averaged over its last 2 ns, not the ``.op`` value the plan asks for) gave 0.12 nW with GATE high and 1.3 to 1.5 nW with GATE low. Leakage is not built yet. The rule of its pending rows is 5 % or 0.0001 nW, whichever is larger.
     - ``plan:leakage`` and ``plan:check:leakage`` in ``signoff/pending``.
   * - 3
     - The plan allows a class of arcs that misses its accuracy bound a bound twice as wide.
     - high
     - Already handled. The bounds are fixed in ``uvhat/char.py`` (5 % or 2 ps for delay and transition, 3 ps for setup and hold) and no path widens them. A table that misses is left out of the written library and printed with its error.
     - ``uvhat char`` (``left out:`` lines); refinement and unseen points in ``make lib`` and ``make sample``.
   * - 4
     - CI is budgeted on the kit's grids but rebuilds the refined grids, so the sample may pass 6,000 transients and 60 minutes.
     - high
     - The case holds, and it is still open. The planned count of ``make sample`` is taken on the committed, refined index values and includes its unseen points, and ``make sample`` fails above 6,000. A rebuild starts each search from a narrow bracket of 1 ps about the committed value, so a constraint point costs about 9 transients instead of about 21. The sample planned 4,256 transients on the grids of the first ``make lib``, but only because the four ss_125C_1v60 constraint arcs missed their bound at 12 by 12 points and were left out. Written, they would add about 10,400 transients. The tt_100C_1v80 constraint tables were refined to 6 to 9 points an axis.
     - The ``planned:`` line of ``make sample``; ``tests/test_cli.py``; ``plan:budget:sample-constraints-ss`` in ``signoff/pending``.

4. Findings of the review of the constraint method
--------------------------------------------------

The constraint method was changed after the first library build missed the specification's 3 ps bound at ss_125C_1v60, and the change was reviewed once. Its six findings are listed in the following table with their state in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 12
     - A rebuild that confirms a committed value with a 1 ps bracket costs at least 4 transients a point, and a moved value falls back to a cold search while the printed plan stays under 6,000.
     - high
     - A rebuild probes v and v - 0.1 ps (2 transients), widens fourfold up to the rebuild tolerance (0.5 ps or 1 %, whichever is larger), then falls back to the warm and the cold bracket. ``uvhat char`` counts simulated transients across its workers as they run and stops the job that passes ``--max-transients``.
     - ``tests/test_search.py`` (committed value confirmed in two probes, moved value widened, value past the tolerance cold); ``tests/test_cli.py`` (running count just past 6,000, a real run stopped at 3 of 4 transients and naming its job).
   * - 13
     - t0 shared along the row is wrong for the latch's setup, whose t0 is timed from D.
     - high
     - t0 is shared along the axis its delay is timed from: the row for the flop, the column for the latch's setup, whose jobs are columns. A line measures t0 at both of its ends and takes it on the straight line between them, because the flop's setup t0 at ss_125C_1v60 moved by 0.6 ps along the row (section 5, case 12). An unseen point takes its own t0.
     - ``tests/test_search_ss.py`` (t0 at both ends of each bench's line, the line's t0 against the own t0 from 0.05 to 2.5 ns); ``tests/test_cli.py`` (latch setup lines are columns).
   * - 14
     - A timeline fixed for the whole bracket makes the stimulus of one offset depend on the search, and a long cold bracket lengthens every run.
     - medium
     - The stimulus of a probe is a function of the point and the offset alone. Every state-setting edge ends 2 ns before the first edge of the capture window, and each window is taken from the probe's own timeline. The independent check builds each offset's run the same way.
     - ``tests/test_search_ss.py`` (one offset sent from a cold and a narrow search gives one deck; setup and hold searched cold, warm and narrow agree within 0.1 ps); ``tests/test_check_constraint.py`` (one run text an offset).
   * - 15
     - One merge path per corner lets libraries of different sets overwrite each other.
     - high
     - ``uvhat merge DIR`` joins the per-cell files of one set into ``DIR/merged/LIBRARY.lib`` under the library name that the files declare and writes nothing outside DIR. The sample, the committed set and the plain and extracted validation runs of one corner therefore keep separate files. It refuses differing headers, a template name with other indices or variables, a driver waveform off the writer's ramp, a cell held twice, an empty folder and a garbled file, and it writes nothing when any set fails. Cells are written in name order, each under the command, commit and date of its run. ``make merge`` and ``make merge-sample`` run it on the committed and the sample sets.
     - ``tests/test_merge.py`` (identical headers give the same bytes in either file order, a differing threshold or template fails and writes nothing, the sample, committed, plain and extracted sets of one corner give four files at four paths, a missing or empty folder and a garbled file fail, OpenSTA and Yosys read a merged file without a warning, each committed merged file equals the merge of its set).
   * - 16
     - The leakage check's 0.1 nW floor passes an entry written at half its value.
     - medium
     - Not built yet. The bound of the pending row is 5 % or 0.0001 nW.
     - ``plan:check:leakage`` in ``signoff/pending``.
   * - 17
     - A search that stops at its 24-step cap does not say so.
     - low
     - The search record carries ``capped``, the results sum it per table, and the accuracy report has a column of capped searches.
     - ``tests/test_search.py`` (cap reached and recorded); ``tests/test_report.py`` (capped column); ``tests/test_cli.py`` (counts of line jobs add up).

5. Cases of the review of the constraint build
----------------------------------------------

The build of the changed method was reviewed once more by working cases through the code (cases 1 to 11), and three cases were found while it was built (cases 12 to 14). The table below gives the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - Nothing keeps the CI sample under 6,000 transients once the committed grids grow.
     - high
     - The sample rebuilds the latch alone at ss_125C_1v60. A unit test plans the Makefile's sample on the committed libraries and fails above 6,000 transients or 20 priced minutes on 2 workers.
     - ``tests/test_cli.py`` (sample of the committed libraries fits its budget); the ``planned:`` line of ``make sample`` in CI.
   * - 2
     - The sample with the latch alone at the new corner was not wired into the Makefile and the signoff configurations.
     - high
     - ``--cells-at`` sets the cells of one corner. ``signoff/sample.toml`` judges dlxtp_1 at both corners and ``signoff/sample_tt.toml`` judges dfrtp_4 at tt_100C_1v80, each with its ``[[rebuilt]]`` entries.
     - ``tests/test_cli.py`` (cells of one corner, garbled ``--cells-at``); ``signoff run`` on both sample configurations in CI.
   * - 3
     - One search that cannot bracket its point ends the whole library build with nothing stored.
     - medium
     - A placed table whose search or placement fails is left out by name with its error, and the other tables are written. The accuracy report lists it and its check requires its pending row. A validation corner still fails the run, and the transient cap still stops it.
     - ``tests/test_cli.py`` (failed table left out by name, cap not taken for a failed table); ``tests/test_report.py`` (unbuilt table listed and pending).
   * - 4
     - A table whose centres pass but whose unseen point misses is never grown.
     - medium
     - An unseen point that misses is charged to its cell like a centre, the grid grows, and new unseen points are drawn away from every point simulated so far.
     - ``tests/test_tables.py`` (unseen miss grows the grid and new points are drawn).
   * - 5
     - An error of the shared t0 shifts grid and unseen values alike, so no figure sees it.
     - medium
     - Unseen points are searched with their own t0.
     - ``tests/test_tables.py`` (unseen points use their own evaluation); ``tests/test_search_ss.py`` (line t0 against own t0 from 0.05 ns).
   * - 6
     - The independent constraint check does not run at ss_125C_1v60.
     - medium
     - The check runs at both corners on the sample's cells (``--cells-at``), at the middle point of each table, on the written table of an arc, and once more on every committed library of ss_125C_1v60.
     - ``make check-constraints`` and ``make check-constraints-library`` in CI; ``tests/test_check_constraint.py``.
   * - 7
     - A written table that still stands on the pending list passes the accuracy check.
     - low
     - The check fails such a table. The measured error in a pending row is written from the report and is not compared by the check.
     - ``tests/test_report.py`` (written table still on pending fails).
   * - 8
     - The stored search counts of a table keep only its last line job.
     - low
     - The counts are summed per table.
     - ``tests/test_cli.py`` (counts of line jobs add up).
   * - 9
     - The planner prices scans as warm and cold searches at offset 0.
     - low
     - Scans are planned cold, and a cold search is priced with its two bracket-end windows.
     - ``tests/test_cli.py`` (price of one window by hand).
   * - 10
     - The README described the charging of a missed centre differently from the code.
     - low
     - README section 2.3 states the rule of the code.
     - Not tested; the text was read against ``tables.place``.
   * - 11
     - ``warm_bracket`` with two entries raises IndexError, and one test passed ``shared`` into ``span``.
     - low
     - The guard takes three entries, and the test passes its brackets by name. The guard was mended after the library build, whose every caller passed three entries.
     - ``tests/test_search.py`` (two entries give no bracket); ``tests/test_search_ss.py``.
   * - 12
     - The dfrtp_4 setup t0 at 2.5 ns clock slew, ss_125C_1v60, is 1217.827 ps with D at 0.01 ns and 1217.229 ps with D at 5 ns, so one t0 shared along the row misses the 0.5 ps of the method, and the setup found with either differs by 0.31 ps.
     - medium
     - t0 is taken on the straight line between the references at both ends of the row, which came within 0.07 ps of the own t0 at 1.0 and 2.5 ns. The test of one t0 along the row stays as a listed miss.
     - ``tests/test_search_ss.py`` (strict xfail of one t0 along the row for the flop setup; line t0 against own t0).
   * - 13
     - A dfrtp_4 hold probe at 3.6 ns slews, ss_125C_1v60, stopped 2.005 ns after its last edge and aborted with 'Timestep too small'. Its stop lay on ngspice's step pattern after a breakpoint, and the summed 10 ps steps fell 127 ulps short of it.
     - high
     - Every transient stops a whole number of maximum steps after its last breakpoint, so the run ends on a clipped 5 ps step. The tolerances are unchanged.
     - ``tests/test_stop_time.py`` (the probe's deck aborts with its old stop and completes with the moved one).
   * - 14
     - The planted wrong-edge fault timed t0 from the falling CLK edge of the state pulse. With one timeline an offset, the two references of a point sit at different distances from that edge, so the patched build stopped on its own 0.5 ps confirmation, which signoff counts as no catch.
     - medium
     - The fault now times t0 from the start of the active CLK ramp, which inflates t0 by half the ramp at both references. Its build remakes the dfrtp_4 setup rise_constraint table on the kit's 3 by 3 grid, and the independent check fails it (no stepped offset within 6 ps of 81.6 ps passes at 0.5 ns slews, tt_100C_1v80).
     - ``t0_wrong_edge_independent`` in ``signoff/sample_tt.toml``, run by ``signoff run`` in CI.

6. Cases of the review of the clock-gate, scan-flop and enable-flop build
-------------------------------------------------------------------------

A helper that had not worked on the change read the code of the four new cells, the function-driven constraint benches, the side-state choice, the merge and the readers check, worked cases through it and ran some of them on one core. Its cases (1 to 15) and the cases that the library build and the tests found afterwards (16 to 18) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - A placed constraint table whose line search fails stopped the whole build. The job runner returned the failure as a result, and the refinement thread then failed on the missing point with an error that it did not catch.
     - high
     - The refinement thread raises the line's failure as a characterisation error, and the table is left out by name as before.
     - ``tests/test_cli.py`` (a placed table and a grid line whose search fails, driven through the real job runner).
   * - 2
     - ``make sample`` rebuilt all six cells at tt_100C_1v80, 16,917 planned transients against the 6,000 cap, and the budget test read an unexpanded make variable.
     - high
     - The sample has its own cell lists (``SAMPLE_TT`` and ``SAMPLE_NEW``), and ``CELLS`` is for ``make lib`` alone. The budget test loads every listed cell.
     - ``tests/test_cli.py`` (the sample of the committed libraries fits its budget); the ``planned:`` line of ``make sample`` in CI.
   * - 3
     - The planner charged the side-state choice of a table to every line job, priced none of it, and planned one state where two are swept. A delay arc with several states chose them again in every line job.
     - medium
     - The constraint choice is planned and priced once a table, and each line is planned in every legal state as the bound. Delay states are chosen once per refined arc before its lines go out. A rebuild still passes the table's value (the maximum over states) as the narrow hint of every state, so the faster state falls back to a warm or cold search. No sample cell has a table with two states, so this cost is outside CI and is left.
     - ``tests/test_cli.py`` (each bench's count pinned on the kit grid).
   * - 4
     - A side state slower than the kept one by up to 3 ps at one corner was dropped, and the unseen points, searched in the kept states, could not show it.
     - medium
     - A state slower by more than the 0.1 ps search resolution at one corner is swept as well, and the element-wise maximum is written.
     - ``tests/test_cell_kinds.py`` (slower level kept in both orders; a level 0.11 ps slower at one corner is swept, 0.09 ps is not).
   * - 5
     - In a partial rebuild a table whose side-state choice or placement failed kept its earlier values.
     - medium
     - The results store removes a table that any later job of the run failed, whatever the job's role.
     - ``tests/test_cli.py`` (a stored table is removed when a later sides, refine or grid job fails).
   * - 6
     - ``signoff/library.toml`` read the per-cell files, and OpenSTA warns (Warning 1140) when two files declare one library.
     - medium
     - The configuration reads the merged file of each committed set.
     - ``signoff run signoff/library.toml`` in CI.
   * - 7
     - The readers check was not part of ``make checks``, and it reads no Liberty with OpenSTA.
     - medium
     - ``check-readers`` is part of ``make checks``. OpenSTA's reading of every configured Liberty file is signoff's liberty check, which the project does not repeat. SPEF and SDF are not written yet, and their reading stands with the path study on ``signoff/pending``.
     - ``make checks`` in CI; ``tests/test_readers.py``.
   * - 8
     - At the validation corners the constraint tables are kept on the kit's grid, which the architecture does not state.
     - medium
     - Kept. Their figures at validation corners are reported and not judged, their 3 ps bound applies to new corners only, and the kit's grid is the one the reference tables use. Delay and transition tables are refined at every corner as before. The rule is stated in the README and in the accuracy report. The architecture text is outside the repository and still describes placement at every corner.
     - ``reports/accuracy_tt_100C_1v80.md`` (grid method column).
   * - 9
     - GCLK of both clock gates was written without ``max_capacitance``.
     - low
     - Every output found in the shipped header's limits gets its ``max_capacitance``, with ``function`` or ``state_function``.
     - ``tests/test_cell_kinds.py`` (Liberty of a clock gate).
   * - 10
     - ``spaced`` guards a fixed 15 ps pattern, which is 1.5 maximum steps only at the 10 ps step; the halved-step test runs at 5 ps unguarded.
     - low
     - The pattern is 1.5 maximum steps at any step, which leaves every deck at the 10 ps step unchanged.
     - ``tests/test_cell_kinds.py`` (a gap on the 5 ps pattern gets a point, one on the old 15 ps pattern does not).
   * - 11
     - ``pulse_measure`` raises when no sample lies between GCLK's 90 % crossing and the clock's return, which would leave a table out instead of failing one probe.
     - low
     - With no sample between them, the level at the clock's return decides. Where samples lie between them the rule is unchanged.
     - ``tests/test_cell_kinds.py`` (a 90 % crossing with no sample before the clock returns).
   * - 12
     - The delay side-state choice ranked states by the sum of rise and fall delay, so a state slower on one edge only could be dropped.
     - low
     - Each of the four tables is compared alone at the four corners, and a state slower by more than 2 ps in any of them is swept.
     - ``tests/test_cell_kinds.py`` (states slower on opposite edges, in both orders, are both swept).
   * - 13
     - The four new cells have no CLK ``min_pulse_width`` arc and no pending row for it.
     - low
     - Each stands on ``signoff/pending`` as ``plan:arc:CELL/min_pulse_width``.
     - ``signoff/pending``.
   * - 14
     - Texts lag the code: the architecture's clock-gate rule names the rise delay only, and the readers case library claims the writer's form.
     - low
     - The case library's comment is corrected. The architecture text is outside the repository.
     - Not tested; the texts were read against the code.
   * - 15
     - The independent constraint check covered one clock-gate case.
     - medium
     - It now checks dlclkp_1 at three points: setup with GATE rising (enabled), setup with GATE falling (disabled, GCLK must stand), and hold with GATE falling (enabled, the pulse-cut case). The enable flop's stand test is not in the sample and has no independent point.
     - ``make check-constraints`` in CI; ``tests/test_check_clock_gate.py``.
   * - 16
     - The dlclkp_1 hold table with GATE falling failed at ss_125C_1v60 (0.028 ns, 0.01 ns), and both sdlclkp_4 hold tables with the input falling at tt_100C_1v80 (1.5 ns, 0.01 ns), because t0 and its confirmation differed by 0.55 and 0.57 ps. The clock returned r + 2 ns + 40 ns/pF x load after its rise, which for the smallest load met GATE's edge at the reference distance d, and the returning latch moved GCLK's fall. Found by the library build, and a validation table may not be left out.
     - high
     - The clock returns once both the clock edge and the constrained edge have ended and the output has settled. The two failing points then confirmed their references (t0 of 169.16 and 148.12 ps for dlclkp_1, 290.96 and 506.23 ps for sdlclkp_4). The clock gates were built again with the change, and the other cells, whose decks it does not change, were written from the stored results of the same build.
     - The library build; ``tests/test_search_cells.py`` (the cut-pulse hold search of dlclkp_1 at ss_125C_1v60).
   * - 17
     - The dlclkp_1 hold point with GATE falling moves 1.007 ps between a 10 ps and a 5 ps maximum step at tt_100C_1v80 (0.5 ns, 0.5 ns), twice the halved-step test's 0.5 ps. GATE falling just before the enable latch closes is a race: 0.5 ps either side of the boundary the pulse holds in full (its least level 1.655 V) or collapses (0 V), with no push-out between them, so the boundary moves with the integration of the race.
     - medium
     - Open. The written value is about 1 ps early at that point. The case stays in the halved-step test as a strict expected failure and on ``signoff/pending``. sdlclkp_4 shares the race and was not rerun at 5 ps.
     - ``tests/test_convergence.py`` (the dlclkp_1 hold bench with GATE falling, a listed miss).
   * - 18
     - A library build with every cell spent most of its time loading circuits: ngspice's load time grew with each circuit one process had loaded (10 s, 30 s, 60 s and 105 s for four cells at tt_100C_1v80, and removing a circuit did not bring it back).
     - high
     - Each circuit has its own pool of worker processes, at most four circuits are open at once, and a slot limit keeps the running tasks at the worker count.
     - The library build; ``tests/test_cli.py`` (a real run through the pools).

7. Cases of the review of the recovery, removal and pulse-width build
---------------------------------------------------------------------

A helper that had not worked on the change read it (``git diff 47cd507``) against sections 2, 5.2, 6 and 10 of the UVHAT architecture and section 3.5.3 of the high-temperature cell library thesis, worked cases through the code, and ran some of them in ngspice on one core at tt_100C_1v80 and ss_125C_1v60. No library was rebuilt, signoff was not run, and the pulse-width, recovery and removal decks of the independent constraint check were not reviewed. The tt_025C_1v80 figures were read from the uncommitted libraries of the build that was running at the time. Cases 1 to 11 are open or give a figure to keep, and cases 12 to 17 were found to be handled. Cases 18 and 19 were found by the library build that followed. All are listed in the following table, with the fixes made after the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - The committed libraries of tt_100C_1v80 and ss_125C_1v60 hold no clear, recovery, removal or min_pulse_width group, and the change removed the rows of these arcs from ``signoff/pending``. ``uvhat accuracy tt_100C_1v80`` and ``uvhat accuracy ss_125C_1v60`` still print PASS, because the accuracy check reads only the tables of the build's results, and the presence check looks at cells and not at arcs. A library that lacks an arc of its cell description therefore passes both checks. Only the sample's planning stops on it (case 2), and only for the sample cells.
     - high
     - Fixed. ``uvhat accuracy`` now asks, for every cell that a report lists, for every table of its cell description, written or left out, or standing on ``signoff/pending``; a validation report that leaves a table out fails in any case. The libraries of tt_100C_1v80 and ss_125C_1v60 were rebuilt with the new arcs.
     - ``tests/test_review_arcs.py`` (a dropped pulse or hold table that is not pending fails; the same table on the pending list passes; a library with every arc of its cell passes); ``tests/test_report.py``; ``make check-accuracy`` in CI.
   * - 2
     - The CI sample cannot be planned. ``make sample`` on the committed libraries stops with "no grid for sky130_fd_sc_hd__dfrtp_4 Q:RESET_B:clear cell_fall at tt_100C_1v80", and the sample budget test is the one failure of the quick tests of ``make unit``. Planned with ``char.plan_jobs`` on the committed grids, completed by the kit's grids and values for the tables not yet built, the sample comes to 5,793 transients (16.2 min priced on 2 workers). Without committed values for the new tables it comes to 6,361, past the cap of 6,000.
     - high
     - Fixed by the rebuild of the tt_100C_1v80 libraries with every new arc. On the committed values the tt_100C_1v80 part of the sample plans 3,252 transients (9.6 min priced on 2 workers). The margin to the cap holds only while every new table has a committed value to start from.
     - ``tests/test_cli.py`` (the sample of the committed libraries fits its budget), which fails until the rebuild.
   * - 3
     - The unit tests overrun their 5 minutes on 2 cores. One ``make unit`` on this machine, started at 12:53:13 with a load average of about 9 on 8 cores, spent 1,649 s in the ten slow files, two at a time, and ended at 13:07:27. ``tests/test_convergence.py`` alone took 686.5 s, with seven benches added by this change, each run at two maximum steps. The quick tests took 92.7 s beside them.
     - medium
     - Not met, and on ``signoff/pending`` (``plan:figure:budget/unit-tests``). In the CI run of commit 56a90d1 on a clean clone pinned to 2 cores, ``make unit`` took about 9 minutes: the slow files took 1,034 s in all, ``tests/test_convergence.py`` 385 s of it. The halved-step test of the new benches is its largest share.
     - The logs of that run in ``build/unit/``, each ending with its own time.
   * - 4
     - The stand test of a disabled clock gate's low pulse watches GCLK only from its first falling crossing of 10 % of the swing. A GCLK that dips to half the swing, rises to 90 % after the trailing edge and then falls is judged as standing.
     - low
     - Fixed: GCLK must also not rise by more than 10 % of the swing above the lowest level that it has reached since the leading edge. The clock-gate pulse tables were built again with the rule at every corner. In ngspice the case did not arise at the boundary before the fix. For dlclkp_1 with GATE low at 0.01 ns, GCLK reached -0.04 V first, and the width was set by its rise after the trailing edge (0.179 V at 255.56 ps at tt_100C_1v80 and 0.160 V at 430.00 ps at ss_125C_1v60, with the pulse 0.2 ps narrower failing).
     - ``tests/test_review_arcs.py`` (the glitch before entry fails; glitches after entry to 90 % and 11 % of the swing fail, and one to 9 % passes); the ngspice runs of dlclkp_1 above.
   * - 5
     - README section 2.3 says that both histories of recovery and removal are swept and the element-wise maximum is written. The code makes them two side states, and the second one is swept only where it is slower by more than 0.1 ps at one corner of the grid. At tt_100C_1v80 the held removal was larger by 62.9 to 126.5 ps at the four corners and at (0.5, 0.01), (0.01, 0.5) and (0.5, 0.5) ns, so the clocked removal is dropped. The held recovery was slower by 0.22 ps at (0.01, 1.5) ns, so both recoveries are swept. No crossing was found at the three inner points.
     - low
     - Fixed: README section 2.3 now states the rule of the code. The written tables are not affected at the points searched.
     - ``tests/test_review_arcs.py`` (the measured values choose the held removal alone and both recoveries); 28 cold searches of dfrtp_4 at tt_100C_1v80. ``tests/test_search_pulse.py`` checks only that the histories chosen are among the two.
   * - 6
     - The halved-step test runs each new bench in its first side state. The removal bench is therefore tested in the clocked history, while the written removal comes from the held history.
     - low
     - Fixed: the halved-step test runs the removal bench in both histories.
     - ``tests/test_convergence.py`` (``RESET_B:CLK:removal_rising#held``).
   * - 7
     - ``Job.name`` adds the table to constraint jobs only. The rise and fall pulse jobs of one arc, and their unseen jobs, print one name in progress lines, in a failed job's error and in the transient cap's message.
     - low
     - Fixed: a pulse job names its table as a constraint job does.
     - ``tests/test_review_arcs.py`` (the six pulse jobs of dfrtp_4 at ss_125C_1v60 print six names).
   * - 8
     - A pulse-width point is planned at 16 transients a side state (14 probes and 2 references). Cold points at 0.01 ns and tt_100C_1v80 took 15 to 20 in ngspice: 13 to 18 probes and 2 references for dfrtp_4 (20 for each RESET_B state), 14 probes and 2 references for dlclkp_1 enabled, and 18 probes with no reference for dlclkp_1 disabled. The narrowest pulse r is simulated as the first probe and again as the cold bracket's failing end, which a build takes from its cache and a session without a cache simulates twice.
     - low
     - Fixed for the second run of r: the search takes the narrowest probe as its failing end. The plan stays an estimate, as for setup and hold (the removal searches of case 5 took 18 to 20 probes against 17 planned), and the running count still stops a run at 6,000.
     - The ngspice runs above; ``tests/test_search_pulse.py`` pins 14 probes and 2 references, 16 transients, for the dfrtp_4 low pulse.
   * - 9
     - A pulse table bends where the searched width meets r, and midpoint refinement can stop beside the bend. ``tables.refine`` on a model width of max(s / 0.6, 0.2 ns + 0.2 s) over 0.01, 0.5 and 1.5 ns stopped at 5 points with its last midpoint 2.83 ps from the interpolated value. Between 0.1325 and 0.255 ns the interpolated value lies up to 5.49 ps above the model, and none of the 8 unseen points of the fixed seed fell there.
     - low
     - Not fixed: the error lies on the safe side, because the interpolated value lies above a bend of this shape. A grid point at the slew where the width meets r would remove it. Whether the real tables bend this sharply was not run.
     - None in the repository; the model run of ``tables.refine``.
   * - 10
     - The histogram report needs rows of every class, and the reference table of the last signoff run at tt_100C_1v80 holds no recovery, removal, clear delay or pulse-width row, because the committed libraries lack these arcs. Whether signoff's reference table holds rows of min_pulse_width and clear at all was not run. The change removed the pending row of the histograms, and no reference report is committed.
     - low
     - Fixed: after the rebuild signoff's reference table holds rows of every class at each validation set (9 recovery, 9 removal, 30 pulse-width and 49 or 56 clear-delay rows a set), and ``make reports`` wrote the three committed reports.
     - ``tests/test_histograms.py`` (a class with no rows fails; the real rows lack the classes of the new arcs).
   * - 11
     - The clock gates' pulse widths on the extracted netlist are about twice the kit's. At tt_025C_1v80 and 0.01 ns, dlclkp_1 needs 272.5 ps and sdlclkp_4 242.0 ps, against 132.8 ps in the kit and 156.7 and 134.3 ps on the plain netlist. At tt_100C_1v80, dlclkp_1 needs 224.55 ps enabled and 255.56 ps disabled, against the kit's 135.2 ps.
     - low
     - None: by the architecture's rule the width is the enable latch's, with GATE changed while CLK is high, and the disabled case is set by a GCLK rise of 10 % of the swing after the trailing edge. Constraint figures are reported only at validation corners. The offset is to be named in the reference report.
     - The ngspice runs of case 4; the tt_025C_1v80 libraries of the build that was running.
   * - 12
     - A pulse whose output moves at the other edge, or whose t0 is timed from the wrong edge, would give a width that is far too small.
     - high
     - Already handled. The delay is timed from the leading edge of a flop's high clock pulse, the latch's GATE pulse and dfrtp_4's RESET_B pulse, and from the trailing rising edge of a flop's low clock pulse and a clock gate's low pulse. A clock gate's other inputs change while CLK is high and end 2 ns before the pulse. A move at the other edge shows as a push-out or as an output that does not stay.
     - ``tests/test_pulse.py`` (the origin and levels of each cell's pulse); ``tests/test_search_pulse.py`` (timed from its leading edge, the dfrtp_4 low pulse 5 ps under its value would pass with more than 1 ns to spare).
   * - 13
     - A pulse that is not as wide as the table says, a pulse narrower than r, or a reference pulse that does not settle.
     - medium
     - Already handled. Every input is an ideal PWL source, and the pulse is placed 50 % to 50 % at the width asked. A width below r fails without a run. A reference pulse that does not move the output, or whose confirmation 2 ns wider differs by more than 0.5 ps, is an error of the point.
     - ``tests/test_pulse.py`` (width between 50 % points, narrower pulse refused, reference that does not move the output, confirmation just past 0.5 ps).
   * - 14
     - A recovery or removal offset of the wrong sign.
     - high
     - Already handled. A positive recovery releases RESET_B before CLK rises, and a positive removal releases it after, as Liberty defines them. At tt_100C_1v80 and (0.01, 0.01) ns the larger history gives -173.03 ps of recovery (kit -217.7 ps) and 272.22 ps of removal (kit 299.9 ps).
     - ``tests/test_search_pulse.py`` (both histories of both arcs at (0.01, 0.01) ns).
   * - 15
     - A one-axis pulse table lost or given a second axis on its way through the results, the report, the Liberty writer, the merge, the readers and ``--grid-from``.
     - medium
     - Already handled. The merged file keeps the ``constraint_3_0_1`` template and one axis, ``read_header`` gives the grid with no second axis, and the committed values become the hint of a pulse job. OpenSTA's ``read_liberty`` and Yosys's ``read_liberty -lib`` read a merged file with a pulse table and printed no message.
     - ``tests/test_review_arcs.py`` (merge and ``--grid-from``); ``tests/test_pulse.py`` (results and report); ``tests/test_liberty.py`` (template and table).
   * - 16
     - Side states whose maximum is not taken element-wise.
     - medium
     - Already handled. The delay, constraint and pulse evaluators take the maximum over the swept states at each point and for each table, and every side state of a pulse table is searched at every point.
     - ``tests/test_pulse.py`` (the widest side state in either order); ``tests/test_cell_kinds.py``.
   * - 17
     - A validation set or cell left out without a failure.
     - high
     - Already handled for sets and cells. The presence check fails a set that its report does not judge, a pending row that names a validation corner or item, and a merged library that lacks a cell, and a test pins the three sets and six cells of the settings. Arcs are case 1.
     - ``tests/test_presence.py``; ``make check-presence`` in ``make test``.
   * - 18
     - Found by the library build: the recovery table of dfrtp_4 at ss_125C_1v60 misses 3 ps at one unseen point (+3.43 ps at (2.184 ns, 2.417 ns), on a placed grid of 20 by 19 points). Cold searches of the four corners of its cell, each with its own t0, gave -121.64, -14.06, -189.06 and -83.41 ps against the table's -125.60, -17.98, -192.54 and -86.94 ps, in both histories alike. A grid line takes t0 on the straight line between its ends (1,217.73 ps at 0.01 ns and 1,215.61 ps at 5 ns of RESET_B slew), which at 2.5 ns is 1,216.67 ps against the point's own 1,215.74 ps, and the limit 1.0 ps too high moves the shallow recovery boundary 3.5 to 4.0 ps early.
     - high
     - Not fixed: the table is left out of the ss_125C_1v60 library and stands on ``signoff/pending`` with its error and cause. An own t0 for each recovery point is the fix, and it needs the table built again (about 17,000 transients at ss_125C_1v60).
     - ``reports/accuracy_ss_125C_1v60.md`` (section 3); the pending row; the ngspice runs above.
   * - 19
     - Found while the tables were merged: a pulse table's refinement records are kept per table, and the writer read only the delay arcs' record, so a pulse table whose midpoints still missed at 12 points would have been written.
     - medium
     - Fixed: the writer leaves such a table out as it does a delay table. No pulse table of the committed libraries had a midpoint left missing.
     - ``tests/test_cli.py`` (a pulse table whose refinement still misses is left out).

8. Findings of the third review: predicted brackets, t0 and the method hash
---------------------------------------------------------------------------

The constraint search was changed after the ss_125C_1v60 builds cost about 15 transients a constraint point. The third review of the plan (its findings 19 to 21) is answered in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 19
     - Prediction along one line errs by 1.3 to 6.2 ps (median) and up to 94 ps, so its bracket grows to the width of the old 100 ps bracket, and centre checks and unseen points took the cold bracket.
     - high
     - ``uvhat/measure/search.py`` predicts a point from the planar difference of its three lower neighbours on the grid, a centre, edge or unseen point from the bilinear value of the grid cell about it (h = 3 ps), and otherwise along its row or column, quadratic in the logarithm of the slew. A second pair of scans is predicted by the planar difference on the frame of the first pair. h is twice the largest error of the same predictor over its last three points, at least 0.5 ps. A bracket that does not hold widens fourfold, and after 4 widenings the search falls back to the cold bracket. The passing end is run first, and where it gives a residual the failing end is first tried one Newton step below it (a second step along the secant where the first passes). Every offset lies on the 0.1 ps lattice. A further side state is run once at the value of the first and searched only where it fails there.
     - ``tests/test_search.py`` (predictors off the grid in both axes and in the last interval, the h floor and the widening cap just past their limits, a prediction 50 ps off and one past 4 widenings with pinned counts, every bracket giving the one lattice value, a further state probed once, NaN and missing neighbours); ``tests/test_search_ss.py`` (predicted against cold at six points at ss_125C_1v60, counts pinned); ``tests/test_replay.py`` (the search replayed on every committed constraint table, count pinned per table); the counts per table in section 5 of each accuracy report.
   * - 20
     - A quadratic t0 through three points of a line is never checked, so a saturating t0 can move a shallow boundary by about 1.5 ps, and a 0.5 ps confirmation allows about 2 ps.
     - high
     - Each line of a batch measures t0 at its ends, its middle and its point nearest 0.3 ns. Where the straight line through the others misses one of the inner measured points by more than 0.1 ps, every point of the line takes its own t0. Scan points and unseen points take their own. The specification's 0.1 ps confirmation is not met, and a reference is accepted when its confirmation 2 ns farther agrees within 0.5 ps, as before: t0 drifts with the age of the stored value, which grows with the offset in the present benches (edfxtp_1 setup at tt_025C_1v80, plain, 0.11 ps over 2 ns; dlclkp_1's low CLK pulse reference at tt_100C_1v80, 0.12 ps), so a 0.1 ps limit failed whole validation tables. It stands on ``signoff/pending`` until the fixed age of the history branches. On the committed dfrtp_4 setup_rising rise_constraint grid at ss_125C_1v60 a reference and its confirmation differed by a median of 0.028 ps and at most 0.067 ps over 256 points, and on the recovery (both histories, removal grid) by at most 0.055 ps over 512. 7 of the 16 setup rows pass the line check, and their interpolated t0 lies at most 0.042 ps from the own. The check tests the inner measured points only: a smooth t0 with a knee between two measured points can pass it and still lie 0.158 ps off (section 9, case 4).
     - ``tests/test_search.py`` (the measured points of a production line, a line that misses by 0.1001 ps takes its own t0, one that misses by 0.0999 ps shares, a missing reference fails); ``tests/test_search_ss.py`` (a production line of dfrtp_4 at ss_125C_1v60 against the own t0 at two other points); the confirmation spread per table in section 5 of each accuracy report.
   * - 21
     - A method change that sends no new deck leaves the committed tables stale without a message, and the cache key held every ``measure/`` source, so such a change also discarded every cached transient.
     - medium
     - The cache key holds the deck, the ngspice version, the model file and ``uvhat/measure/reduce.py``, ``uvhat/measure/waveform.py`` and the deck templates, the code that turns saved vectors into cached numbers; each label holds every parameter its reduction reads. Each library carries the method hash of the run that made it (stored with its results when the run starts, ``mixed`` where a partial run merged results of other sources), over ``uvhat/measure/``, the decks, the value modules (``cells.py``, ``char.py``, ``corner.py``, ``kit.py``, ``ngspice.py``, ``tables.py``, ``testbench.py``), the cell description and the method settings. ``make check-method`` runs before the sample and names each stale library and ``make lib``. A rebuild takes each table's side states from its ``/* states ... */`` comment.
     - ``tests/test_method.py`` (the hash follows each source and not the writer, a changed measurement source names every stale file, a missing or garbled line fails); ``tests/test_method_cache.py`` (a copy with a changed search source: the stale check names the files, and the rebuild takes every probe from the cache); ``tests/test_cli.py`` (stored hash written, results without one refused, merged results marked mixed); ``tests/test_liberty.py`` (states comments); ``make check-method`` in CI.

9. Cases of the review of the predicted-bracket build
-----------------------------------------------------

A helper that had not worked on the change read it (``git diff`` of commit 2268419) against sections 4.2, 5.2 and 11 of the UVHAT architecture and findings 19 to 21 of its review, worked cases through the code and demonstrated them in pure Python on the committed tables and on synthetic curves. It ran no ngspice. The changes after it (commit 49bf64d) are given in the fix column. All cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - The method hash was taken when a library was written, so ``--from-results``, a partial ``--only`` run merged into older results, or sources changed during a long build stamped values of old code with the current hash.
     - high
     - Fixed: ``uvhat char`` takes each cell's hash before it simulates and stores it with the results; the writer writes the stored hash, a run merged into results of other sources is marked ``mixed`` (a line the check fails), and stored results without a hash are not written again.
     - ``tests/test_cli.py`` (stored hash written, results without one refused, merges marked mixed in both orders).
   * - 2
     - The hash missed code that changes written values: ``SIDE_PS`` and ``CONSTRAINT_PS`` in ``char.py``, ``cells.py``, ``testbench.py``, ``corner.py``, ``kit.py``.
     - high
     - Fixed: the hash covers ``uvhat/measure/``, the decks, ``cells.py``, ``char.py``, ``corner.py``, ``kit.py``, ``ngspice.py``, ``tables.py``, ``testbench.py``, the cell description and the method settings. The writer, the reports and the command line are left out, because they do not change a value. The push-out percentage and thresholds read from the kit's shipped header are not hashed; the kit is the machine's and is not changed by the project.
     - ``tests/test_method.py`` (the hash follows each of these sources and not the writer, the reports or the command line).
   * - 3
     - The history branches of architecture section 5.2 (fresh and held for every constraint table, the other branch probed once, further histories in ``make lib``) are not built, so finding 23's dfrtp_4 hold case still stands.
     - high
     - Not built in this change: the branches are the next change of the method, and they stand on ``signoff/pending`` as ``plan:method:history-branches``.
     - The pending row.
   * - 4
     - A t0 shared along a line can lie more than 0.1 ps from the point's own: the line check tests its inner measured points only, and a smooth t0 with a knee between them (0.6 ps amplitude at 2.5 ns) passed it while lying 0.158 ps off at 3.477 ns. Lines were formed per batch, so a scan point and the same grid point took t0 from different lines (0.07 ps apart in the demonstration).
     - medium
     - Partly fixed: scan points and unseen points take their own t0, so every shared t0 comes from a row of the final grid, the same in a build and a rebuild. Open: the check itself is the specification's (ends, middle, nearest 0.3 ns); on the measured dfrtp_4 setup rows at ss_125C_1v60 the rows that pass lie within 0.042 ps of the own t0, and no measured line of a knee between two of its measured points was found. A check at the middle of each measured interval would cost three more references a line.
     - ``tests/test_search.py``; the t0 spread measurement of section 8, finding 20.
   * - 5
     - Counts mislead the planner and the 6,000 cap: a line that takes its own t0 costs about 2 transients a point that the plan does not count; in a rebuild a further side state started its narrow bracket at the written maximum (8.1 probes a point for a state 50 ps below); unseen points of a rebuild started narrow about an interpolated value (6 to 7.25 probes); the replay gives every line one t0 and every delay test a straight residual.
     - medium
     - Fixed for the side states (a further state is run once at the first state's value and searched only where it fails) and the unseen points (predicted from the fresh grid's cell, never narrow). Open: the plan counts the four references of a line, and the running cap, not the plan, catches a sample whose lines take their own t0; the replay's assumptions are stated in its file.
     - ``tests/test_search.py`` (a further state probed once, both orders); the sample's simulated count in CI.
   * - 6
     - Offsets placed by false position and Newton follow the residual, so a change to the search or t0 rule sends new decks and the cache is seldom reused; pass rules (the settled and stand bands, the 90 % high level, the rebound) sit in ``reduce.py`` and so in the key.
     - medium
     - Fixed for the offsets: every offset run lies on the 0.1 ps lattice, so searches that take other paths send the same decks and end on the same lattice value. Open: the band rules stay in the reduction, because each reads the waveform and not a number that a later rule could judge again; a change to them simulates again.
     - ``tests/test_search.py`` (every bracket gives the one lattice value, every offset on the lattice); ``tests/test_method_cache.py`` (one Newton step in place of two: the same values, every probe taken from the cache on its table).
   * - 7
     - The commit left CI red: no committed library had a method line or states comments.
     - medium
     - Fixed by the ``make lib`` rebuild of every library that lands with this change.
     - ``make check-method`` in CI.
   * - 8
     - The architecture's section 11 gives the sample 20 minutes in its table and 25 in its text; the cache key follows the modification time of the top model file only; a constraint ``unseen`` branch in ``char.py`` was dead.
     - low
     - The dead branch is removed. The model key is as architecture section 4.2 gives it. The budget text belongs to the architecture, which the project does not edit; the sample is held to the 20 minutes of the table.
     - ``tests/test_cli.py``.

10. Findings of the fourth review: the history before the capture window
------------------------------------------------------------------------

The fourth review of the plan found that a constraint value depends on the cell's history before its window (findings 23 to 28), and row 29 gives the same fault in the latch and clock-gate tables. The findings are listed in the following table with their state in the project. The slow nodes behind finding 23 are given in table 10.1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 23
     - dfrtp_4 hold_rising fall_constraint at ss_125C_1v60 (0.052 ns, 4.1 ns): an independent deck gave -1137.7 ps against the table's -1126.9 ps, and the value moves with the settle before the window (-1126.63, -1132.35, -1139.70 and -1150.66 ps after 2, 20, 60 and 200 ns in the figures of the UVHAT architecture, section 5.2).
     - high
     - The study of the point reproduces the 2, 20 and 60 ns values within 0.08 ps and finds -1150.9 ps after 200 ns (0.24 ps from the quoted figure, with t0 656.956 ps against 656.96 ps), and names the node that moves (table 10.1). The history branches that answer the finding are not built in this change and stand on ``signoff/pending`` as ``plan:method:history-branches``.
     - ``validate/history_nodes.py`` and ``reports/history_nodes.md`` (74 transients and one operating point, 248 s, on commit 89ba7b6); ``tests/test_history_nodes.py`` (node selection just past 5 mV, both orders, garbled and missing vectors, the settle leaves d unchanged); the independent constraint check at the point (finding 24).
   * - 24
     - The independent constraint check built setup and hold with one history, so against a table that is the worse of two branches it misses 3 ps or passes by chance.
     - high
     - The check steps both branches of every setup and hold point in its own decks and compares the larger boundary with the table. In the fresh branch the capture edge stands at one time for every offset of a point, a flop clocks in the opposite value first and the point fails when Q is not at the opposite rail, and a latch or clock gate ends its set-up with one related pulse. In the held branch the inputs stand from the operating point and a flop's slave nodes and Q are set with a ``.nodeset``. The dfrtp_4 point of finding 23 is a fixed point of the check at ss_125C_1v60. On the committed libraries the fresh branch gives -1126.0 ps there (t0 658.1 ps) and the held one lies below the check's 6 ps span (-1180.0 ps in a wider scan), against the table's interpolated -1127.0 ps: +1.0 ps, within 3 ps. Every other point of the check at ss_125C_1v60 lies within 2 ps (11 points, 3 min 46 s on 2 cores).
     - ``make check-constraints-library`` and ``make check-constraints`` in CI; ``tests/test_check_constraint.py`` (different deck text for both branches of a flop, a latch and a clock gate, the opposite value clocked first and its check failing when Q is wrong, the worse branch picked in both orders, missing, repeated or garbled branch results, nodeset nodes that the subckt lacks, the fixed point interpolated as OpenSTA does); its slow test that each branch stores its value.
   * - 25
     - State edges end 2 ns before the first capture edge, not before the active edge, so the age of the stored value at the capture edge runs from 2 to 7.5 ns over a table and t0 moves with it.
     - high
     - Not built in this change: the fixed age of the fresh branch belongs to the history branches of the measurement (``plan:method:history-branches``), and the 0.1 ps confirmation stays on ``signoff/pending`` as ``plan:figure:t0-confirmation``.
     - The pending rows.
   * - 26
     - Two branches do not bound every history: the hold still moves between 60 and 200 ns, a running clock is fresher than the fresh branch, and one 20 ns test catches neither.
     - high
     - Not built in this change: the further histories of ``make lib`` belong to ``plan:method:history-branches``.
     - The pending row.
   * - 27
     - CI would choose the branches again, and the other branch's narrow bracket would fail and fall back to a full search, so the sample would pass 6,000 transients.
     - high
     - Not built in this change: the branch comment and the single probe of the other branch belong to ``plan:method:history-branches``.
     - The pending row.
   * - 28
     - For latches and clock gates fresh and held are the same deck, a flop's fresh branch may not switch its slave if ngspice's start already holds the value, and a nodeset for the held branch would reload the models.
     - medium
     - Built in the independent check (its own batch decks, where a nodeset costs nothing): a flop clocks in the opposite value first, checked by a measurement, and a latch or clock gate steps its written, closed and held histories (README, section 2.2), which its measurement benches also take. A flop's branches are not built in the measurement benches and stand on ``signoff/pending`` as ``plan:method:history-branches``.
     - ``tests/test_check_constraint.py`` (the histories of each cell kind give different deck text; the opposite value clocked first; the written value read before the window); the pending row.
   * - 29
     - Latch and gate tables took one history; after a write 2 ns before the window, ss_125C_1v60 needed up to 17 ps more.
     - high
     - Setup, hold and pulse tables take written, closed, held histories; worst written.
     - ``tests/test_latch_history_ss.py``; check's fixed points.

The nodes of the dfrtp_4 subckt whose level at the first capture edge moves by more than 5 mV between 2 ns and 200 ns of settle at the point of finding 23 are listed in table 10.1, from ``reports/history_nodes.md``. Every other internal node and Q move by less than 5 mV, among them the stack nodes a_639_47, a_805_47, a_1217_47, a_1270_413 and a_1462_47 and the storage nodes a_543_47, a_761_289, a_1108_47 and a_1283_21. The held level is the operating point with the inputs at their levels and a nodeset from the 200 ns levels.

.. list-table:: Table 10.1: nodes that move with the settle
   :header-rows: 1
   :widths: 16 34 16 16 18

   * - Node
     - Kind
     - After 2 ns (mV)
     - After 200 ns (mV)
     - Held (mV)
   * - a_651_413
     - stack node of the master's feedback pull-up (in series with the transistor gated by the buffered clock), with all three of its devices off at the capture edge, so that only leakage moves it
     - 1811.63
     - 1717.91
     - 1599.12
