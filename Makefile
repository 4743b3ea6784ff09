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
LAYOUTS    := cdac comparator sample_switch vcm_gen bisalt_core

# Every Python command, signoff's post commands and command benches included,
# runs in the project's virtual environment, because the system python3 may
# refuse pip as an externally managed environment.
VENV       := $(BUILD)/venv
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: venv build test signoff crossings sine-corners transitions cdac-check $(addsuffix -gds,$(LAYOUTS)) $(addsuffix -png,$(LAYOUTS)) cosim gates wire-load rtl-test gates-test reset-test cosim-smoke datasheet-plots clean

# ------------------------------------------------------------
# Top-level targets
# ------------------------------------------------------------
build: venv cosim gates cdac-gds comparator-gds sample_switch-gds vcm_gen-gds bisalt_core-gds

test: venv cdac-check rtl-test
	python3 -m pytest -q tests

# The whole-circuit configuration takes every core. The block configurations
# run one after another in two chains beside it for about its first quarter
# hour, the DAC's alone because its rows and faults take longest. Each
# configuration's output is printed when all have ended, and any failure fails
# the target.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_BIG     := signoff/bisalt.toml
SIGNOFF_CORES   := 8
SIGNOFF_CHAIN_A := signoff/bisalt_core.toml signoff/vcm_gen.toml signoff/sample_switch.toml signoff/comparator.toml
SIGNOFF_CHAIN_B := signoff/cdac.toml
SIGNOFF_LEFT    := $(filter-out $(SIGNOFF_BIG) $(SIGNOFF_CHAIN_A) $(SIGNOFF_CHAIN_B),$(SIGNOFF_CONFIGS))

# a chain's configurations in order; the last line is the chain's status
define signoff_chain
status=0; \
for config in $(1); do \
	name=$$(basename $$config .toml); \
	signoff run -j 1 $$config > $(BUILD)/signoff_$$name.log 2>&1 || status=1; \
done; \
exit $$status
endef

signoff: build
	@test -z "$(SIGNOFF_LEFT)" || { echo "no signoff chain runs $(SIGNOFF_LEFT)"; exit 1; }
	@mkdir -p $(BUILD)
	@signoff run -j $(SIGNOFF_CORES) $(SIGNOFF_BIG) > $(BUILD)/signoff_bisalt.log 2>&1 & big=$$!; \
	( $(call signoff_chain,$(SIGNOFF_CHAIN_A)) ) & chain_a=$$!; \
	( $(call signoff_chain,$(SIGNOFF_CHAIN_B)) ) & chain_b=$$!; \
	status=0; \
	wait $$chain_a || status=1; \
	wait $$chain_b || status=1; \
	wait $$big || status=1; \
	for config in $(SIGNOFF_CHAIN_A) $(SIGNOFF_CHAIN_B) $(SIGNOFF_BIG); do \
		echo "=== signoff run $$config"; \
		cat $(BUILD)/signoff_$$(basename $$config .toml).log; \
	done; \
	exit $$status

# The environment is made by whichever python3 comes first on the PATH
# without it, and is remade when the requirements change.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The committed DAC netlist must be what its generator writes.
cdac-check:
	python3 cells/gen_cdac.py | cmp -s - cells/cdac.spice || { echo "cells/cdac.spice differs from cells/gen_cdac.py"; exit 1; }

# ------------------------------------------------------------
# Layouts
# ------------------------------------------------------------
# Magic runs each drawn block's layout script with the kit's device generators.
# It would go on after a Tcl error, so a run counts only when the script printed
# its size line.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

$(addsuffix -gds,$(LAYOUTS)): %-gds: $(BUILD)/%.gds

# the DAC's script reads the capacitor table of its netlist generator
$(BUILD)/cdac.gds: cells/gen_cdac.py

# the core's script places the drawn leaves
$(BUILD)/bisalt_core.gds: $(addprefix $(BUILD)/,cdac.gds comparator.gds sample_switch.gds vcm_gen.gds)

$(BUILD)/%.gds: cells/%_layout.tcl cells/layout_procs.tcl
	mkdir -p $(BUILD)
	rm -f $@
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/$*_layout.log 2>&1
	@grep -q '^$* .* um$$' $(BUILD)/$*_layout.log && test -f $@ \
		|| { grep -i error $(BUILD)/$*_layout.log | head -5; rm -f $@; exit 1; }

