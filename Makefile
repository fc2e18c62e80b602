# ----------------------------------------------------------------------------
# Makefile : library build, CI sample, checks and tests
# ----------------------------------------------------------------------------

PYTHON       ?= python3
UVHAT        ?= uvhat
WORKERS      ?= $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
CELLS        := sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1,sky130_fd_sc_hd__dlclkp_1,sky130_fd_sc_hd__sdlclkp_4,sky130_fd_sc_hd__sdfxtp_1,sky130_fd_sc_hd__edfxtp_1
VALIDATION   := tt_100C_1v80 tt_025C_1v80
PLAIN        := tt_025C_1v80
SAMPLE_TT_CORNER := tt_100C_1v80
NEW_CORNERS  := ss_125C_1v60
SAMPLE_LIMIT := 6000
# the sample's run stops at this count, above its plan and the further-history
# searches that the plan does not count; its plan is over SAMPLE_LIMIT, the
# specification's budget, which stands on signoff/pending
SAMPLE_CAP   := 12000
SAMPLE       := build/sample
SAMPLE_TT    := sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1,sky130_fd_sc_hd__dlclkp_1
SAMPLE_NEW   := sky130_fd_sc_hd__dlclkp_1

.PHONY: lib lib-extracted lib-plain lib-report sample test unit checks check-accuracy \
        check-constraints check-constraints-flop check-constraints-gate check-constraints-library \
        check-temperature check-readers check-method \
        check-presence reports signoff extract merge merge-sample \
        fault-setup fault-latch fault-gate fault-pulse

# extracted netlists
extract:
	signoff extract signoff/library.toml

# main job: refined grids and unseen points at every corner. The extracted
# corners and the plain netlist are two runs, made side by side so that the
# cores stay busy while the longest tables of either finish
lib:
	$(MAKE) -j2 lib-extracted lib-plain
	$(MAKE) lib-report

lib-extracted: extract
	$(UVHAT) char $(VALIDATION) $(NEW_CORNERS) --with-validation --cells $(CELLS) \
	    --refine --unseen 8 --workers $(WORKERS)

lib-plain:
	$(UVHAT) char $(PLAIN) --with-validation --netlist plain --cells $(CELLS) \
	    --refine --unseen 8 --workers $(WORKERS)

lib-report:
	$(UVHAT) accuracy --write $(VALIDATION) $(NEW_CORNERS)
	$(UVHAT) accuracy --write --netlist plain $(PLAIN)
	$(MAKE) merge

# CI sample on the committed index values: the sample cells at the validation
# corner, the clock gate alone at the new corner
sample: extract check-method
	$(UVHAT) char $(SAMPLE_TT_CORNER) $(NEW_CORNERS) --with-validation --cells $(SAMPLE_TT) \
	    --cells-at $(NEW_CORNERS)=$(SAMPLE_NEW) \
	    --grid-from . --unseen 4 --out $(SAMPLE) --workers $(WORKERS) \
	    --max-transients $(SAMPLE_CAP)
	$(MAKE) merge-sample

# one library per set, under the set's merged/ folder
merge:
	$(UVHAT) merge $(addprefix lib/,$(NEW_CORNERS)) \
	    $(foreach corner,$(VALIDATION),validate/$(corner)_extracted) \
	    $(foreach corner,$(PLAIN),validate/$(corner)_plain)

merge-sample:
	$(UVHAT) merge $(addprefix $(SAMPLE)/lib/,$(NEW_CORNERS)) \
	    $(SAMPLE)/validate/$(SAMPLE_TT_CORNER)_extracted

# own checks on the sample: the sample cells at the validation corner and the
# new corner's sample cells there, as the sample builds them
check-constraints:
	$(UVHAT) check-constraints --extracted build/extracted \
	    --corner $(SAMPLE_TT_CORNER)=$(SAMPLE)/validate/$(SAMPLE_TT_CORNER)_extracted \
	    --corner $(NEW_CORNERS)=$(SAMPLE)/lib/$(NEW_CORNERS) \
	    --cells-at $(SAMPLE_TT_CORNER)=$(SAMPLE_TT) \
	    --cells-at $(NEW_CORNERS)=$(SAMPLE_NEW)

# the flop of the sample alone, the catcher of the flop's planted faults
check-constraints-flop:
	$(UVHAT) check-constraints --extracted build/extracted \
	    --corner $(SAMPLE_TT_CORNER)=$(SAMPLE)/validate/$(SAMPLE_TT_CORNER)_extracted \
	    --cells-at $(SAMPLE_TT_CORNER)=sky130_fd_sc_hd__dfrtp_4

# the clock gate of the sample at the validation corner alone, the catcher of
# the clock gate's planted fault, whose build remakes a table of that corner
check-constraints-gate:
	$(UVHAT) check-constraints --extracted build/extracted \
	    --corner $(SAMPLE_TT_CORNER)=$(SAMPLE)/validate/$(SAMPLE_TT_CORNER)_extracted \
	    --cells-at $(SAMPLE_TT_CORNER)=sky130_fd_sc_hd__dlclkp_1

