PYTHON ?= python3
SIGNOFF ?= signoff
PACKAGES := numpy pytest matplotlib

# Every recipe runs the Python of a virtual environment made from $(PYTHON), which also sees that
# Python's own packages, so a system Python that refuses packages serves as well as any other. It goes
# first on the path, so the benches' python3 is the same one. It is made again when PYTHON changes.
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python3
VENV_STAMP := $(VENV)/made-from
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps build frame test pytest signoff stimulus block clean

all: build

include mk/sequencer.mk
include mk/mismatch.mk
include mk/crossings.mk
include mk/layout.mk
include mk/model.mk
include mk/wells.mk
include mk/flow.mk

# BUILD
build: sequencer layout
	$(VENV_PYTHON) benches/stimulus.py --check

stimulus: deps
	$(VENV_PYTHON) benches/stimulus.py

# PYTHON PACKAGES
deps: $(VENV_STAMP)

ifneq ($(shell cat $(VENV_STAMP) 2>/dev/null),$(PYTHON) $(PACKAGES))
.PHONY: $(VENV_STAMP)
endif
$(VENV_STAMP):
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	echo "$(PYTHON) $(PACKAGES)" > $@

# MAIN JOB
# A random frame written and read on transistors at the typical corner.
frame: deps build
	$(SIGNOFF) sim signoff/arkod.toml frame_fast --corner tt
	$(VENV_PYTHON) -m measure.plot_frame build/signoff/arkod.sim.frame_fast/spec/frame_fast/tt build/frame_fast_tt.png

# TESTS
pytest: deps
	$(VENV_PYTHON) -m pytest -q tests

# The configurations run side by side, each with its own log, which is printed whole when all are done.
# The drawn core's configuration takes one core beside the port's eight, so that the machine is not
# shared by sixteen simulations at once in the first quarter hour.
JOBS_driver_core := 1
signoff: build
	mkdir -p build/logs
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in driver_core) jobs="-j $(JOBS_driver_core)";; *) jobs="";; esac; \
	  ( signoff run $$config $$jobs > build/logs/$$name.signoff.log 2>&1; echo $$? > build/logs/$$name.signoff.rc ) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.signoff.log; \
	  [ "$$(cat build/logs/$$name.signoff.rc)" = 0 ] || status=1; \
	done; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest signoff

# BLOCK BENCHES
# One block bench at one corner or crossing, outside CI: make block BENCH=shifter_select CORNER=fs_hot
BENCH ?= shifter_select
CORNER ?= tt
block: sequencer
	$(VENV_PYTHON) benches/blocks/corner.py $(CORNER)
	cd build/blocks && SPICE_USERINIT_DIR=$$PWD ngspice -b ../../benches/blocks/$(BENCH).sp > $(BENCH).$(CORNER).log 2>&1; \
	status=$$?; grep -E "^[A-Za-z_0-9]+ *= " $(BENCH).$(CORNER).log; exit $$status

clean:
	rm -rf build
