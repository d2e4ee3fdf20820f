# ==============================================================================
# Makefile
# Build, test and sign off Hanvoc
# ==============================================================================

PYTHON ?= python3

.PHONY: all test signoff sim clean

all: logic

include rtl/logic.mk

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
	signoff sim signoff/hanvoc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
