# ==============================================================================
# sweeps.mk
# Mismatch and corner-crossing sweeps outside CI
# ==============================================================================

SWEEPS_DIR       ?= build/sweeps
SWEEPS_JOBS      ?= 2
MISMATCH_CORNER  ?= typ_1p20V_25C
MISMATCH_SAMPLES ?= 30
CROSSING_CONFIG  ?= sweeps/crossings.toml
CROSSING_CORNERS ?= slow_1p08V_m40C fast_1p08V_110C slow_rcbcs_1p08V_110C fast_rcwcs_1p32V_m40C
CROSSING_BENCHES ?= chip tune duty startup powerup replica

.PHONY: mismatch crossings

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

mismatch: logic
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
crossings: logic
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
