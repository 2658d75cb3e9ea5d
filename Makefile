PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build frame test pytest signoff stimulus crossings clean

all: build

include mk/sequencer.mk

# BUILD
build: sequencer
	$(PYTHON) benches/stimulus.py --check

stimulus:
	$(PYTHON) benches/stimulus.py

# MAIN JOB
# A random frame written and read on transistors at the typical corner.
frame: build
	$(SIGNOFF) sim signoff/arkod.toml frame_fast --corner tt
	$(PYTHON) -m measure.plot_frame build/signoff/arkod.sim.frame_fast/spec/frame_fast/tt build/frame_fast_tt.png

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
