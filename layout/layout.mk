# ==============================================================================
# layout.mk
# Ring core layout, LVS netlist and picture
# ==============================================================================

MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   = build/layout
RING_SP  = spice/casfai.sp spice/delay_cell.sp spice/ring_core.sp

# ring_core.tcl runs its EXTBlock fix in this Python, which needs klayout
PYTHON_EXE ?= python3
export PYTHON_EXE
PYTHON     ?= python3

.PHONY: layout layout-check layout-png layout-coupling

layout: $(LAYOUT)/ring_core.gds $(LAYOUT)/ring_core_lvs.sp

$(LAYOUT)/ring_core.gds: layout/ring_core.tcl
	mkdir -p $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ring_core.tcl > $(LAYOUT)/magic.log 2>&1
	test -s $@

# signoff's LVS refuses the schematics' cw_ wire estimates (ideal capacitors),
# so it reads this copy without them; the drawn cells get their own wrappers
$(LAYOUT)/ring_core_lvs.sp: $(RING_SP)
	mkdir -p $(LAYOUT)
	cat $(RING_SP) | sed '/^cw_/d' > $@
	printf '%s\n' '.subckt casfai_load out x y va vb2 vbx vdd vss' \
	  'X1 out x x y va vb2 vbx vdd vss casfai s=1' '.ends casfai_load' \
	  '.subckt delay_stage inp inn outp outn tailg run hold va vb2 vbx ysum vdd vss' \
	  'X1 inp inn outp outn tailg run hold va vb2 vbx ysum vdd vss delay_cell' \
	  '.ends delay_stage' >> $@

layout-check: layout
	signoff run signoff/ring_core.toml --only drc,lvs,pex -v

layout-png: $(LAYOUT)/ring_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/ring_core.png

# ------------------------------------------------------------------------------
# Extraction: merged fingers and coupling
# ------------------------------------------------------------------------------

# signoff/hanvoc.toml simulates the ring core from ring_core_multiplier.spice:
# Magic's netlist with each set of parallel fingers written as m copies of one
# finger, every capacitor kept. It gave Magic's figures to 0.2 % in a third of
# the time; the ng form reads 14 % fast, because the kit's fringe capacitance
# falls with ng.
EXTRACTED = build/extracted

.PHONY: layout-merged

layout-merged: $(LAYOUT)/ring_core_merged.spice $(LAYOUT)/ring_core_multiplier.spice

$(EXTRACTED)/ring_core.spice: $(LAYOUT)/ring_core.gds $(LAYOUT)/ring_core_lvs.sp
	signoff extract signoff/ring_core.toml ring_core
	test -s $@

$(LAYOUT)/ring_core_merged.spice: $(EXTRACTED)/ring_core.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

$(LAYOUT)/ring_core_multiplier.spice: $(EXTRACTED)/ring_core.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py --multiplier $< $@

# x, y and s2 of every load, pairwise, on the core extracted for capacitance
layout-coupling: $(EXTRACTED)/ring_core.spice
	$(PYTHON) scripts/coupling.py $<
