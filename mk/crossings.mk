# CROSSINGS, outside CI
# Every block bench at every crossing of benches/blocks/corner.py, each run in its own folder with its own
# corner header (measure/crossings.py says how), one ngspice thread a run and CROSSINGS_JOBS runs at once.
# Then the figures of every log, by crossing, in build/crossings/figures.md. A run that fails or prints no
# figure shows as FAILED there, and the target fails once all runs have ended.
#
#   make crossings
#   make crossings CROSSINGS="sf_cold ss_bcs" CROSSINGS_JOBS=3
#   make crossings CROSSING_BENCHES="bias_generator core_loop"

CROSSINGS ?= sf_cold fs_hot ff_hot ss_bcs ff_wcs
CROSSING_BENCHES ?= $(sort $(basename $(notdir $(wildcard benches/blocks/*.sp))))
CROSSINGS_JOBS ?= 4
CROSSINGS_BUILD := build/crossings
# The longest benches start first, each at every crossing: sequencer_timing took 2,020 to 2,060 s of CPU a
# run and storage_array 210 s (ss_bcs) to 930 s (sf_cold), against 31 s or less for each of the others.
# With the five sequencer runs the longest part, the whole takes about 70 minutes with 3 or 4 jobs at once.
CROSSINGS_FIRST := sequencer_timing storage_array
CROSSING_ORDER = $(filter $(CROSSINGS_FIRST),$(CROSSING_BENCHES)) $(filter-out $(CROSSINGS_FIRST),$(CROSSING_BENCHES))

.PHONY: crossings

# xargs runs every pair whatever the others do; the table then judges each run by its own result file.
crossings: sequencer
	mkdir -p $(CROSSINGS_BUILD)
	printf '%s\n' $(foreach bench,$(CROSSING_ORDER),$(foreach crossing,$(CROSSINGS),'$(crossing) $(bench)')) | \
		xargs -P $(CROSSINGS_JOBS) -L 1 $(PYTHON) -m measure.crossings --root $(CROSSINGS_BUILD) run || true
	$(PYTHON) -m measure.crossings --root $(CROSSINGS_BUILD) table --crossings "$(CROSSINGS)" \
		--benches "$(CROSSING_BENCHES)" --out $(CROSSINGS_BUILD)/figures.md
