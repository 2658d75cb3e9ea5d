SEQUENCER_BUILD := build/sequencer
SEQUENCER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_PORTS := VDD VSS clk reset_n start mode enable busy ready track bus_reset core_hold \
	bias_slow bias_enable $(foreach k,$(shell seq 0 31),select_$(k))

.PHONY: sequencer
sequencer: $(SEQUENCER_BUILD)/sequencer.spice $(SEQUENCER_BUILD)/sequencer_mapped.v

# abc hangs with a long TMPDIR
$(SEQUENCER_BUILD)/sequencer_mapped.v $(SEQUENCER_BUILD)/sequencer.json &: rtl/sequencer.sv synth/sequencer.tcl
	mkdir -p $(SEQUENCER_BUILD)
	SEQUENCER_BUILD=$(SEQUENCER_BUILD) TMPDIR=/tmp yosys -q -l $(SEQUENCER_BUILD)/yosys.log -c synth/sequencer.tcl

$(SEQUENCER_BUILD)/sequencer.spice: $(SEQUENCER_BUILD)/sequencer.json synth/json2spice.py | deps
	$(VENV_PYTHON) synth/json2spice.py $< sequencer $(SEQUENCER_CELLS) "$(SEQUENCER_PORTS)" $@
