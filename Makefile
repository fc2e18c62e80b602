# ----------------------------------------------------------------------------
# Makefile : library build, CI sample, checks and tests
# ----------------------------------------------------------------------------

PYTHON       ?= python3
UVHAT        ?= uvhat
WORKERS      ?= $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
CELLS        := sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1
VALIDATION   := tt_100C_1v80
NEW_CORNERS  := ss_125C_1v60
SAMPLE_LIMIT := 6000
SAMPLE       := build/sample
SAMPLE_NEW   := sky130_fd_sc_hd__dlxtp_1

.PHONY: lib sample test unit checks check-accuracy check-constraints check-constraints-library \
        check-temperature \
        signoff extract \
        fault-setup fault-latch

# extracted netlists
extract:
	signoff extract signoff/library.toml

# main job: refined grids and unseen points at every corner
lib: extract
	$(UVHAT) char $(VALIDATION) $(NEW_CORNERS) --with-validation --cells $(CELLS) \
	    --refine --unseen 8 --workers $(WORKERS)
	$(UVHAT) accuracy --write $(VALIDATION) $(NEW_CORNERS)

# CI sample on the committed index values: every cell at the validation corner,
# the latch alone at the new corner
sample: extract
	$(UVHAT) char $(VALIDATION) $(NEW_CORNERS) --with-validation --cells $(CELLS) \
	    --cells-at $(NEW_CORNERS)=$(SAMPLE_NEW) \
	    --grid-from . --unseen 4 --out $(SAMPLE) --workers $(WORKERS) \
	    --max-transients $(SAMPLE_LIMIT)

# own checks on the sample: both cells at the validation corner, the latch
# alone at the new corner, as the sample builds them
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

check-accuracy:
	$(UVHAT) accuracy $(VALIDATION) $(NEW_CORNERS)

checks: check-accuracy check-constraints check-constraints-library check-temperature

signoff:
	signoff run signoff/sample.toml
	signoff run signoff/sample_tt.toml
	signoff run signoff/library.toml

# the slow ngspice tests run in two groups beside the quick ones
SLOW_A := tests/test_convergence.py tests/test_capacitance_hand.py tests/test_stop_time.py
SLOW_B := tests/test_memory.py tests/test_search_ss.py tests/test_check_temperature.py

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
