PYTHON ?= python3
SIGNOFF ?= signoff
PACKAGES := numpy pytest matplotlib

# Where the running Python refuses packages (an externally managed one), deps makes a virtual
# environment here. It goes first on the path, so the benches' python3 finds the same packages.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps build frame test pytest signoff stimulus block clean

all: build

include mk/sequencer.mk
include mk/mismatch.mk
include mk/crossings.mk

# BUILD
build: sequencer
	$(PYTHON) benches/stimulus.py --check

stimulus:
	$(PYTHON) benches/stimulus.py

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES) || \
	  { $(PYTHON) -m venv $(VENV) && $(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(PACKAGES); }

# MAIN JOB
# A random frame written and read on transistors at the typical corner.
frame: deps build
	$(SIGNOFF) sim signoff/arkod.toml frame_fast --corner tt
	$(PYTHON) -m measure.plot_frame build/signoff/arkod.sim.frame_fast/spec/frame_fast/tt build/frame_fast_tt.png

# TESTS
pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

# BLOCK BENCHES
# One block bench at one corner or crossing, outside CI: make block BENCH=shifter_select CORNER=fs_hot
BENCH ?= shifter_select
CORNER ?= tt
block: sequencer
	$(PYTHON) benches/blocks/corner.py $(CORNER)
	cd build/blocks && SPICE_USERINIT_DIR=$$PWD ngspice -b ../../benches/blocks/$(BENCH).sp > $(BENCH).$(CORNER).log 2>&1; \
	status=$$?; grep -E "^[A-Za-z_0-9]+ *= " $(BENCH).$(CORNER).log; exit $$status

clean:
	rm -rf build
