UVHAT design review
===================

1. Scope
--------

This table holds the findings of the design review of the UVHAT architecture and the cases of the second review of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A finding whose part is not built yet points at its row in ``signoff/pending``.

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
