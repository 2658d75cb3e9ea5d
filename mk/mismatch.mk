# MISMATCH, outside CI
# Each target runs one bench over mismatch samples at tt with signoff, then measure/mismatch.py reads the
# figures of every sample from the run folders and writes its summary beside them, in build/mismatch/.
#
# Seeds: signoff gives sample k (from 1) the ngspice seed MISMATCH_SEED * 10000 + k. With MISMATCH_SEED = 0
# the offset run draws seeds 1 to 100, of which 1 to 30 are the draw of the offset_sigma row in CI.
# The summary names the seed of each sample as read from the deck that signoff wrote.
#
#   make offset100                             100 samples of the offset bench
#   make mismatch_frame                        10 samples of a random frame in fast mode
#   make mismatch_frame FRAME_SAMPLES=2        the shortest run that signoff allows (2 samples)
#
# A signoff exit status other than 0 (a failed run, or a row missed) is passed on after the summary.

MISMATCH_BUILD := build/mismatch
MISMATCH_SEED ?= 0
MISMATCH_JOBS ?= 4
OFFSET_SAMPLES ?= 100
FRAME_SAMPLES ?= 10

.PHONY: offset100 mismatch_frame

# The offset bench runs 47 to 69 s a sample on one core, two runs at once (doc/notes/static-benches-cpu.md).
offset100: deps
	mkdir -p $(MISMATCH_BUILD)
	$(SIGNOFF) sim signoff/arkod.toml offset --corner tt --samples $(OFFSET_SAMPLES) --seed $(MISMATCH_SEED) \
		-j $(MISMATCH_JOBS) --out $(MISMATCH_BUILD)/offset100; \
	status=$$?; \
	$(VENV_PYTHON) -m measure.mismatch offset $(MISMATCH_BUILD)/offset100 --samples $(OFFSET_SAMPLES) \
		--out $(MISMATCH_BUILD)/offset100.txt || status=1; \
	exit $$status

# The frame bench has no row with samples, so --samples gives it a row of its own with that many samples,
# while its rows function_fast and supply_fast still run once without mismatch: FRAME_SAMPLES + 1 runs
# of 21 to 28 minutes each on one core. signoff takes no fewer than 2 samples.
mismatch_frame: build
	mkdir -p $(MISMATCH_BUILD)
	$(SIGNOFF) sim signoff/arkod.toml frame_fast --corner tt --samples $(FRAME_SAMPLES) --seed $(MISMATCH_SEED) \
		-j $(MISMATCH_JOBS) --out $(MISMATCH_BUILD)/frame_fast; \
	status=$$?; \
	$(VENV_PYTHON) -m measure.mismatch frame $(MISMATCH_BUILD)/frame_fast --samples $(FRAME_SAMPLES) \
		--out $(MISMATCH_BUILD)/frame_fast.txt || status=1; \
	exit $$status
