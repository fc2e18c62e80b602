# ----------------------------------------------------------------------------
# Makefile : library build, CI sample, checks and tests
# ----------------------------------------------------------------------------

PYTHON       ?= python3
UVHAT        ?= uvhat
WORKERS      ?= $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
CELLS_A      := sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1,sky130_fd_sc_hd__dlclkp_1
CELLS_B      := sky130_fd_sc_hd__sdlclkp_4,sky130_fd_sc_hd__sdfxtp_1,sky130_fd_sc_hd__edfxtp_1
CELLS        := $(CELLS_A),$(CELLS_B)
VALIDATION   := tt_100C_1v80
NEW_CORNERS  := ss_125C_1v60
SAMPLE_LIMIT := 6000
SAMPLE       := build/sample
SAMPLE_TT    := sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1,sky130_fd_sc_hd__dlclkp_1
SAMPLE_NEW   := sky130_fd_sc_hd__dlclkp_1

.PHONY: lib lib-first lib-second lib-report sample test unit checks check-accuracy check-constraints check-constraints-library \
        check-temperature check-readers \
        signoff extract merge merge-sample \
        fault-setup fault-latch fault-gate

# extracted netlists
extract:
	signoff extract signoff/library.toml

# main job: refined grids and unseen points at every corner, in parts that
# each write their libraries: every cell at the validation corner with the
# first cells at the new corner, then each further cell at the new corner
comma := ,
lib: lib-first lib-second lib-report

lib-first: extract
	$(UVHAT) char $(VALIDATION) $(NEW_CORNERS) --with-validation --cells $(CELLS) \
	    --cells-at $(NEW_CORNERS)=$(CELLS_A) --refine --unseen 8 --workers $(WORKERS)

lib-second: extract
	for cell in $(subst $(comma), ,$(CELLS_B)); do \
	    $(UVHAT) char $(NEW_CORNERS) --cells $$cell --refine --unseen 8 \
	        --workers $(WORKERS) || exit 1; \
	done

lib-report:
	$(UVHAT) accuracy --write $(VALIDATION) $(NEW_CORNERS)
	$(MAKE) merge

# CI sample on the committed index values: the sample cells at the validation
# corner, the clock gate alone at the new corner
sample: extract
	$(UVHAT) char $(VALIDATION) $(NEW_CORNERS) --with-validation --cells $(SAMPLE_TT) \
	    --cells-at $(NEW_CORNERS)=$(SAMPLE_NEW) \
	    --grid-from . --unseen 4 --out $(SAMPLE) --workers $(WORKERS) \
	    --max-transients $(SAMPLE_LIMIT)
	$(MAKE) merge-sample

# one library per set, under the set's merged/ folder
merge:
	$(UVHAT) merge $(addprefix lib/,$(NEW_CORNERS)) validate/$(VALIDATION)_extracted

merge-sample:
	$(UVHAT) merge $(addprefix $(SAMPLE)/lib/,$(NEW_CORNERS)) \
	    $(SAMPLE)/validate/$(VALIDATION)_extracted

# own checks on the sample: the sample cells at the validation corner, the
# new corner's sample cells there, as the sample builds them
check-constraints:
	$(UVHAT) check-constraints --extracted build/extracted \
	    --corner $(VALIDATION)=$(SAMPLE)/validate/$(VALIDATION)_extracted \
	    --corner $(NEW_CORNERS)=$(SAMPLE)/lib/$(NEW_CORNERS) \
	    --cells-at $(NEW_CORNERS)=$(SAMPLE_NEW)

# the committed libraries of the new corner, every cell
check-constraints-library:
	$(UVHAT) check-constraints --extracted build/extracted \
	    --corner $(NEW_CORNERS)=lib/$(NEW_CORNERS)

check-temperature:
	$(UVHAT) check-temperature --extracted build/extracted

# Yosys mapping of sta/yosys_map.v onto the merged library of every corner
check-readers:
	$(UVHAT) check-readers --pending signoff/pending $(foreach corner,$(NEW_CORNERS),lib/$(corner)/merged/*.lib) \
	    validate/$(VALIDATION)_extracted/merged/*.lib

check-accuracy:
	$(UVHAT) accuracy $(VALIDATION) $(NEW_CORNERS)

checks: check-accuracy check-constraints check-constraints-library check-temperature \
        check-readers

signoff:
	signoff run signoff/sample.toml
	signoff run signoff/sample_tt.toml
	signoff run signoff/library.toml
	signoff run signoff/library_ss.toml

# the slow ngspice tests run in two groups beside the quick ones
SLOW_A := tests/test_convergence.py tests/test_capacitance_hand.py tests/test_stop_time.py \
          tests/test_check_clock_gate.py
SLOW_B := tests/test_memory.py tests/test_search_ss.py tests/test_check_temperature.py \
          tests/test_search_cells.py

unit: extract
	@mkdir -p build/unit
	@$(PYTHON) -m pytest -q -p no:cacheprovider $(SLOW_A) > build/unit/slow_a.txt 2>&1 & a=$$!; \
	 $(PYTHON) -m pytest -q -p no:cacheprovider $(SLOW_B) > build/unit/slow_b.txt 2>&1 & b=$$!; \
	 $(PYTHON) -m pytest -q -p no:cacheprovider tests $(addprefix --ignore=,$(SLOW_A) $(SLOW_B)) \
	     > build/unit/quick.txt 2>&1; q=$$?; \
	 wait $$a; sa=$$?; wait $$b; sb=$$?; \
	 cat build/unit/quick.txt build/unit/slow_a.txt build/unit/slow_b.txt; \
	 test $$q -eq 0 -a $$sa -eq 0 -a $$sb -eq 0

test: unit sample checks signoff

# planted faults: each remakes only the table it must move; the wrong-edge
# reference changes the measurement sources, so its table is remade on the
# kit's 3 by 3 grid to stay within a fault run's minutes
fault-setup: extract
	$(UVHAT) char $(VALIDATION) --with-validation --cells sky130_fd_sc_hd__dfrtp_4 \
	    --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dfrtp_4:D:CLK:setup_rising:rise_constraint

fault-latch: extract
	$(UVHAT) char $(VALIDATION) --with-validation --cells sky130_fd_sc_hd__dlxtp_1 \
	    --grid-from . --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dlxtp_1:D:GATE:setup_falling:rise_constraint

fault-gate: extract
	$(UVHAT) char $(VALIDATION) --with-validation --cells sky130_fd_sc_hd__dlclkp_1 \
	    --grid-from . --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dlclkp_1:GATE:CLK:hold_rising:fall_constraint
