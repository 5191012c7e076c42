# ==============================================================================
# controller.mk          co-simulation library and gate netlist of sar_ctrl
# ==============================================================================

CONTROLLER_RTL   := rtl/sar_ctrl.sv
COSIM_RTL        := rtl/sar_ctrl_cosim.sv $(CONTROLLER_RTL)
COSIM_DIR        := build/cosim
GATES_DIR        := build/gates
VLNGGEN          := /usr/local/share/ngspice/scripts/vlnggen
STDCELL          := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE    := $(STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: cosim gates
.DELETE_ON_ERROR:

cosim: $(COSIM_DIR)/sar_ctrl_cosim.model
gates: $(GATES_DIR)/sar_ctrl_gates.sp

# ------------------------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------------------------
# vlnggen names its library after a .v source only, so the .sv build comes out
# as '.so' and is renamed. The port order that the shim reads from Vlng.h must
# match circuits/sar_ctrl_cosim.sp, so it is checked before the library is used.
# The .model file is written last: the subcircuit includes it, so a library that
# was never built stops ngspice at parse time instead of holding outputs at 0.

$(COSIM_DIR)/sar_ctrl_cosim.so: $(COSIM_RTL) mk/controller.mk
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- $(VLNGGEN) -Wall --top-module sar_ctrl_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(8,inputs,2,0)' \
	    > $(COSIM_DIR)/inputs.expected
	printf '%s\n' '/* Generated code: do not edit. */' 'VL_DATA(16,results,11,0)' \
	    'VL_DATA(,controls,29,0)' > $(COSIM_DIR)/outputs.expected
	diff $(COSIM_DIR)/inputs.expected $(COSIM_DIR)/_obj_dir/inputs.h
	diff $(COSIM_DIR)/outputs.expected $(COSIM_DIR)/_obj_dir/outputs.h
	! grep -q -- '-march=native' $(COSIM_DIR)/vlnggen.log
	mv $(COSIM_DIR)/.so $@

$(COSIM_DIR)/sar_ctrl_cosim.model: $(COSIM_DIR)/sar_ctrl_cosim.so
	printf '%s\n' '.model sar_ctrl_model d_cosim (simulation="$$ROOT/$<")' > $@

# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------
# abc hangs when TMPDIR points elsewhere, so it is set for Yosys.

$(GATES_DIR)/sar_ctrl_gates.json: $(CONTROLLER_RTL) scripts/sar_ctrl_synth.tcl mk/controller.mk
	mkdir -p $(GATES_DIR)
	TMPDIR=/tmp STDCELL_LIBERTY=$(STDCELL_LIBERTY) CONTROLLER_RTL=$(CONTROLLER_RTL) \
	    GATES_DIR=$(GATES_DIR) yosys -q -l $(GATES_DIR)/yosys.log -c scripts/sar_ctrl_synth.tcl

$(GATES_DIR)/sar_ctrl_gates.sp: $(GATES_DIR)/sar_ctrl_gates.json scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< $(STDCELL_SPICE) $@
