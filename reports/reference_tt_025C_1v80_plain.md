# Reference errors at tt_025C_1v80, plain netlist

## 1. Errors and arc classes

Each row of the reference table of signoff pairs one entry of the library (own) with the kit's table of the same arc at the same index, both in ps. The error of a delay or transition entry is (own - kit) / |kit| in percent. The error of a constraint entry is own - kit in ps, because the kit's constraint values are often near zero, where a relative error is not meaningful. The median and the 90th percentile are taken over the magnitude of the error with numpy.percentile and its default linear method. The histograms show the signed error.

Rows are assigned to classes by their timing_type, related pin and table, as listed in the following table.

| class | rows assigned |
|---|---|
| clock-to-output delay | cell_rise and cell_fall of rising_edge and falling_edge, and of combinational from a clock pin (CLK, CLK_N, GATE, GATE_N) |
| data-to-output delay | cell_rise and cell_fall of combinational from a data pin (D, DE, SCD, SCE) |
| clear delay | cell_rise and cell_fall of clear |
| output transition | rise_transition and fall_transition of rising_edge, falling_edge, combinational and clear |
| setup | rise_constraint and fall_constraint of setup_rising and setup_falling |
| hold | rise_constraint and fall_constraint of hold_rising and hold_falling |
| recovery | rise_constraint and fall_constraint of recovery_rising and recovery_falling |
| removal | rise_constraint and fall_constraint of removal_rising and removal_falling |
| pulse width | rise_constraint and fall_constraint of min_pulse_width |

## 2. Results

The error of each class is summarised in the following table.

| class | rows | unit | median | 90th percentile | signoff |
|---|---|---|---|---|---|
| clock-to-output delay | 588 | % | 24.85 | 40.20 | judged |
| data-to-output delay | 98 | % | 20.21 | 28.32 | judged |
| clear delay | 56 | % | 14.98 | 21.25 | judged |
| output transition | 742 | % | 15.34 | 30.02 | judged |
| setup | 180 | ps | 53.33 | 113.71 | reported |
| hold | 180 | ps | 45.78 | 114.39 | reported |
| recovery | 9 | ps | 195.11 | 295.87 | reported |
| removal | 9 | ps | 178.42 | 262.84 | reported |
| pulse width | 30 | ps | 0.00 | 86.29 | reported |

Signoff judges the delay and transition entries together. Their median error against the kit must be at most 10 % for an extracted netlist and 25 % for a plain one, so 25 % applies here. Its reference item tt_025C_1v80/plain is pass, with the text "18.698 % (at most 25), the median of 1484 entries; sky130_fd_sc_hd__sdfxtp_1 is furthest, at 25%". The constraint classes are reported only. Signoff gives their median relative error as 26.30 % and does not judge it.

The histograms of the classes are shown in the following figure. Arcs items of section 3 are marked in red below the bars of their class.

![Reference errors at tt_025C_1v80, plain netlist](reference_tt_025C_1v80_plain.png)

## 3. Library against ngspice

The arcs check of signoff simulates delay and transition entries of the library again at a few points. The error of each such item is (table - ngspice) / ngspice in percent. Where ngspice gives a range over side states, the end with the larger error is taken. These items are not part of the reference table. They are summarised in the following table.

| class | items | median (%) | largest (%) |
|---|---|---|---|
| clock-to-output delay | 24 | 0.21 | -3.20 |
| data-to-output delay | 4 | 0.16 | -1.27 |
| clear delay | 2 | 3.82 | 4.30 |
| output transition | 30 | 0.45 | 32.44 |

The median is of the magnitudes. The largest is signed.

## 4. Run

The report was made from the run listed in the following table.

| item | value |
|---|---|
| signoff command | `signoff run signoff/library_plain.toml` |
| configuration | signoff/library_plain.toml |
| signoff version | 1.6c |
| signoff verdict | PASS |
| reference table | build/signoff/library_plain/models/reference.tt_025C_1v80.csv |
| signoff report | build/signoff/library_plain/report.json |
| commit | 39eda12 (with uncommitted changes) |
| date | 2026-12-20 |
| written by | `uvhat histograms --run library_plain --corner tt_025C_1v80 --netlist plain --csv build/signoff/library_plain/models/reference.tt_025C_1v80.csv --report build/signoff/library_plain/report.json --out reports` |
