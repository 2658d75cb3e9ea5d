# CROSSINGS, outside CI
# Every block bench at every crossing of benches/blocks/corner.py, each run in its own folder with its own
# corner header (measure/crossings.py says how), one ngspice thread a run and CROSSINGS_JOBS runs at once.
# Then the figures of every log, by crossing, in build/crossings/figures.md. A run that fails or prints no
# figure shows as FAILED there, and the target fails once all runs have ended.
#
#   make crossings
#   make crossings CROSSINGS="sf_cold ss_bcs" CROSSINGS_JOBS=3
#   make crossings CROSSING_BENCHES="bias_generator core_loop"
#
# The port's own linearity bench runs there too, and at sf_hot, through signoff with a scratch
# configuration that holds the crossings as corners (measure/crossings.py port-config).

CROSSINGS ?= sf_cold fs_hot ff_hot ss_bcs ff_wcs
PORT_CROSSINGS ?= $(CROSSINGS) sf_hot
PORT_CROSSING_BENCHES ?= linearity
CROSSING_BENCHES ?= $(sort $(basename $(notdir $(wildcard benches/blocks/*.sp))))
CROSSINGS_JOBS ?= 4
CROSSINGS_BUILD := build/crossings
comma := ,
# The longest benches start first, each at every crossing: sequencer_timing took 2,020 to 2,060 s of CPU a
# run and storage_array 210 s (ss_bcs) to 930 s (sf_cold), against 31 s or less for each of the others.
# With the five sequencer runs the longest part, the block benches take about 70 minutes with 3 or 4 jobs
# at once. The port's linearity runs after them, 392 to 514 s each (commit 32d8f5c), about 15 minutes
# more with 4 jobs.
CROSSINGS_FIRST := sequencer_timing storage_array
CROSSING_ORDER = $(filter $(CROSSINGS_FIRST),$(CROSSING_BENCHES)) $(filter-out $(CROSSINGS_FIRST),$(CROSSING_BENCHES))

.PHONY: crossings

# xargs runs every pair whatever the others do; the table then judges each run by its own result file.
crossings: build
	mkdir -p $(CROSSINGS_BUILD)
	printf '%s\n' $(foreach bench,$(CROSSING_ORDER),$(foreach crossing,$(CROSSINGS),'$(crossing) $(bench)')) | \
		xargs -P $(CROSSINGS_JOBS) -L 1 $(VENV_PYTHON) -m measure.crossings --root $(CROSSINGS_BUILD) run || true
	$(VENV_PYTHON) -m measure.crossings --root $(CROSSINGS_BUILD) port-config --crossings "$(PORT_CROSSINGS)" \
		--out $(CROSSINGS_BUILD)/port
	$(SIGNOFF) sim $(CROSSINGS_BUILD)/port/arkod.toml $(PORT_CROSSING_BENCHES) \
		--corner $(subst $(eval) ,$(comma),$(strip $(PORT_CROSSINGS))) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_BUILD)/port/run || true
	$(VENV_PYTHON) -m measure.crossings --root $(CROSSINGS_BUILD) table --crossings "$(CROSSINGS)" \
		--benches "$(CROSSING_BENCHES)" --port-values $(CROSSINGS_BUILD)/port/run/spec/values.csv \
		--port-crossings "$(PORT_CROSSINGS)" --out $(CROSSINGS_BUILD)/figures.md
