# ------------------------------------------------------------
# Makefile  build, tests and sign-off of the bisalt macro
# ------------------------------------------------------------
ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

BUILD      := build
RTL        := rtl/sar_ctrl.sv
COSIM_RTL  := $(RTL) rtl/sar_ctrl_cosim.sv
CELL_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY    := $(CELL_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE  := $(CELL_LIB)/spice/sky130_fd_sc_hd.spice
KIT_MODELS := $(CELL_LIB)/verilog/primitives.v $(CELL_LIB)/verilog/sky130_fd_sc_hd.v

.PHONY: build test signoff cdac-check cosim gates rtl-test gates-test cosim-smoke clean

# ------------------------------------------------------------
# Top-level targets
# ------------------------------------------------------------
build: cosim gates

test: cdac-check rtl-test
	python3 -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# The committed DAC netlist must be what its generator writes.
cdac-check:
	python3 cells/gen_cdac.py | cmp -s - cells/cdac.spice || { echo "cells/cdac.spice differs from cells/gen_cdac.py"; exit 1; }

# ------------------------------------------------------------
# d_cosim library
# ------------------------------------------------------------
# vlnggen names its output after a source ending in .v. With .sv sources
# it writes .so and _obj_dir, so both are cleared first and the library
# is renamed. The check on outputs.h guards the node order of the A device.
cosim: $(BUILD)/sar_ctrl_cosim.so

$(BUILD)/sar_ctrl_cosim.so: $(COSIM_RTL)
	mkdir -p $(BUILD)
	rm -rf $(BUILD)/_obj_dir $(BUILD)/.so $@
	cd $(BUILD) && ngspice vlnggen -- --top-module sar_ctrl_cosim \
		$(addprefix ../,$(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(BUILD)/.so || { tail -20 $(BUILD)/vlnggen.log; exit 1; }
	@test "$$(grep -o 'out_[a-z]*' $(BUILD)/_obj_dir/outputs.h | tr '\n' ' ')" = "out_high out_low " \
		|| { echo "vlnggen output order is not out_high, out_low"; exit 1; }
	mv $(BUILD)/.so $@

# ------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------
gates: $(BUILD)/sar_ctrl_gates.spice
	@cat $(BUILD)/sar_ctrl_cells.txt

$(BUILD)/sar_ctrl_gates.spice: $(RTL) scripts/sar_ctrl_synth.tcl scripts/gates_spice.py
	mkdir -p $(BUILD)
	LIBERTY=$(LIBERTY) BUILD=$(BUILD) yosys -q -l $(BUILD)/sar_ctrl_synth.log -c scripts/sar_ctrl_synth.tcl
	python3 scripts/gates_spice.py $(BUILD)/sar_ctrl_gates.json $(KIT_SPICE) $@ > $(BUILD)/sar_ctrl_cells.txt

# ------------------------------------------------------------
# Tests
# ------------------------------------------------------------
rtl-test:
	mkdir -p $(BUILD)
	iverilog -g2012 -o $(BUILD)/sar_ctrl_tb.vvp $(RTL) tests/sar_ctrl_tb.sv
	vvp -n $(BUILD)/sar_ctrl_tb.vvp

# Same testbench on the gate netlist with the kit's functional models
gates-test: $(BUILD)/sar_ctrl_gates.spice
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -Psar_ctrl_tb.SLACK=1.0 \
		-o $(BUILD)/sar_ctrl_gates_tb.vvp $(KIT_MODELS) $(BUILD)/sar_ctrl_gates.v tests/sar_ctrl_tb.sv
	vvp -n $(BUILD)/sar_ctrl_gates_tb.vvp

cosim-smoke: $(BUILD)/sar_ctrl_cosim.so
	ngspice -b benches/cosim_smoke.sp | grep -E '^[a-z_]+ = '

clean:
	rm -rf $(BUILD)
