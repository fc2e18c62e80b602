# UVHAT

## 1. Design

UVHAT re-characterises the sequential cells of sky130_fd_sc_hd at temperature and supply corners that the kit does not ship (125 C and beyond) and writes Liberty that OpenSTA and Yosys read. Every table value comes from the project's own ngspice runs on the cell's Magic-extracted transistor netlist. The kit's shipped Liberty is read only for its header (units, thresholds, index grids, the ramp driver waveform and `violation_delay_degrade_pct`) and, at shipped corners, as the reference that signoff's reference check compares against.

A run moves in one direction. A corner request is parsed and checked against the shipped corners, the cell description in `cells/CELL.toml` gives the arcs, the shipped header of the nearest corner of the same process gives the grids, worker processes simulate the jobs in libngspice sessions, and the Liberty writer assembles one library per cell and corner.

The stages and their modules are listed in the following table.

| stage       | module                        | output                                           |
|-------------|-------------------------------|--------------------------------------------------|
| corner      | `uvhat/corner.py`             | process, temperature and supply of a corner name |
| kit header  | `uvhat/kit.py`                | units, thresholds, grids, areas                  |
| cells       | `cells/*.toml`                | pins, state group, arcs                          |
| simulation  | `uvhat/ngspice.py`            | measured values, echoed temperature, cache       |
| decks       | `uvhat/decks/*.sp`            | testbench circuit and transient controls         |
| measurement | `uvhat/measure/`              | delay, transition, setup, hold, recovery, removal, pulse width, capacitance |
| jobs        | `uvhat/char.py`               | worker pool, refinement rounds, results          |
| tables      | `uvhat/tables.py`             | interpolation as OpenSTA does it, refinement     |
| Liberty     | `uvhat/liberty.py`            | `lib/CORNER/CELL.lib`, `validate/CORNER_NETLIST/CELL.lib` |
| merge       | `uvhat/merge.py`              | `SET/merged/LIBRARY.lib`, one library per set and corner |
| own checks  | `uvhat/checks/`               | independent constraint check, temperature check, Yosys mapping, validation presence, method lines |
| histograms  | `uvhat/histograms.py`         | `reports/reference_CORNER_NETLIST.md` and PNG from signoff's reference CSV |

The cells and their arcs are listed in the following table. A select pin's tables (SCE of the scan flop, DE of the enable flop) are searched storing either level.

| cell                        | state group                              | delay arcs                     | constraint arcs                                  |
|-----------------------------|------------------------------------------|--------------------------------|--------------------------------------------------|
| sky130_fd_sc_hd__dfrtp_4    | ff, clear !RESET_B                       | CLK to Q rising_edge, RESET_B to Q clear | D setup_rising and hold_rising, RESET_B recovery_rising and removal_rising, CLK min_pulse_width (high and low), RESET_B min_pulse_width (low) |
| sky130_fd_sc_hd__dlxtp_1    | latch, enable GATE                       | D to Q, GATE to Q rising_edge  | D setup_falling and hold_falling, GATE min_pulse_width (high) |
| sky130_fd_sc_hd__dlclkp_1   | statetable, `latch_posedge`              | CLK to GCLK combinational      | GATE setup_rising and hold_rising, CLK min_pulse_width (low) |
| sky130_fd_sc_hd__sdlclkp_4  | statetable, `latch_posedge_precontrol`   | CLK to GCLK combinational      | GATE and SCE setup_rising and hold_rising, CLK min_pulse_width (low) |
| sky130_fd_sc_hd__sdfxtp_1   | ff, next_state (D&!SCE)\|(SCD&SCE)       | CLK to Q rising_edge           | D, SCD and SCE setup_rising and hold_rising, CLK min_pulse_width (high and low) |
| sky130_fd_sc_hd__edfxtp_1   | ff, next_state (D&DE)\|(IQ&!DE)          | CLK to Q rising_edge           | D and DE setup_rising and hold_rising, CLK min_pulse_width (high and low) |

The validation libraries (`validate/`) hold all six cells at tt_100C_1v80 and tt_025C_1v80 on the extracted netlists and at tt_025C_1v80 on the kit's plain netlist, each set under its own library name. The ss_125C_1v60 libraries (`lib/`) hold the cells that `signoff/library_ss.toml` names, and the cells not built there stand on `signoff/pending`. A user loads the merged file of a corner, `lib/ss_125C_1v60/merged/sky130_fd_sc_hd__ss_125C_1v60_uvhat.lib`. At ss_125C_1v60 edfxtp_1 has no DE setup or hold table and no high CLK pulse width (section 6.3), so OpenSTA checks no path into its DE pin. A design timed at that corner must keep the cell out (dont_use). Every other part of the specification stands as a row in `signoff/pending`.

## 2. Method

### 2.1 Delay and transition

Delay and transition follow the high-temperature cell library thesis, section 3.5.2: delay from the input's 50 % crossing to the output's 50 % crossing, transition from 20 % to 80 %, with a straight rail-to-rail input ramp whose 20 % to 80 % time is the index value. Delay tables start from the shipped grid and gain midpoints where the bilinear value misses 5 % or 2 ps, up to 12 points an axis.

### 2.2 Setup and hold

Setup and hold follow the thesis's section 3.5.3: a search on the data-to-clock offset for the point where the clock-to-output delay first exceeds the reference delay t0 by the library's `violation_delay_degrade_pct` (10 %). The stimulus of one probe is a function of the grid point and the offset alone. A flop first takes its old value with one clock pulse, a flop's hold bench then returns D to the old value, and every such state-setting edge ends 2 ns before the first edge of the capture window. The window of each transient is taken from its own timeline, and its stop lies a whole number of 10 ps steps after its last breakpoint, because a stop on ngspice's step pattern ended one dfrtp_4 hold probe at ss_125C_1v60 with 'Timestep too small'.

