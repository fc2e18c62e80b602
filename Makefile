# ----------------------------------------------------------------------------
# Makefile : library build, CI sample, checks and tests
# ----------------------------------------------------------------------------

PYTHON       ?= python3
UVHAT        ?= uvhat
WORKERS      ?= $(shell nproc)
CELLS        := sky130_fd_sc_hd__dfrtp_4,sky130_fd_sc_hd__dlxtp_1
VALIDATION   := tt_100C_1v80
NEW_CORNERS  := ss_125C_1v60
SAMPLE_LIMIT := 6000
SAMPLE       := build/sample

.PHONY: lib sample test unit checks check-accuracy check-constraints check-temperature \
        signoff extract \
        fault-setup fault-latch

# extracted netlists
extract:
	signoff extract signoff/sample.toml

# main job: refined grids and unseen points at every corner
lib: extract
	$(UVHAT) char $(VALIDATION) $(NEW_CORNERS) --with-validation --cells $(CELLS) \
	    --refine --unseen 8 --workers $(WORKERS)
	$(UVHAT) accuracy --write $(VALIDATION) $(NEW_CORNERS)

# CI sample on the committed index values
sample: extract
	$(UVHAT) char $(VALIDATION) $(NEW_CORNERS) --with-validation --cells $(CELLS) \
	    --grid-from . --unseen 4 --out $(SAMPLE) --workers $(WORKERS) \
	    --max-transients $(SAMPLE_LIMIT)

# own checks on the sample
# ss_125C_1v60 holds no constraint arc yet (signoff/pending)
check-constraints:
	$(UVHAT) check-constraints --extracted build/extracted \
	    --corner $(VALIDATION)=$(SAMPLE)/validate/$(VALIDATION)_extracted

check-temperature:
	$(UVHAT) check-temperature --extracted build/extracted

check-accuracy:
	$(UVHAT) accuracy $(VALIDATION) $(NEW_CORNERS)

checks: check-accuracy check-constraints check-temperature

signoff:
	signoff run signoff/sample.toml
	signoff run signoff/library.toml

unit:
	$(PYTHON) -m pytest -q tests

test: unit sample checks signoff

# planted faults: each remakes only the table it must move
fault-setup: extract
	$(UVHAT) char $(VALIDATION) --with-validation --cells sky130_fd_sc_hd__dfrtp_4 \
	    --grid-from . --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dfrtp_4:D:CLK:setup_rising:rise_constraint

fault-latch: extract
	$(UVHAT) char $(VALIDATION) --with-validation --cells sky130_fd_sc_hd__dlxtp_1 \
	    --grid-from . --out $(SAMPLE) --workers $(WORKERS) \
	    --only sky130_fd_sc_hd__dlxtp_1:D:GATE:setup_falling:rise_constraint
