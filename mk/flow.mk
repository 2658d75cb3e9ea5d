FLOW_BUILD ?= build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/sequencer/base
FLOW_SOURCES := rtl/sequencer.sv $(filter-out flow/timing.tcl flow/checks.tcl,$(wildcard flow/*))
FLOW_CORES ?= 2

# The stock flow runs from its own Makefile with every output under FLOW_BUILD. MAKEFLAGS is
# cleared so that variables of this make (CORNER, BENCH) never reach the flow's own.
FLOW_MAKE = MAKEFLAGS= TMPDIR=/tmp $(MAKE) --no-print-directory -C $(FLOW_BUILD) -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_BUILD)) NUM_CORES=$(FLOW_CORES) \
	OPENROAD_EXE=$(shell command -v openroad) OPENSTA_EXE=$(shell command -v sta) \
	YOSYS_EXE=$(shell command -v yosys)

.PHONY: flow sequencer-routed
flow: $(FLOW_RESULTS)/6_final.odb

# ROUTED DESIGN
# The flow's stages track only their own files, so a change of the RTL or the configuration starts
# again from synthesis. OpenROAD's Verilog reader takes the RTL's dont_touch = "true" for a number
# and stops (stoi), so the attribute is removed from the netlist and flow/dont_touch.tcl sets it again.
$(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final_cells.v \
$(FLOW_RESULTS)/6_final.spef &: $(FLOW_SOURCES)
	rm -rf $(FLOW_BUILD)
	mkdir -p $(FLOW_BUILD)
	$(FLOW_MAKE) $(abspath $(FLOW_RESULTS))/1_2_yosys.v
	sed -i '/^ *(\* dont_touch = "true" \*)$$/d' $(FLOW_RESULTS)/1_2_yosys.v
	$(FLOW_MAKE) synth floorplan place cts route $(abspath $(FLOW_RESULTS))/6_final.v
	test -s $(FLOW_RESULTS)/6_final.spef

# ROUTED NETLIST AS SPICE
ROUTED_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

sequencer-routed: $(SEQUENCER_BUILD)/sequencer_routed.spice

$(SEQUENCER_BUILD)/sequencer_routed.json: $(FLOW_RESULTS)/6_final_cells.v
	mkdir -p $(SEQUENCER_BUILD)
	yosys -q -p "read_liberty -lib $(ROUTED_LIBERTY); read_verilog $<; hierarchy -check -top sequencer; write_json $@"

$(SEQUENCER_BUILD)/sequencer_routed.spice: $(SEQUENCER_BUILD)/sequencer_routed.json \
		$(FLOW_RESULTS)/6_final.spef synth/routed2spice.py synth/json2spice.py | deps
	$(VENV_PYTHON) synth/routed2spice.py $< $(FLOW_RESULTS)/6_final.spef sequencer $(SEQUENCER_CELLS) \
		"$(SEQUENCER_PORTS)" $@
