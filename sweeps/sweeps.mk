# ==============================================================================
# sweeps.mk
# Mismatch and corner-crossing sweeps outside CI
# ==============================================================================

comma            := ,
SWEEPS_DIR       ?= build/sweeps
SWEEPS_JOBS      ?= 2
MISMATCH_CORNER  ?= typ_1p20V_25C
MISMATCH_SAMPLES ?= 30
CROSSING_CONFIG  ?= sweeps/crossings.toml
CROSSING_CORNERS ?= slow_1p08V_m40C fast_1p08V_110C slow_rcbcs_1p08V_110C fast_rcwcs_1p32V_m40C \
                    sf_1p08V_m40C fs_1p08V_m40C fs_1p32V_110C
CROSSING_BENCHES ?= chip tune duty startup powerup replica

.PHONY: mismatch crossings step-check

# run stamp
SWEEPS_STAMP = { date -u '+run %Y-%m-%d %H:%M UTC'; \
  echo "commit $$(git rev-parse --short HEAD)"; \
  git status --short -- spice benches scripts signoff sweeps | sed 's/^/uncommitted /'; }

# A failed run or a missed row does not stop the recipe at signoff sim: the
# script after it reads every run, fails on any missing figure or miss, and
# so the record in SWEEPS_DIR holds the failures too.

# ------------------------------------------------------------------------------
# Mismatch: seeds 1 to MISMATCH_SAMPLES of the tune bench, both tuning ends
# ------------------------------------------------------------------------------

mismatch: all
	mkdir -p $(SWEEPS_DIR)
	$(SWEEPS_STAMP) > $(SWEEPS_DIR)/mismatch.txt
	signoff sim signoff/hanvoc.toml tune --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) \
	  -j $(SWEEPS_JOBS) --out $(SWEEPS_DIR)/mismatch > $(SWEEPS_DIR)/mismatch.log 2>&1 \
	  || echo "signoff sim ended with exit $$?, see $(SWEEPS_DIR)/mismatch.log" >> $(SWEEPS_DIR)/mismatch.txt
	$(PYTHON) scripts/mismatch.py $(SWEEPS_DIR)/mismatch $(MISMATCH_CORNER) $(MISMATCH_SAMPLES) \
	  >> $(SWEEPS_DIR)/mismatch.txt 2>&1; status=$$?; cat $(SWEEPS_DIR)/mismatch.txt; exit $$status

# ------------------------------------------------------------------------------
# Crossings: one signoff sim a bench and corner, SWEEPS_JOBS at once
# ------------------------------------------------------------------------------

# The longest benches come first in CROSSING_BENCHES, so that they do not
# run alone at the end.
crossings: all
	signoff validate $(CROSSING_CONFIG)
	rm -rf $(SWEEPS_DIR)/crossings
	mkdir -p $(SWEEPS_DIR)/crossings
	$(SWEEPS_STAMP) > $(SWEEPS_DIR)/crossings.txt
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo $$bench $$corner; done; done \
	| xargs -P $(SWEEPS_JOBS) -n 2 sh -c 'mkdir -p $(SWEEPS_DIR)/crossings/$$0; \
	  signoff sim $(CROSSING_CONFIG) $$0 --corner $$1 --samples 0 -j 1 \
	    --out $(SWEEPS_DIR)/crossings/$$0/$$1 > $(SWEEPS_DIR)/crossings/$$0/$$1.log 2>&1; \
	  echo "signoff sim of $$0 at $$1 ended with exit $$?"' >> $(SWEEPS_DIR)/crossings.txt
	$(PYTHON) scripts/crossings.py $(CROSSING_CONFIG) $(SWEEPS_DIR)/crossings \
	  --benches $(CROSSING_BENCHES) --corners $(CROSSING_CORNERS) \
	  >> $(SWEEPS_DIR)/crossings.txt 2>&1; status=$$?; cat $(SWEEPS_DIR)/crossings.txt; exit $$status

# ------------------------------------------------------------------------------
# Step check: tune and supply at the benches' maximum step and at half of it
# ------------------------------------------------------------------------------

# Halving the step must move no figure by more than 0.5 % (a _pct figure by
# 0.5 points); scripts/step_check.py judges the two sets of runs.
STEP_CORNERS ?= typ_1p20V_25C,slow_1p08V_m40C
STEP_HALF    ?= 1p

step-check: all
	mkdir -p $(SWEEPS_DIR)
	rm -rf $(SWEEPS_DIR)/step
	$(SWEEPS_STAMP) > $(SWEEPS_DIR)/step_check.txt
	signoff sim signoff/hanvoc.toml tune supply --corner $(STEP_CORNERS) --samples 0 -j $(SWEEPS_JOBS) \
	  --out $(SWEEPS_DIR)/step/coarse > $(SWEEPS_DIR)/step_coarse.log 2>&1 \
	  || echo "signoff sim at the benches' step ended with exit $$?" >> $(SWEEPS_DIR)/step_check.txt
	signoff sim signoff/hanvoc.toml tune supply --corner $(STEP_CORNERS) --samples 0 -j $(SWEEPS_JOBS) \
	  --at tmax=$(STEP_HALF) --out $(SWEEPS_DIR)/step/fine > $(SWEEPS_DIR)/step_fine.log 2>&1 \
	  || echo "signoff sim at half the step ended with exit $$?" >> $(SWEEPS_DIR)/step_check.txt
	$(PYTHON) scripts/step_check.py $(SWEEPS_DIR)/step/coarse $(SWEEPS_DIR)/step/fine \
	  --benches tune supply --corners $(subst $(comma), ,$(STEP_CORNERS)) --fine-suffix _tmax_$(STEP_HALF) \
	  >> $(SWEEPS_DIR)/step_check.txt 2>&1; status=$$?; cat $(SWEEPS_DIR)/step_check.txt; exit $$status
