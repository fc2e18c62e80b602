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
| measurement | `uvhat/measure/`              | delay, transition, setup, hold, capacitance      |
| jobs        | `uvhat/char.py`               | worker pool, refinement rounds, results          |
| tables      | `uvhat/tables.py`             | interpolation as OpenSTA does it, refinement     |
| Liberty     | `uvhat/liberty.py`            | `lib/CORNER/CELL.lib`, `validate/CORNER_NETLIST/CELL.lib` |
| own checks  | `uvhat/checks/`               | independent constraint check, temperature check  |

The first slice holds sky130_fd_sc_hd__dfrtp_4 and sky130_fd_sc_hd__dlxtp_1 at ss_125C_1v60 (`lib/`) and at tt_100C_1v80 as a validation run (`validate/`). Every other part of the specification stands as a row in `signoff/pending`.

## 2. Method

### 2.1 Delay and transition

Delay and transition follow the high-temperature cell library thesis, section 3.5.2: delay from the input's 50 % crossing to the output's 50 % crossing, transition from 20 % to 80 %, with a straight rail-to-rail input ramp whose 20 % to 80 % time is the index value. Delay tables start from the shipped grid and gain midpoints where the bilinear value misses 5 % or 2 ps, up to 12 points an axis.

### 2.2 Setup and hold

Setup and hold follow the thesis's section 3.5.3: a search on the data-to-clock offset for the point where the clock-to-output delay first exceeds the reference delay t0 by the library's `violation_delay_degrade_pct` (10 %). The stimulus of one probe is a function of the grid point and the offset alone. A flop first takes its old value with one clock pulse, a flop's hold bench then returns D to the old value, and every such state-setting edge ends 2 ns before the first edge of the capture window. The window of each transient is taken from its own timeline, and its stop lies a whole number of 10 ps steps after its last breakpoint, because a stop on ngspice's step pattern ended one dfrtp_4 hold probe at ss_125C_1v60 with 'Timestep too small'.

The reference t0 is measured with the other edge a distance d = 2 ns plus both full ramps away and is confirmed by a second reference 2 ns farther within 0.5 ps. A flop's t0 is timed from the clock and a latch's setup t0 from D, so one line of a table along the other pin's slew shares its references. They are measured at both ends of that line, and t0 is taken on the straight line between them, because the dfrtp_4 setup t0 at ss_125C_1v60 moves by 0.6 ps from a 0.01 ns to a 5 ns D slew.

The search starts from a committed value v with the bracket [v - 0.1 ps, v] and widens it fourfold up to the rebuild tolerance (1 % or 0.5 ps), from solved neighbours with a bracket of at least 100 ps, and otherwise from [-d, d], widened to twice its width at most 3 times. Inside the bracket each step is a false-position (Illinois) step on the delay residual where both ends have a delay, and the midpoint otherwise. The search stops at 0.1 ps or after 24 steps, and a search stopped by the step cap is counted in the accuracy report.

### 2.3 Constraint grids

Each constraint table is placed by measured curvature. Both axes are scanned at 13 points, evenly spaced in the logarithm, at the lowest and highest value of the other axis. The second differences of the scans give |f''|, and each axis keeps its shipped values and gains points where an interval holds the largest share of the integral of sqrt|f''|, until no interval holds more than sqrt(8 x 1 ps). The grid is checked at the centres of the cells on both diagonals and along the lowest row and column. A centre that misses 3 ps is charged to the axis whose edge midpoint of that cell misses more, and that axis gains two points in its worst intervals, up to 20 points. Each table carries its own index values.

### 2.4 Accuracy and caching

Every written table is checked on 8 unseen points a table (4 in CI), drawn with a fixed seed away from the grid and its checks. Each run sets `option temp` before its analysis, and the session checks ngspice's echoed temperature. Results are cached in `build/cache/` under a hash of the exact lines sent, the ngspice version, the model file and the measurement sources.

## 3. Setting up a machine

Two commands set up and exercise a fresh machine from the repository root, after `pip install -e .[test]`:

| command     | what it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make lib`  | the main job: both cells at both corners, delay grids refined at midpoints, constraint grids placed by curvature, 8 unseen points a table |
| `make test` | unit tests, the CI sample on the committed grids, the own checks, and `signoff run` on `signoff/sample.toml` and `signoff/sample_tt.toml` (the fresh sample, with the planted faults) and on `signoff/library.toml` (the committed libraries) |

The CI sample rebuilds both cells at tt_100C_1v80 and dlxtp_1 alone at ss_125C_1v60, because both cells at ss_125C_1v60 pass its limit of 6,000 planned transients. `signoff/sample.toml` judges the cell built at both corners and `signoff/sample_tt.toml` the cell built at tt_100C_1v80 only, because signoff judges every cell of a configuration at each of its corners.

`.ci/run` installs what CI needs and calls `make test`.

## 4. Tools the project needs

The machine must provide ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, Magic and `signoff`. `signoff` is the project's sign-off: `signoff extract` writes the extracted netlists that UVHAT characterises, and `signoff run` judges the written Liberty. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

InSpice 1.6.3.3, the newest release served for Python 3.11, fails to import there, so `uvhat/ngspice.py` binds libngspice with ctypes.

## 5. Open items

`signoff/pending` lists every cell, arc, corner, study, check and figure of the specification that is not built or not met yet, with its reason. CI prints it on every run. No release is cut while it holds a row.

## 6. Figures of the runs

The figures below were measured on this project's 8-core machine at the commit of the committed libraries. The library build ran on 6 cores with an empty cache, while CI ran on the other two.

| run                                             | transients                      | wall time               |
|-------------------------------------------------|---------------------------------|-------------------------|
| `make lib`                                      | 59,214 planned, 49,590 simulated | 2,605 s with 6 workers  |
| `make sample` in `.ci/run` on 2 cores           | 4,581 planned, 4,551 simulated  | 662 s with 2 workers    |
| unit tests in `.ci/run` on 2 cores, three groups | 410 tests                      | 473 s (slowest group)   |
| `.ci/run` on 2 cores, empty HOME                | all of the above, own checks, three `signoff run` | 1,487 s |

The transients of that `make lib` split by cell and corner as follows, with the worker time they took.

| cell                      | corner        | transients | worker time (s) |
|---------------------------|---------------|------------|-----------------|
| sky130_fd_sc_hd__dfrtp_4  | tt_100C_1v80  | 7,690      | 3,057           |
| sky130_fd_sc_hd__dfrtp_4  | ss_125C_1v60  | 15,687     | 7,833           |
| sky130_fd_sc_hd__dlxtp_1  | tt_100C_1v80  | 8,690      | 1,270           |
| sky130_fd_sc_hd__dlxtp_1  | ss_125C_1v60  | 17,523     | 3,430           |

Every ss_125C_1v60 setup and hold table met the specification's 3 ps bound on its 8 unseen points (worst 1.44 ps, dlxtp_1 setup_falling fall_constraint) on grids of 13 to 17 points an axis placed by curvature, none of which needed growth. The libraries of this empty-cache build equal the committed ones, which were built from a cache partly filled by an interrupted run of the same measurement sources, in every line but the command and commit comments.

Signoff's reference check put the committed tt_100C_1v80 tables at a median of 4.33 % from the kit's for delay and slew (`signoff run signoff/library.toml`). Its constraint median, reported and not judged, was 12.64 % for the libraries of the first build and is 12.11 % for the committed ones. The accuracy of every written table is in `reports/accuracy_tt_100C_1v80.md` and `reports/accuracy_ss_125C_1v60.md`.
