# ==============================================================================
# Makefile
# Build, test and sign off Hanvoc
# ==============================================================================

PYTHON ?= python3

.PHONY: all test signoff sim startup-corners clean

all: logic layout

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

# signoff run judges the sampled startup rows on the typical samples alone;
# this runs the startup bench once at each other corner and judges the same
# rows there against the locked limits (a stand-in, see signoff/pending); a
# miss of a row on the pending list is printed and does not fail, as in signoff
OTHER_CORNERS = slow_1p08V_m40C slow_1p08V_110C fast_1p32V_m40C
startup-corners: all
	mkdir -p build/startup_corners
	set -e; for c in $(OTHER_CORNERS); do \
	  signoff sim signoff/hanvoc.toml startup --corner $$c --samples 0 \
	    --out build/startup_corners/$$c > build/startup_corners/$$c.log 2>&1 \
	    || { cat build/startup_corners/$$c.log; exit 1; }; \
	  $(PYTHON) scripts/corner_rows.py --pending signoff/pending hanvoc signoff/hanvoc.limits.toml \
	    build/startup_corners/$$c.log startup $$c startup_time startup_mode; \
	done

clean:
	rm -rf build
