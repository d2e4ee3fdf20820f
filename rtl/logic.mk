# Make fragment of the test-mode logic (test_counter). Included by the top
# Makefile and run from the repository root; every path is relative to it.
#
#   make logic        Icarus build for ngspice d_cosim, Yosys gate netlist,
#                     SPICE gate netlist (all in build/logic/)
#   make logic-test   pytest of scripts/gates_to_spice.py
#   make logic-smoke  both ngspice smoke benches (the transistor one takes
#                     about two minutes); their printed lines go to
#                     build/logic/*.log
#
# Needs PDK_ROOT (IHP open PDK, ihp-sg13g2), iverilog, yosys (with
# read_slang), python3 and, for logic-smoke, ngspice with XSPICE and ivlng.

LOGIC_DIR      := build/logic
LOGIC_RTL      := rtl/test_counter.sv
LOGIC_COSIM    := rtl/test_counter_cosim.sv
LOGIC_LIBNAME  := sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_KIT_LIB   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$(LOGIC_LIBNAME)
LOGIC_KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_IVERILOG ?= iverilog
LOGIC_YOSYS    ?= yosys
LOGIC_PYTHON   ?= python3
LOGIC_NGSPICE  ?= ngspice

LOGIC_OUTPUTS := $(LOGIC_DIR)/test_counter_cosim.vvp \
                 $(LOGIC_DIR)/test_counter.json \
                 $(LOGIC_DIR)/test_counter_gates.v \
                 $(LOGIC_DIR)/test_counter_gates.sp

.PHONY: logic logic-test logic-smoke logic-clean logic-check-pdk

logic: $(LOGIC_OUTPUTS)

logic-check-pdk:
	@test -n "$(PDK_ROOT)" || { echo "logic: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LOGIC_KIT_LIB)" || { echo "logic: missing $(LOGIC_KIT_LIB)" >&2; exit 1; }
	@test -f "$(LOGIC_KIT_SPICE)" || { echo "logic: missing $(LOGIC_KIT_SPICE)" >&2; exit 1; }

# Icarus build loaded by ngspice d_cosim (simulation="ivlng")
$(LOGIC_DIR)/test_counter_cosim.vvp: $(LOGIC_COSIM) $(LOGIC_RTL)
	@mkdir -p $(LOGIC_DIR)
	$(LOGIC_IVERILOG) -g2012 -Wall -s test_counter_cosim -o $@ $(LOGIC_COSIM) $(LOGIC_RTL)

# Yosys reads the Liberty through a link in build/logic/ (a .ys file cannot
# expand $PDK_ROOT); the JSON and the Verilog netlist come out together.
$(LOGIC_DIR)/test_counter.json $(LOGIC_DIR)/test_counter_gates.v &: synth/test_counter.ys $(LOGIC_RTL) | logic-check-pdk
	@mkdir -p $(LOGIC_DIR)
	ln -sfn "$(LOGIC_KIT_LIB)" $(LOGIC_DIR)/$(LOGIC_LIBNAME)
	TMPDIR=/tmp $(LOGIC_YOSYS) -q -l $(LOGIC_DIR)/yosys.log -s synth/test_counter.ys
	@grep 'Chip area' $(LOGIC_DIR)/yosys.log | tail -n 1

$(LOGIC_DIR)/test_counter_gates.sp: $(LOGIC_DIR)/test_counter.json scripts/gates_to_spice.py | logic-check-pdk
	$(LOGIC_PYTHON) scripts/gates_to_spice.py $< --cells "$(LOGIC_KIT_SPICE)" \
	    --subckt test_counter_gates -o $@

logic-test:
	$(LOGIC_PYTHON) -m pytest -q tests/test_gates_to_spice.py

# Fails unless the benches print what they should: code 25 at 625 MHz,
# 25 or 26 at 640 MHz, done = 1, and the transistor netlist counting to 5.
logic-smoke: logic
	$(LOGIC_NGSPICE) -b benches/logic_cosim_smoke.sp > $(LOGIC_DIR)/cosim_625.log 2>&1
	$(LOGIC_NGSPICE) -b -D fdiv=640e6 benches/logic_cosim_smoke.sp > $(LOGIC_DIR)/cosim_640.log 2>&1
	$(LOGIC_NGSPICE) -b benches/logic_gates_smoke.sp > $(LOGIC_DIR)/gates.log 2>&1
	@grep -E '^(clk_div|code|done) = ' $(LOGIC_DIR)/cosim_625.log $(LOGIC_DIR)/cosim_640.log
	@grep -E '^(cnt at|cclk_rises|cnt0_rises|done|idd_logic_ma) ' $(LOGIC_DIR)/gates.log
	@grep -qx 'code = 25' $(LOGIC_DIR)/cosim_625.log
	@grep -qx 'done = 1' $(LOGIC_DIR)/cosim_625.log
	@grep -qxE 'code = 2[56]' $(LOGIC_DIR)/cosim_640.log
	@grep -qx 'done = 1' $(LOGIC_DIR)/cosim_640.log
	@grep -qx 'cnt at 67.5n = 5' $(LOGIC_DIR)/gates.log
	@grep -qE '^idd_logic_ma = [0-9]' $(LOGIC_DIR)/gates.log
	@echo "logic-smoke: ok"

logic-clean:
	rm -rf $(LOGIC_DIR)