# the committed libraries of the new corner, every cell and the fixed points
# of that corner
check-constraints-library:
	$(UVHAT) check-constraints --extracted build/extracted \
	    --corner $(NEW_CORNERS)=lib/$(NEW_CORNERS)

check-temperature:
	$(UVHAT) check-temperature --extracted build/extracted

# Yosys mapping of sta/yosys_map.v onto the merged library of every corner
check-readers:
	$(UVHAT) check-readers --pending signoff/pending \
	    $(foreach corner,$(NEW_CORNERS),lib/$(corner)/merged/*.lib) \
	    $(foreach corner,$(VALIDATION),validate/$(corner)_extracted/merged/*.lib) \
	    $(foreach corner,$(PLAIN),validate/$(corner)_plain/merged/*.lib)

check-accuracy:
	$(UVHAT) accuracy $(VALIDATION) $(NEW_CORNERS)
	$(UVHAT) accuracy --netlist plain $(PLAIN)

# method line of every committed library against the current sources; the
# sample rebuilds on the committed libraries, so a stale one fails first
check-method:
	$(UVHAT) check-method --root .

# validation sets in signoff's reports, the pending list and the merged
# libraries; it reads report.json, so it runs after signoff
check-presence:
	$(UVHAT) check-presence --pending signoff/pending \
	    --report library=build/signoff/library/report.json \
	    --report library_plain=build/signoff/library_plain/report.json

# reference error histograms of each validation set, from its last signoff run
reports:
	$(foreach corner,$(VALIDATION),$(UVHAT) histograms --run library --corner $(corner) \
	    --netlist extracted --csv build/signoff/library/models/reference.$(corner).csv \
	    --report build/signoff/library/report.json --out reports &&) \
	$(foreach corner,$(PLAIN),$(UVHAT) histograms --run library_plain --corner $(corner) \
	    --netlist plain --csv build/signoff/library_plain/models/reference.$(corner).csv \
	    --report build/signoff/library_plain/report.json --out reports &&) true

checks: check-accuracy check-constraints check-constraints-library check-temperature \
        check-readers

# every configuration whole, two runs at a time and the longest first, so that
# the single-process checks of one run overlap the other; each run's output is
# printed when it ends
SIGNOFF_RUNS := sample_tt sample library library_ss library_plain

signoff:
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs
	@printf '%s\n' $(SIGNOFF_RUNS) | xargs -P 2 -I {} sh -c \
	    'signoff run signoff/{}.toml > build/signoff-logs/{}.txt 2>&1; s=$$?; \
	     cat build/signoff-logs/{}.txt; exit $$s'

# each slow ngspice test file runs in its own process, two at a time, beside
# the quick ones: ngspice's load time grows with every circuit one process
# has loaded, so files that share a process slow each other down
SLOW := tests/test_convergence.py tests/test_capacitance_hand.py tests/test_stop_time.py \
        tests/test_check_clock_gate.py tests/test_memory.py tests/test_search_ss.py \
        tests/test_check_temperature.py tests/test_search_cells.py tests/test_search_pulse.py \
        tests/test_check_constraint.py tests/test_method_cache.py tests/test_latch_history_ss.py

unit: extract
	@rm -rf build/unit && mkdir -p build/unit
	@printf '%s\n' $(SLOW) | xargs -P 2 -I {} sh -c \
	     '$(PYTHON) -m pytest -q -p no:cacheprovider {} > build/unit/slow_$$(basename {} .py).txt 2>&1' \
	     & s=$$!; \
	 $(PYTHON) -m pytest -q -p no:cacheprovider tests $(addprefix --ignore=,$(SLOW)) \
	     > build/unit/quick.txt 2>&1; q=$$?; \
	 wait $$s; sl=$$?; \
	 for f in build/unit/quick.txt build/unit/slow_*.txt; do echo "== $$f"; tail -n 15 $$f; done; \
	 test $$q -eq 0 -a $$sl -eq 0

test: unit sample checks signoff check-presence

# planted faults: each remakes only the table it must move; the wrong-edge
# reference changes the measurement sources, so its table is remade on the
# kit's 3 by 3 grid to stay within a fault run's minutes
fault-setup: extract
	$(UVHAT) char $(SAMPLE_TT_CORNER) --with-validation --cells sky130_fd_sc_hd__dfrtp_4 \
	    --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dfrtp_4:D:CLK:setup_rising:rise_constraint

fault-latch: extract
	$(UVHAT) char $(SAMPLE_TT_CORNER) --with-validation --cells sky130_fd_sc_hd__dlxtp_1 \
	    --grid-from . --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dlxtp_1:D:GATE:setup_falling:rise_constraint

fault-pulse: extract
	$(UVHAT) char $(SAMPLE_TT_CORNER) --with-validation --cells sky130_fd_sc_hd__dfrtp_4 \
	    --grid-from . --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dfrtp_4:CLK:CLK:min_pulse_width:fall_constraint

fault-gate: extract
	$(UVHAT) char $(SAMPLE_TT_CORNER) --with-validation --cells sky130_fd_sc_hd__dlclkp_1 \
	    --grid-from . --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dlclkp_1:GATE:CLK:hold_rising:fall_constraint
