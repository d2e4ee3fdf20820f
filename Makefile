# ==============================================================================
# Makefile
# Build, test and sign off Hanvoc
# ==============================================================================

PYTHON ?= python3

.PHONY: all test signoff sim other-corners clean

all: logic layout layout-merged

include rtl/logic.mk
include layout/layout.mk
include sweeps/sweeps.mk

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hanvoc.toml

# one bench at one corner while designing: make sim BENCH=tune CORNER=typ_1p20V_25C
BENCH  ?= tune
CORNER ?= typ_1p20V_25C
sim: all
	signoff sim signoff/hanvoc.toml $(BENCH) --corner $(CORNER) --samples 0 -j 1

# signoff run judges the sampled rows (startup, duty) on the typical samples
# alone and does not run their benches at the other corners; this runs the
# startup and duty benches once at each other corner and judges the same rows
# there against the locked limits (a stand-in, see signoff/pending). signoff
# sim ends non-zero when a row misses, so corner_rows.py judges its output:
# a miss of a row on the pending list is printed and does not fail, as in
# signoff, and output with no summary line fails.
OTHER_CORNERS = slow_1p08V_m40C slow_1p08V_110C fast_1p32V_m40C
OTHER_BENCHES = startup:startup_time,startup_mode duty:duty
other-corners: all
	mkdir -p build/other_corners
	set -e; for c in $(OTHER_CORNERS); do for b in $(OTHER_BENCHES); do \
	  bench=$${b%%:*}; rows=$$(echo $${b#*:} | tr , ' '); \
	  signoff sim signoff/hanvoc.toml $$bench --corner $$c --samples 0 -j 1 \
	    --out build/other_corners/$$bench/$$c > build/other_corners/$$bench.$$c.log 2>&1 \
	    || echo "signoff sim of $$bench at $$c ended with exit $$?"; \
	  $(PYTHON) scripts/corner_rows.py --pending signoff/pending hanvoc signoff/hanvoc.limits.toml \
	    build/other_corners/$$bench.$$c.log $$bench $$c $$rows; \
	done; done

clean:
	rm -rf build