# pictures of the layouts for the documents, each at its own width in pixels
cdac-png: WIDTH := 1000
comparator-png: WIDTH := 500
sample_switch-png: WIDTH := 900
vcm_gen-png: WIDTH := 700
bisalt_core-png: WIDTH := 1000

$(addsuffix -png,$(LAYOUTS)): %-png: $(BUILD)/%.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/$*_layout.png $(WIDTH)

# datasheet curves from the whole signoff run in build/signoff
datasheet-plots:
	PYTHONPATH=. python3 scripts/datasheet_plots.py $(BUILD)/signoff/bisalt doc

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
	@cat $(BUILD)/sar_ctrl_cells.txt $(BUILD)/kit_cells.txt

# The netlist's cells are the kit's, extracted from their layouts with the
# top level's input cells, and every net carries the wire load that the
# routed logic's fit in flow/wire_load.txt gives for its fanout.
TOP_CELLS := sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2

$(BUILD)/sar_ctrl_gates.json: $(RTL) scripts/sar_ctrl_synth.tcl
	mkdir -p $(BUILD)
	LIBERTY=$(LIBERTY) BUILD=$(BUILD) yosys -q -l $(BUILD)/sar_ctrl_synth.log -c scripts/sar_ctrl_synth.tcl

$(BUILD)/kit_cells.spice: $(BUILD)/sar_ctrl_gates.json scripts/kit_cells.py | venv
	python3 scripts/kit_cells.py $< $(KIT_SPICE) $(CELL_LIB)/mag $(MAGICRC) $@ \
		--also $(TOP_CELLS) --dir $(BUILD)/kit_cells > $(BUILD)/kit_cells.txt

$(BUILD)/sar_ctrl_gates.spice: $(BUILD)/sar_ctrl_gates.json $(BUILD)/kit_cells.spice flow/wire_load.txt scripts/gates_spice.py scripts/wire_load.py | venv
	python3 scripts/gates_spice.py $< $(BUILD)/kit_cells.spice flow/wire_load.txt $@ > $(BUILD)/sar_ctrl_cells.txt

# The wire load table is committed. It is remade outside CI from a routed
# run of the flow (about 5 minutes on one core).
ROUTED := $(BUILD)/flow/results/sky130hd/sar_ctrl/base/6_final.odb

wire-load: venv
	bash flow/run.sh
	python3 scripts/wire_load.py $(ROUTED) $(LIBERTY) \
		$(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre flow/wire_load.txt

# ------------------------------------------------------------
# Tests
# ------------------------------------------------------------
# The logic bench against the model's vectors, and the reset test on the RTL
# and the gate netlist
rtl-test:
	python3 -m bisalt.logic bench --dir $(BUILD)/logic --strict

reset-test: $(BUILD)/sar_ctrl_gates.spice
	python3 -m bisalt.logic reset --dir $(BUILD)/logic_reset --strict

# Same bench on the gate netlist with the kit's functional models
gates-test: $(BUILD)/sar_ctrl_gates.spice
	python3 -m bisalt.logic bench --gates --dir $(BUILD)/logic_gates --strict

# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI. The results are recorded in the design review table.
CROSSING_BENCHES := switch_ron switch_track switch_hold decision vcm_settle dac_settling
CROSSING_CORNERS := ss_cold_plow,ff_lv_cold_plow,ff_lv_cold_phigh,ff_lv_hot_phigh,ff_hv_cold_plow,ff_hv_cold_phigh,ff_hv_hot_phigh,tt_lv,tt_hv

crossings: build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 --out $(BUILD)/crossings

# The sine bench at every locked corner, outside CI; the locked row judges tt
# alone. SNDR, SFDR and the third harmonic are recorded in the design review.
SINE_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_hot_lv

sine-corners: build
	signoff sim signoff/bisalt.toml sine --corner $(SINE_CORNERS) -j 2 --out $(BUILD)/sine_corners

# Transistor transition levels about codes 272, 512 and 752 beside the
# model's, outside CI. The three ramps of a corner run side by side.
TRANSITION_CORNERS := ss_cold,ff_hot_lv

transitions: build
	signoff sim benches/searches.toml transitions --corner $(TRANSITION_CORNERS) -j 1 --out $(BUILD)/transitions

cosim-smoke: $(BUILD)/sar_ctrl_cosim.so
	ngspice -b benches/cosim_smoke.sp | grep -E '^[a-z_]+ = '

clean:
	rm -rf $(BUILD)