What a probe must show follows from the cell's function. Where the value captured at the edge differs from the stored one, the output must move to it within t0 (1 + p). Where it equals the stored one, the output must stand within 10 % of the swing, as for an enable flop whose DE falls before the clock. A flop's stored value is clocked in first with input levels that give it whatever the old level of the stored value, and an enable flop's select tables name the stored value in their side state. A clock gate's clock returns low once the output has settled. When the capture enables the gate, GCLK must rise within t0 (1 + p), stay above 90 % of the swing from its 90 % crossing until the clock's falling 50 % point, and fall within t0 (1 + p) of its own falling reference, so a pulse cut short by a late GATE edge fails. At ss_125C_1v60 with 0.01 ns slews such a cut pulse spans 27 ps of GATE offsets below the dlclkp_1 hold value, and its rise delay stays within its limit over most of them. When the capture disables the gate, GCLK must stand.

A table with several legal side states is taken at the slowest. Each state is searched cold at the four corners of the grid, the slowest at most corners is kept, any other state slower by more than 0.1 ps at one corner is swept as well, and the element-wise maximum is written. At each point a further swept state is run once at the value of the kept state; a pass shows that its boundary lies at or below that value, and only a failure starts a search of that state. Delay arcs compare each of their four tables in the same way, with the 2 ps delay bound. The states a table was swept in, the kept one first, stand in a comment line before it in its timing group (`/* states rise_constraint: [...] */`, and `/* states delay: [...] */` before a delay arc's first table). A rebuild on the committed libraries (`--grid-from`) takes these states and does not choose again, and a constraint table or delay arc of the committed library without its comment fails the rebuild.

A latch's or clock gate's setup and hold tables are taken in three histories of the stored value before the window, which are three side states of each table (`history` set to `written`, `closed` or `held`). The related pin is idle while the latch is open (dlxtp_1's GATE high, a clock gate's CLK low), and every history edge has the 0.05 ns slew. The histories are listed in the following table.

| history | before the window |
|---------|-------------------|
| held    | the latch open from the operating point, the constrained pin at its old level |
| closed  | the constrained pin at its old level, the latch closed for 5 ns and opened again, the window 2 ns after the opening edge |
| written | the constrained pin at its new level from the operating point, the latch closed for 5 ns, and the old level written through the opened latch: dlxtp_1's D moves 2 ns into the closed phase and GATE's opening edge writes it, a clock gate's enable moves 0.3 ns after CLK falls; the window 2 ns after the writing edge |

All three histories are swept at every point of the table, the slowest of their cold searches at the grid corners first, and the element-wise maximum is written. At ss_125C_1v60 the dlxtp_1 hold_falling rise_constraint at (4.6 ns, 4.7 ns) is -270.0 ps held, -269.9 ps closed and -258.8 ps written, its setup_falling fall_constraint at (0.05 ns, 0.13 ns) is 116.2, 124.0 and 110.0 ps, and the dlclkp_1 hold_rising fall_constraint at (4.6 ns, 4.7 ns) is -609.7, -619.8 and -593.2 ps (`tests/test_latch_history_ss.py`). The closed value grows slowly with the length of the closed phase: the dlxtp_1 setup point above is 123.6, 124.0, 124.2, 124.6, 124.9 and 125.2 ps after 2, 5, 10, 20, 50 and 100 ns closed (a scan with the same bench, not committed), so a latch held closed for 100 ns before the window can need up to 1.2 ps more than the table; the closed phase's length stands on `signoff/pending`. A write less than 2 ns before the window needs more hold, and that age stands on `signoff/pending`.

The reference t0 is measured with the other edge a distance d = 2 ns plus both full ramps away and is accepted when a second reference 2 ns farther agrees within 0.5 ps; otherwise the point is an error. The specification's 0.1 ps is not met and stands on `signoff/pending`: t0 drifts with the age of the stored value, which grows with the offset in the present benches (0.056 ps a ns for the edfxtp_1 setup reference at tt_025C_1v80 on the plain netlist), so a 0.1 ps confirmation failed whole validation tables. A flop's t0 is timed from the clock and a latch's setup t0 from D, so one line of a table along the other pin's slew can share its references. Each line of a table's grid measures t0 at its ends, its middle and its point nearest 0.3 ns (every point of a line of four or fewer). Where the straight line through the other measured points misses one of the inner ones by more than 0.1 ps, every point of the line takes its own t0; otherwise the line's points take t0 on the straight lines through its measured points. Scan points and unseen points take their own t0, so that a shared t0 always comes from a line of the final grid, the same in a build and in a rebuild. The check tests the inner measured points only, so a t0 with a bend between two of them can pass it and still lie more than 0.1 ps off (design review, section 9, case 4). The own t0 of dfrtp_4's setup_rising rise_constraint at ss_125C_1v60 moves 0.96 ps along a row, with a bend near 0.3 ns, and 7 of its 16 committed rows pass the check (worst interpolated t0 0.073 ps from the own); recovery's t0 moves 2.7 ps along a row and saturates, so no row of it passes and every recovery point takes its own t0. Over the 256 points of that setup table a reference and its confirmation differ by a median of 0.028 ps and at most 0.067 ps, and over 512 recovery points (both histories on the removal grid) by a median of 0.0015 ps and at most 0.055 ps (section 6).

The points of a constraint table are searched in one job, in a fixed order, each side state from its own solved points. A point whose three lower neighbours are solved is predicted by the planar difference v(i-1, j) + v(i, j-1) - v(i-1, j-1), a point inside a cell whose four corners are solved (a check centre or an unseen point) by that cell's bilinear value, and otherwise from its row or column (constant from one solved point, linear from two, quadratic through the three nearest). The predicted bracket is [v_p - h, v_p + h]. For the planar and line predictors h is twice the largest error of the same predictor over its last three points in the table, at least 0.5 ps, and for a cell h is 3 ps. Its passing end is run first. Where that run gives a residual and the residual's slope at the last solved boundary of the table is known, the failing end is first tried one Newton step below it, half the resolution under the estimated boundary, so that a good prediction costs three runs. A bracket that does not hold widens fourfold on the side that failed, and after 4 widenings the search falls back to the cold bracket [-d, d], widened to twice its width at most 3 times. Every offset run lies on a lattice of 0.1 ps, so that one offset is one deck whichever search reaches it, and the value is the smallest passing lattice offset: one point searched cold, predicted or from a committed value gives the same number. A rebuild starts from the committed value v with [v - 0.1 ps, v], widened fourfold up to the rebuild tolerance (1 % or 0.5 ps), then from the prediction, then cold. Inside the bracket each step is a false-position (Illinois) step on the residual where both ends have one, and the midpoint otherwise. A delay test's residual is its delay minus t0 (1 + p). A test whose output must stand gives as residual how far the output moved past its 10 % band, as long as it did not switch; a switched output gives none, because the dfrtp_4 removal output jumps from 5 mV to the full swing within 0.25 ps of offset while the dlxtp_1 hold output rises smoothly through its band (section 6). The search stops at 0.1 ps or after 24 steps, and a search stopped by the step cap is counted in the accuracy report.

### 2.3 Recovery, removal, clear and pulse width

Recovery and removal of dfrtp_4 use the setup and hold benches with RESET_B as the constrained pin and D high. RESET_B holds Q cleared until its rising edge. A recovery offset passes when the clock edge captures D within t0 (1 + p), and a removal offset passes when Q stands within 10 % of the swing. The cleared state before the window is reached in two ways, which are two side states of the table: with a clock edge while RESET_B is low (`history = "clocked"`), and held from the operating point with no clock edge (`history = "held"`). Both are searched at the four grid corners, and as for every side state the slower is swept and the other is swept as well where it is slower at one corner, with the element-wise maximum written. The clock edge leaves about 1.05 V on two stacked internal nodes that sit at 0 V in the held state, and at tt_100C_1v80 with (0.01 ns, 0.01 ns) slews this moves recovery from -203.58 ps (held) to -173.03 ps (clocked) and removal from 209.30 ps (clocked) to 272.22 ps (held) (`tests/test_search_pulse.py`). A first run with the clocked state alone (dfrtp_4 at tt_100C_1v80 on the kit's grid) wrote a removal of 327.5 ps at (0.5 ns, 0.01 ns), and signoff's arcs check, whose run starts from the operating point, found Q still capturing D at 343.9 ps.

The clear arc (RESET_B to Q, `cell_fall` and `fall_transition`) is a delay arc. Q is loaded high with one clock edge, CLK and D are set to their side levels, and RESET_B falls with the measured ramp. Its four side states (CLK and D low or high) are chosen as for other delay arcs.

A pulse-width table has one axis, the pin's own slew. The narrowest pulse that reaches both rails lasts r = slew / 0.6 from 50 % to 50 %, and the reference pulse is r + 2 ns, confirmed by one 2 ns wider within 0.5 ps. When the cell works at r, r is the value, as in the kit's own tables at 0.5 ns and 1.5 ns. Otherwise the width is searched upward from r with the bisection and false-position steps of setup and hold. The delay is timed from the edge at which the output moves: the leading edge of a flop's high clock pulse, of the latch's high GATE pulse and of dfrtp_4's low RESET_B pulse, and the trailing rising edge of a flop's low clock pulse. A pass needs the output to reach its new value within t0 (1 + p) and to stay there until the end of the run. A clock gate's low clock pulse is measured with GATE changed while CLK is high, so that the width found is the enable latch's. The next GCLK pulse must follow the new GATE, rising within t0 (1 + p) of the trailing edge when enabled and standing low when disabled. Every table is the largest value over its side states (the data levels of the flops and the latch, and the enable levels of the clock gates). A latch's or clock gate's pulse-width table takes each of those levels in three histories of the value that the pulse must replace, which are further side states (`history` set to `written`, `closed` or `held`), each at every point. In the held history the latch is open from the operating point with the old value, closes, the inputs move to their final levels, and the pulse starts 2 ns after that move. The closed history is the held one with the pulse 5 ns later, so that the latch stays closed 5 ns longer. In the written history the final levels, which store the other value, stand from the operating point, the latch closes, stays closed for 5 ns and opens again, and the old value is written through it (dlxtp_1's D moves 2 ns into the closed phase, a clock gate's enable 0.3 ns after CLK falls); the held history's closing edge follows the written edge by the output's settling time, and the rest of that history follows. The held history keeps the latch closed about 4.3 ns before the pulse at the smallest load, the closed history about 9.3 ns, and in the written history the old value is about 6.5 ns old when the pulse starts, against 2 ns before the window of setup and hold. At ss_125C_1v60 and 0.01 ns the three histories differ by at most 0.5 ps: the dlxtp_1 GATE high pulse with D high is 303.97 ps written, 303.77 ps closed and 303.97 ps held, and the dlclkp_1 CLK low pulse with GATE low 431.87, 431.77 and 431.87 ps, each the table's value there (`tests/test_latch_history_ss.py`). A longer closed phase moves the width by up to 2.5 ps: with the closed history's extra 5 ns raised to 100 ns, the dlxtp_1 pulse with D high is 301.27 ps against 303.77 ps and the dlclkp_1 pulse with GATE high 354.47 ps against 355.97 ps, both narrower, and the sdlclkp_4 CLK low pulse with GATE high and SCE low, or GATE low and SCE high, 399.97 ps against 399.67 and 399.77 ps, 0.2 ps above that table's 399.77 ps (a scan with the product bench and its closed phase set in the running process, not committed; on `signoff/pending` with the setup case of section 2.2). Pulse tables of a new corner gain midpoints where the linear value misses 3 ps, up to 12 points.

### 2.4 Constraint grids

Each constraint table of a new corner is placed by measured curvature. At a validation corner the constraint tables stay on the kit's grid, because their figures there are reported and not judged, and the specification's 3 ps bound applies to new corners. Both axes are scanned at 13 points, evenly spaced in the logarithm, at the lowest and highest value of the other axis. The second differences of the scans give |f''|, and each axis keeps its shipped values and gains points where an interval holds the largest share of the integral of sqrt|f''|, until no interval holds more than sqrt(8 x 1 ps). The grid is checked at the centres of the cells on both diagonals and along the lowest row and column. A centre that misses 3 ps is charged to the axis whose edge midpoint of that cell misses more, and that axis gains two points in its worst intervals, up to 20 points. Each table carries its own index values.

### 2.5 Accuracy and caching

Every written table is checked on 8 unseen points a table (4 in CI), drawn with a fixed seed away from the grid and its checks. Each PWL breakpoint that would land on ngspice's quiet step pattern after the one before it gets a redundant point on the line half a step after that one, because such a breakpoint aborted an sdlclkp_4 hold probe at ss_125C_1v60 with 'Timestep too small', as a stop on the pattern had done before. Each worker process loads one circuit, because ngspice's load time grows with every circuit one process has loaded (10 s, 30 s, 60 s and 105 s for four cells in one process, measured here). Each run sets `option temp` before its analysis, and the session checks ngspice's echoed temperature. Results are cached in `build/cache/` under a hash of the exact lines sent, the ngspice version, the model file and the code that reduces saved vectors to cached numbers (`uvhat/measure/reduce.py`, `uvhat/measure/waveform.py` and the deck templates). The label of every transient holds each parameter that its reduction reads. The search, the t0 rule and the pass rules work on cached numbers and are not in the key, so a change to them judges the cached probes again instead of simulating them again. Each written library carries a method hash over `uvhat/measure/`, the deck templates, `uvhat/tables.py`, the cell's description and the method settings, and `make check-method` fails on a library whose hash differs from the current sources.

## 3. Setting up a machine

Two commands set up and exercise a fresh machine from the repository root, after `pip install -e .[test]`:

| command     | what it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make lib`  | the main job: every cell at the validation corners (tt_100C_1v80 and tt_025C_1v80 extracted, tt_025C_1v80 plain) and at ss_125C_1v60, delay and pulse-width grids refined at midpoints, the other constraint grids of the new corner placed by curvature, 8 unseen points a table, then the accuracy reports and the merged libraries |
| `make test` | unit tests, the CI sample on the committed grids, the own checks, `signoff run` on the two sample configurations (the fresh sample, with the planted faults) and on `signoff/library.toml`, `signoff/library_plain.toml` and `signoff/library_ss.toml` (the committed merged libraries), two runs at a time, and the validation-presence check on their reports |

`make lib` runs two characterisation runs side by side, every cell at the extracted validation corners and at ss_125C_1v60 (`make lib-extracted`) and every cell on the plain netlist (`make lib-plain`), so that the cores stay busy while the longest tables of either finish, and then writes the accuracy reports and merges (`make lib-report`). Each constraint table is one job, so a run keeps as many tables in flight as it has workers. After `signoff run` on the library configurations, `make reports` draws the error histograms of each validation set into `reports/reference_CORNER_NETLIST.md` and its PNG.

The CI sample rebuilds dfrtp_4, dlxtp_1 and dlclkp_1 at tt_100C_1v80, with every arc including recovery, removal, clear and pulse width, and dlclkp_1 alone at ss_125C_1v60. It plans 8,678 transients, priced at 29.6 min on 2 workers, over the specification's 6,000 transients and 20 min, which stand on `signoff/pending`. A further history of a latch or clock-gate setup or hold table that fails its check at a point is searched there, which the plan does not count, so the run of the sample on the sources of the pulse-width histories took 10,202 transients. The run stops at 12,000 transients. A flop or latch at ss_125C_1v60 does not fit beside the clock gate, so the committed flop and latch tables of that corner are judged by `signoff/library_ss.toml` and the independent constraint check of the committed library. `signoff/sample.toml` judges the cell built at both corners and `signoff/sample_tt.toml` the cells built at tt_100C_1v80 only, because signoff judges every cell of a configuration at each of its corners. For the same reason the committed libraries are judged per corner set: `signoff/library.toml` holds the six validation cells at both extracted validation corners and their kit medians, `signoff/library_plain.toml` the six cells on the plain netlist and their kit median (signoff's 25 % bound for plain netlists), and `signoff/library_ss.toml` the cells built at ss_125C_1v60.

The independent constraint check (`make check-constraints` on the sample, `make check-constraints-library` on the committed ss_125C_1v60 libraries) measures one grid point of each constraint kind again in a fresh batch ngspice deck with no session and no cache, stepping the offset or width in 1 ps steps and measuring with hand-written `.meas` lines from the active edge, and fails when the table is more than 3 ps from it. Its points are the middle grid points of the setup and hold of dfrtp_4, dlxtp_1, dlclkp_1 and sdlclkp_4 (GATE and SCE), of the recovery and removal of dfrtp_4 and the width of dfrtp_4's low clock pulse at the smallest slew, and four fixed points at ss_125C_1v60, where the table is interpolated as OpenSTA reads it: the dfrtp_4 hold_rising fall_constraint at (0.052 ns, 4.1 ns), the dlxtp_1 hold_falling rise_constraint at (4.6 ns, 4.7 ns), the dlxtp_1 setup_falling fall_constraint at (0.05 ns, 0.13 ns) and the dlclkp_1 hold_rising fall_constraint at (4.6 ns, 4.7 ns). Setup and hold are stepped in every history of the cell kind, each in its own deck, and the largest boundary is compared with the table. A flop has two branches. In its fresh branch the stored value is written by the cell's own active edge at one age before the capture edge for every offset of a point, after the opposite value was clocked in, and the point fails when Q is not at the opposite rail after that first edge. In its held branch the inputs stand at their levels from the operating point, and the slave nodes and Q are set with `.nodeset` on the nodes that `HELD_NODES` names from the extracted netlist. A latch or clock gate has the three histories of section 2.2 (written, closed and held) with the same edges, its capture edge 3 ns or more after the writing edge where the measurement bench places its window 2 ns after it. Its written deck fails when the output does not show the other value just before the opening edge (Q, or GCLK while CLK is high), and a latch's deck also when Q is not at the old value when the window starts. Recovery and removal are stepped in both histories of the cleared state, and the pulse width at both data levels. The latch and clock-gate pulse widths have no row, because the check's pulse deck does not step their histories; signoff's arcs check simulates them at one grid point. Each line prints the boundary of every deck, the worse boundary, the table value and the difference.

The validation-presence check (`make check-presence`, after `signoff run`) reads the validation sets of `uvhat/settings.toml`, the report.json of each signoff configuration that judges them, `signoff/pending` and each set's merged library. It fails when a report is missing or does not parse, lacks a validation corner or its reference figure, or lists a validation cell as absent, when a pending row names a validation corner or cell, and when a merged library lacks one of the six cells, because leaving a validation cell out would lower the median of the rest.

The method check (`make check-method`, which the sample runs first) compares the method line of every library under `lib/` and `validate/` (`/* method: HASH */` in a per-cell file, one `/* method CELL: HASH */` line a cell in a merged file) with the SHA-256 of the current `uvhat/measure/*.py`, `uvhat/decks/*.sp`, the value modules (`cells.py`, `char.py`, `corner.py`, `kit.py`, `ngspice.py`, `tables.py` and `testbench.py` under `uvhat/`), the cell's description and the `spice`, `search`, `place`, `refine`, `unseen` and `capacitance` settings. It names each stale library and its cells and fails, as it does for a library without a method line or with one that does not parse; `make lib` rebuilds them.

The readers check maps `sta/yosys_map.v` (a flop with reset, a scan flop, an enable flop, a latch and flops behind a clock gate) with Yosys `dfflibmap` and `clockgate -liberty` onto the merged library of each corner and fails on any warning, a missing cell or a generic cell. Yosys does not infer a scan flop from a multiplexer, so the design instantiates it.

`.ci/run` installs what CI needs and calls `make test`.

## 4. Tools the project needs

The machine must provide ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, Magic and `signoff`. `signoff` is the project's sign-off: `signoff extract` writes the extracted netlists that UVHAT characterises, and `signoff run` judges the written Liberty. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

InSpice 1.6.3.3, the newest release served for Python 3.11, fails to import there, so `uvhat/ngspice.py` binds libngspice with ctypes.

## 5. Open items

`signoff/pending` lists every cell, arc, corner, study, check and figure of the specification that is not built or not met yet, with its reason. CI prints it on every run. No release is cut while it holds a row.

## 6. Figures of the runs

### 6.1 Library build

The committed libraries come from four `make lib` builds on this project's 8-core machine. The first, on the sources of the commit that added the latch and clock-gate setup and hold histories, started from an empty cache. The second, on the sources of the commit that added the pulse-width histories, took every deck that did not change from the first build's cache and simulated the written and closed histories of the latch and clock-gate pulse-width tables. The third, after a change to the planning code, which is part of the method hash, and the fourth, after the written history's stimulus of setup, hold and pulse width was moved into one function with the same decks, took every transient from the cache; the fourth wrote the committed libraries. Each build's two characterisation runs ran side by side, as listed in the following table, while tests and single-core studies shared the machine.

| run | cells, corners and tables | workers | simulated | taken from the cache | wall time |
|-----|---------------------------|---------|-----------|----------------------|-----------|
| first `make lib-extracted` | every cell at tt_100C_1v80, tt_025C_1v80 and ss_125C_1v60, extracted | 7 | 169,066 | 330 | 8,224 s |
| first `make lib-plain` | every cell at tt_025C_1v80, plain | 1 | 16,382 | 82 | 4,276 s |
| second `make lib-extracted` | the same | 6 | 5,048 | 169,396 | 246 s |
| second `make lib-plain` | the same | 1 | 736 | 16,464 | 194 s |
| third `make lib-extracted` | the same | 6 | 0 | 174,444 | 65 s |
| third `make lib-plain` | the same | 1 | 0 | 17,200 | 44 s |
| fourth `make lib-extracted` | the same | 6 | 0 | 174,444 | 70 s |
| fourth `make lib-plain` | the same | 1 | 0 | 17,200 | 49 s |

The transients and worker time of each cell and corner in the first build are listed in the following table, summed over the jobs of its two runs. Constraint runs make up 167,384 of the 185,448 simulated transients, pulse-width runs 12,129, delay runs 5,631 and capacitance runs 304.

| cell                        | corner        | netlist   | simulated | from the cache | worker time (s) |
|-----------------------------|---------------|-----------|-----------|----------------|-----------------|
| sky130_fd_sc_hd__dfrtp_4    | ss_125C_1v60  | extracted | 16,853 | 12 | 5,606 |
| sky130_fd_sc_hd__dfrtp_4    | tt_025C_1v80  | extracted | 2,467 | 17 | 676 |
| sky130_fd_sc_hd__dfrtp_4    | tt_025C_1v80  | plain     | 2,137 | 9 | 567 |
| sky130_fd_sc_hd__dfrtp_4    | tt_100C_1v80  | extracted | 2,400 | 17 | 673 |
| sky130_fd_sc_hd__dlclkp_1   | ss_125C_1v60  | extracted | 16,166 | 7 | 4,978 |
| sky130_fd_sc_hd__dlclkp_1   | tt_025C_1v80  | extracted | 1,866 | 7 | 412 |
| sky130_fd_sc_hd__dlclkp_1   | tt_025C_1v80  | plain     | 1,809 | 6 | 316 |
| sky130_fd_sc_hd__dlclkp_1   | tt_100C_1v80  | extracted | 1,842 | 6 | 432 |
| sky130_fd_sc_hd__dlxtp_1    | ss_125C_1v60  | extracted | 13,507 | 43 | 2,682 |
| sky130_fd_sc_hd__dlxtp_1    | tt_025C_1v80  | extracted | 1,933 | 7 | 294 |
| sky130_fd_sc_hd__dlxtp_1    | tt_025C_1v80  | plain     | 1,986 | 8 | 306 |
| sky130_fd_sc_hd__dlxtp_1    | tt_100C_1v80  | extracted | 1,955 | 10 | 314 |
| sky130_fd_sc_hd__edfxtp_1   | ss_125C_1v60  | extracted | 29,415 | 7 | 11,469 |
| sky130_fd_sc_hd__edfxtp_1   | tt_025C_1v80  | extracted | 2,446 | 9 | 683 |
| sky130_fd_sc_hd__edfxtp_1   | tt_025C_1v80  | plain     | 2,560 | 8 | 804 |
| sky130_fd_sc_hd__edfxtp_1   | tt_100C_1v80  | extracted | 2,508 | 8 | 693 |
| sky130_fd_sc_hd__sdfxtp_1   | ss_125C_1v60  | extracted | 30,331 | 32 | 10,441 |
| sky130_fd_sc_hd__sdfxtp_1   | tt_025C_1v80  | extracted | 4,137 | 34 | 1,220 |
| sky130_fd_sc_hd__sdfxtp_1   | tt_025C_1v80  | plain     | 4,395 | 33 | 1,076 |
| sky130_fd_sc_hd__sdfxtp_1   | tt_100C_1v80  | extracted | 4,122 | 31 | 1,197 |
| sky130_fd_sc_hd__sdlclkp_4  | ss_125C_1v60  | extracted | 30,201 | 46 | 13,620 |
| sky130_fd_sc_hd__sdlclkp_4  | tt_025C_1v80  | extracted | 3,464 | 20 | 1,003 |
| sky130_fd_sc_hd__sdlclkp_4  | tt_025C_1v80  | plain     | 3,495 | 18 | 1,194 |
| sky130_fd_sc_hd__sdlclkp_4  | tt_100C_1v80  | extracted | 3,453 | 17 | 983 |

### 6.2 Transients a point

A constraint point costs the transients of its table, references, scans, check centres, unseen points and side-state choice included, divided by the points searched (grid, scans, centres, edge checks and unseen points, each in each side state). The dfrtp_4 setup_rising rise_constraint table at ss_125C_1v60, built alone from an empty cache by the code of commit 0a9a4b6 (6 workers, 375 s), took 3,575 transients for 363 points on its 16 by 16 grid: 9.85 a point and 13.97 a grid point. The same table in the first build of section 6.1, on the same 16 by 16 grid and with nothing taken from the cache, took 2,023: 5.57 a point and 7.90 a grid point. The specification's 4 a point is not met and stands on `signoff/pending`. Of its 2,023 transients, 586 are references: 6 of its 17 lines of more than four points share t0 and 11 take their own, and the scan and unseen points take their own. Its 363 searches, one of them cold, took 1,437 runs (3.96 each). Section 5 of each accuracy report gives these counts for every table; the reports come from the fourth build, so every table's transients stand there as cached. Over the 42 constraint tables at ss_125C_1v60 a point took a median of 6.57 transients (4.31 for edfxtp_1 D setup_rising fall_constraint to 15.61 for dlclkp_1 GATE hold_rising fall_constraint), and all 42 together 127,873 simulated and 127 cached transients in the first build for 18,004 points (7.11 a point, 11.39 a grid point), and the later builds took all of them from the cache. A point of a latch or clock-gate table is counted in its first history alone, and the check of each further history at each point, with that history's references and a search where the check fails, adds to the table's transients, so those 16 tables took 6.38 to 15.61 a point.

### 6.3 Accuracy

Every ss_125C_1v60 table of dfrtp_4, dlxtp_1, dlclkp_1, sdlclkp_4 and sdfxtp_1 meets its bound on its 8 unseen points, among them dfrtp_4's recovery (20 by 15 points, worst unseen -1.34 ps). Five tables of edfxtp_1 are left out and stand on `signoff/pending` with their measured errors: its DE setup and hold tables, whose two swept side states cross inside a grid cell, and its high CLK pulse width. The worst unseen point of each table is in `reports/accuracy_ss_125C_1v60.md`.

Every flop table at every corner is the same as in the libraries of commit 15c3ad4 to 0.01 ps, because its decks did not change. The latch and clock-gate setup and hold tables take the three histories of section 2.2 and are placed again at ss_125C_1v60. Their largest move against commit 15c3ad4 and their worst unseen point are listed in the following table, with the history that is slowest at the most grid corners. A move is new minus old at a new grid point, with the old table interpolated where the grids differ (`validate/table_moves.py`), so it also holds up to the old table's interpolation error. The largest move of every table is an increase.

| cell | arc | table | largest move (ps) | at (ns) | worst unseen (ps) | history kept at the corners |
|------|-----|-------|-------------------|---------|-------------------|-----------------------------|
| dlclkp_1 | GATE:CLK:hold_rising | fall_constraint | +17.11 | (0.301, 2.06) | -1.23 | written |
| dlclkp_1 | GATE:CLK:hold_rising | rise_constraint | +8.52 | (5, 1.34) | -0.56 | written |
| dlclkp_1 | GATE:CLK:setup_rising | fall_constraint | +4.30 | (0.01, 5) | -0.78 | closed |
| dlclkp_1 | GATE:CLK:setup_rising | rise_constraint | +6.21 | (0.0767, 5) | +1.04 | written |
| dlxtp_1 | D:GATE:hold_falling | fall_constraint | +9.72 | (1.39, 5) | +1.42 | written |
| dlxtp_1 | D:GATE:hold_falling | rise_constraint | +11.40 | (5, 5) | +1.12 | written |
| dlxtp_1 | D:GATE:setup_falling | fall_constraint | +8.58 | (0.184, 0.01) | -1.39 | closed |
| dlxtp_1 | D:GATE:setup_falling | rise_constraint | +0.75 | (4.14, 0.21) | +0.81 | closed |
| sdlclkp_4 | GATE:CLK:hold_rising | fall_constraint | +16.50 | (4.37, 5) | +1.36 | SCE=0, written |
| sdlclkp_4 | GATE:CLK:hold_rising | rise_constraint | +3.07 | (0.0618, 5) | +0.81 | SCE=0, written |
| sdlclkp_4 | GATE:CLK:setup_rising | fall_constraint | +18.00 | (0.01, 5) | -0.93 | SCE=0, closed |
| sdlclkp_4 | GATE:CLK:setup_rising | rise_constraint | +8.77 | (0.0777, 5) | -0.71 | SCE=0, written |
| sdlclkp_4 | SCE:CLK:hold_rising | fall_constraint | +15.85 | (2, 2.08) | +0.88 | GATE=0, written |
| sdlclkp_4 | SCE:CLK:hold_rising | rise_constraint | +3.07 | (0.0566, 5) | -0.61 | GATE=0, written |
| sdlclkp_4 | SCE:CLK:setup_rising | fall_constraint | +17.00 | (0.01, 5) | -0.97 | GATE=0, closed |
| sdlclkp_4 | SCE:CLK:setup_rising | rise_constraint | +7.95 | (0.0945, 5) | +0.92 | GATE=0, written |

The pulse-width tables of dlxtp_1, dlclkp_1 and sdlclkp_4 take the three histories of section 2.3 in the second build. On the same grids they move against the libraries of the first build by at most +0.00 ps (dlxtp_1 GATE rise_constraint), +0.00 ps (dlclkp_1 CLK fall_constraint) and +0.20 ps (sdlclkp_4 CLK fall_constraint, at 0.01 ns) at ss_125C_1v60, and by at most +0.10 ps at the validation corners; their worst unseen points at ss_125C_1v60 are -1.43, -1.94 and -1.56 ps, each within the specification's 3 ps. No setup, hold or flop table moved in the second build (`reports/table_moves_CORNER_NETLIST.md` gives every move against commit 15c3ad4).

At the validation corners the latch and clock-gate tables move by at most +0.1 to +8.5 ps a table at tt_100C_1v80, 0.0 to +10.7 ps at tt_025C_1v80 and +0.1 to +5.8 ps on the plain netlist, and every flop table by less than 0.01 ps (`reports/table_moves_CORNER_NETLIST.md`). The independent constraint check passes every row at ss_125C_1v60 (19 rows), tt_100C_1v80 and tt_025C_1v80 (15 rows each) on these libraries. Its written, closed and held decks at the three latch and clock-gate fixed points give -258.8 ps written for dlxtp_1 hold (table -258.8 ps), 124.8 ps closed for dlxtp_1 setup (table 123.8 ps) and -593.0 ps written for dlclkp_1 hold (table -593.0 ps), and with the tables of commit 15c3ad4 the same decks failed 7 of the 19 rows at ss_125C_1v60.

Signoff's reference check put the delay and transition tables of the six validation cells at a median of 4.13 % from the kit's at tt_100C_1v80 and 4.77 % at tt_025C_1v80 on the extracted netlists (`signoff run signoff/library.toml`, SIGNOFF PASS), and at 18.70 % at tt_025C_1v80 on the plain netlist (`signoff run signoff/library_plain.toml`, SIGNOFF PASS), against the specification's 10 % and 25 %. The constraint medians, reported and not judged, are 13.06 %, 14.18 % and 26.43 %. `signoff run signoff/library_ss.toml` judges the six cells at ss_125C_1v60 (SIGNOFF PASS). The error of each arc class is in `reports/reference_CORNER_NETLIST.md` and its PNG, drawn by `make reports` from the signoff runs of commit 0a9a4b6's libraries; they were not drawn again for these libraries.

### 6.4 Earlier build


The libraries of commit 0a9a4b6 came from the `uvhat char` runs listed in the following table, on this project's 8-core machine, each with `--refine --unseen 8`. The runs shared the machine, so their wall times overlap. `make lib` was not run as one command, because the results of the earlier library builds were not kept on this machine and the parts were run side by side to share the cores. The first two runs used the measurement sources of commit 47cd507 and built every arc that `cells/` held then. The runs of the new arcs used the sources of commit 4c39313, and the runs of the clock gates' pulse-width tables those of commit 39eda12, whose only change to what is measured is the clock gate's stand rule (design review, section 7, case 4). Each later run merged its tables into the stored results of the earlier ones (`uvhat char --only`), and the libraries were written from the merged results.

| run | cells, corners and tables | workers | simulated | taken from the cache | wall time |
|-----|---------------------------|---------|-----------|----------------------|-----------|
| 1 | every cell at tt_025C_1v80, extracted, the arcs of commit 47cd507 | 3 | 15,724 | 1,897 | 2,142 s |
| 2 | every cell at tt_025C_1v80, plain, the arcs of commit 47cd507 | 3 | 16,178 | 1,931 | 2,064 s |
| 3 | every cell at tt_100C_1v80 (from the cache that run 4 filled), and dfrtp_4, dlxtp_1, dlclkp_1 and sdlclkp_4 at ss_125C_1v60 (`make lib-first` without tt_025C_1v80) | 6 | 104,670 | 22,528 | 7,459 s |
| 4 | every cell at tt_100C_1v80, sharing run 3's cache | 4 | 18,671 | 2,143 | 2,233 s |
| 5 | the new arcs at tt_025C_1v80, extracted (`--only`) | 2 | 3,005 | 276 | 752 s |
| 6 | the new arcs at tt_025C_1v80, plain (`--only`) | 2 | 2,459 | 193 | 642 s |
| 7 | the clock gates' pulse-width tables at tt_025C_1v80, extracted (`--only`) | 1 | 311 | 9 | 235 s |
| 8 | the same on the plain netlist | 1 | 281 | 6 | 191 s |
| 9 | the same at tt_100C_1v80 | 2 | 313 | 9 | 81 s |
| 10 | the same at ss_125C_1v60, refined | 4 | 1,273 | 44 | 147 s |

In all, the ten runs simulated 162,885 transients and took 29,036 from the cache, between 11:59 and 14:39 of one day (2 h 40 min of wall time). The libraries at tt_100C_1v80 are those of run 4 with the clock gates' pulse-width tables of run 9, and those at ss_125C_1v60 are those of run 3 with the tables of run 10.

The transients and the worker time of the runs that made each library split by cell and corner as follows.

| cell                        | corner        | netlist   | simulated | from the cache | worker time (s) |
|-----------------------------|---------------|-----------|-----------|----------------|-----------------|
| sky130_fd_sc_hd__dfrtp_4    | tt_100C_1v80  | extracted | 3,156     | 266            | 1,660           |
| sky130_fd_sc_hd__dfrtp_4    | tt_025C_1v80  | extracted | 3,010     | 229            | 1,711           |
| sky130_fd_sc_hd__dfrtp_4    | tt_025C_1v80  | plain     | 2,679     | 176            | 1,440           |
| sky130_fd_sc_hd__dfrtp_4    | ss_125C_1v60  | extracted | 33,905    | 1,291          | 17,110          |
| sky130_fd_sc_hd__dlxtp_1    | tt_100C_1v80  | extracted | 1,595     | 34             | 353             |
| sky130_fd_sc_hd__dlxtp_1    | tt_025C_1v80  | extracted | 1,572     | 33             | 326             |
| sky130_fd_sc_hd__dlxtp_1    | tt_025C_1v80  | plain     | 1,567     | 29             | 302             |
| sky130_fd_sc_hd__dlxtp_1    | ss_125C_1v60  | extracted | 17,768    | 103            | 3,820           |
| sky130_fd_sc_hd__dlclkp_1   | tt_100C_1v80  | extracted | 1,579     | 37             | 450             |
| sky130_fd_sc_hd__dlclkp_1   | tt_025C_1v80  | extracted | 1,592     | 37             | 579             |
| sky130_fd_sc_hd__dlclkp_1   | tt_025C_1v80  | plain     | 1,555     | 34             | 549             |
| sky130_fd_sc_hd__dlclkp_1   | ss_125C_1v60  | extracted | 18,515    | 114            | 6,779           |
| sky130_fd_sc_hd__sdlclkp_4  | tt_100C_1v80  | extracted | 2,854     | 72             | 1,072           |
| sky130_fd_sc_hd__sdlclkp_4  | tt_025C_1v80  | extracted | 2,841     | 72             | 993             |
| sky130_fd_sc_hd__sdlclkp_4  | tt_025C_1v80  | plain     | 2,790     | 68             | 943             |
| sky130_fd_sc_hd__sdlclkp_4  | ss_125C_1v60  | extracted | 35,712    | 245            | 17,089          |
| sky130_fd_sc_hd__sdfxtp_1   | tt_100C_1v80  | extracted | 5,754     | 1,167          | 3,194           |
| sky130_fd_sc_hd__sdfxtp_1   | tt_025C_1v80  | extracted | 5,951     | 1,242          | 2,593           |
| sky130_fd_sc_hd__sdfxtp_1   | tt_025C_1v80  | plain     | 6,274     | 1,252          | 2,578           |
| sky130_fd_sc_hd__edfxtp_1   | tt_100C_1v80  | extracted | 4,046     | 576            | 2,301           |
| sky130_fd_sc_hd__edfxtp_1   | tt_025C_1v80  | extracted | 4,074     | 569            | 1,898           |
| sky130_fd_sc_hd__edfxtp_1   | tt_025C_1v80  | plain     | 4,053     | 571            | 1,799           |

sdfxtp_1 and edfxtp_1 were not built at ss_125C_1v60, and both stand on `signoff/pending`. The accuracy of every written table, and the side states at which each table is taken, are in `reports/accuracy_tt_100C_1v80_extracted.md`, `reports/accuracy_tt_025C_1v80_extracted.md`, `reports/accuracy_tt_025C_1v80_plain.md` and `reports/accuracy_ss_125C_1v60.md`.

Every ss_125C_1v60 table that was built met its bound on its 8 unseen points except the recovery of dfrtp_4, whose worst unseen point is +3.43 ps against the specification's 3 ps. That table is left out of the library and stands on `signoff/pending` with its measured cause: a grid line takes t0 on the straight line between its ends, which at 2.5 ns of RESET_B slew lies 0.93 ps above the point's own t0, and the shallow recovery boundary moves 3.5 to 4.0 ps with that limit. The worst unseen point of each new table at ss_125C_1v60 is listed in the following table (measured minus interpolated).

| cell | table | grid | worst unseen (ps) |
|------|-------|------|-------------------|
| dfrtp_4 | RESET_B to Q clear, cell_fall | 8 by 8, midpoints | 47.70 (2.19 %) |
| dfrtp_4 | RESET_B to Q clear, fall_transition | 8 by 8, midpoints | -5.38 (0.36 %) |
| dfrtp_4 | RESET_B recovery_rising | 20 by 19, curvature | 3.43, left out |
| dfrtp_4 | RESET_B removal_rising | 16 by 16, curvature | -1.03 |
| dfrtp_4 | CLK min_pulse_width, high (rise_constraint) | 11, midpoints | -1.32 |
| dfrtp_4 | CLK min_pulse_width, low (fall_constraint) | 12, midpoints | -2.04 |
| dfrtp_4 | RESET_B min_pulse_width, low | 12, midpoints | -1.34 |
| dlxtp_1 | GATE min_pulse_width, high | 12, midpoints | -1.49 |
| dlclkp_1 | CLK min_pulse_width, low | 10, midpoints | -1.93 |
| sdlclkp_4 | CLK min_pulse_width, low | 11, midpoints | -1.49 |

The setup and hold tables of the first cells at ss_125C_1v60 were placed again by run 3 on grids of 13 to 17 points an axis. They all meet 3 ps on their 8 unseen points, with the same worst unseen errors to 0.001 ps as the earlier build of these tables, because their decks did not change. Every delay and transition table at every corner meets 5 % or 2 ps.

Signoff's reference check put the delay and transition tables of the six validation cells at a median of 4.13 % from the kit's at tt_100C_1v80 and 4.77 % at tt_025C_1v80 on the extracted netlists (`signoff run signoff/library.toml`, SIGNOFF PASS), and at 18.70 % at tt_025C_1v80 on the kit's plain netlist (`signoff run signoff/library_plain.toml`, SIGNOFF PASS), against the specification's 10 % and 25 %. The constraint medians, reported and not judged, are 12.90 %, 13.78 % and 26.30 %. The constraint and pulse-width tables of the validation corners stay on the kit's grid (section 2.4). The error of each arc class, with its median and 90th percentile and a histogram, is in `reports/reference_CORNER_NETLIST.md` and its PNG, drawn by `make reports` from those runs.
