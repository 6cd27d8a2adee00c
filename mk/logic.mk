# ------------------------------------------------------------------------------
# logic.mk  control logic: cosimulation, tests and flow
# ------------------------------------------------------------------------------

LOGIC_BUILD   := build/logic
LOGIC_SOURCES := rtl/imtick_control.sv rtl/imtick_control_cosim.sv
LOGIC_LIBRARY := $(LOGIC_BUILD)/imtick_control_cosim.so
VLNGGEN       ?= /usr/local/share/ngspice/scripts/vlnggen
PYTHON        ?= python3

LOGIC_GATES   := $(LOGIC_BUILD)/imtick_control_gates.spice
STDCELL_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: logic logic-gates rtl-test reset-test logic-bench flow

logic: $(LOGIC_LIBRARY) $(LOGIC_GATES)

logic-gates: $(LOGIC_GATES)

# kit cells on transistors for the power bench
$(LOGIC_GATES): rtl/imtick_control.sv flow/synth_gates.tcl scripts/logic_netlist.py
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp LIBERTY=$(STDCELL_LIB) yosys -q -l $(LOGIC_BUILD)/synth_gates.log -c flow/synth_gates.tcl
	python3 scripts/logic_netlist.py $(LOGIC_BUILD)/imtick_control_gates.json $(STDCELL_SPICE) $@

# vlnggen names its library after the first *.v argument and treats every
# argument that starts with a dash as an ngspice option, so the sources are
# reached through a generated imtick_control_cosim.v that includes them.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim
	printf '`include "%s"\n' $(abspath $(LOGIC_SOURCES)) > $(LOGIC_BUILD)/cosim/imtick_control_cosim.v
	cd $(LOGIC_BUILD)/cosim && ngspice $(VLNGGEN) imtick_control_cosim.v < /dev/null > vlnggen.log 2>&1
	test -f $(LOGIC_BUILD)/cosim/imtick_control_cosim.so || { tail -n 30 $(LOGIC_BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(LOGIC_BUILD)/cosim/imtick_control_cosim.so $@

rtl-test:
	$(PYTHON) rtl/tests/run_rtl_test.py --build $(LOGIC_BUILD)/rtl-test

reset-test:
	$(PYTHON) rtl/tests/run_reset_test.py --build $(LOGIC_BUILD)/reset-test

logic-bench:
	$(PYTHON) rtl/tests/run_logic_bench.py --build $(LOGIC_BUILD)/bench

# stock ORFS flow on ihp-sg13g2, routed, slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py --work build/flow
