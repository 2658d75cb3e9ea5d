# N-WELL JUNCTIONS OF THE DRAWN CORE
# Magic's extraction gives n-wells no capacitance, and signoff refuses an own extraction with the kit's
# ddnwpsub junction in it (doc/notes/pair-well-junction.md). This check adds the junction to every
# n-well on a signal node, with area and perimeter from the GDS, and runs the port's slot benches on
# that netlist through a configuration that names it as the core's schematic. Each bench runs at the
# corner where its slot error is largest. In slow mode that is slow_cold with the junction, where the
# sign-off run on Magic's netlist had tt. Outside CI, about 20 minutes:
#   make wells [WELLS_FAST_CORNER=fast WELLS_SLOW_CORNER=slow_cold]
# make wells-reference runs the same benches on Magic's extraction alone, by the same route.
WELLS_BUILD := build/wells
WELLS_FAST_CORNER ?= fast
WELLS_SLOW_CORNER ?= slow_cold

.PHONY: wells wells-reference wells-netlist
wells: WELLS_CONFIG := $(WELLS_BUILD)/arkod_wells.toml
wells-reference: WELLS_CONFIG := $(WELLS_BUILD)/arkod_magic.toml

# netlists, always made again: the extraction follows the schematic as well as the drawing
wells-netlist: layout deps
	mkdir -p $(WELLS_BUILD)
	$(SIGNOFF) extract signoff/driver_core.toml driver_core
	cp build/extracted/driver_core.spice $(WELLS_BUILD)/magic.spice
	$(KLAYOUT_PYTHON) layout/wells.py netlist $(LAYOUT_BUILD)/driver_core.gds $(WELLS_BUILD)/magic.spice \
		$(WELLS_BUILD)/driver_core.spice > $(WELLS_BUILD)/wells.md
	cat $(WELLS_BUILD)/wells.md
	$(KLAYOUT_PYTHON) layout/wells.py config signoff/arkod.toml $(WELLS_BUILD)/driver_core.spice \
		$(WELLS_BUILD)/arkod_wells.toml
	$(KLAYOUT_PYTHON) layout/wells.py config signoff/arkod.toml $(WELLS_BUILD)/magic.spice \
		$(WELLS_BUILD)/arkod_magic.toml

# Both benches run at once, each in its own folder, which is emptied first so that no stale
# figure is read. A row passes only on a printed "met".
wells wells-reference: wells-netlist sequencer
	name=$$(basename $(WELLS_CONFIG) .toml); \
	for run in slot_fast:$(WELLS_FAST_CORNER) slot_slow:$(WELLS_SLOW_CORNER); do \
	  bench=$${run%:*}; corner=$${run#*:}; out=$(WELLS_BUILD)/$$name.$$bench.$$corner; rm -rf $$out; \
	  ( $(SIGNOFF) sim $(WELLS_CONFIG) $$bench --corner $$corner --out $$out > $$out.log 2>&1 ) & \
	done; wait; \
	status=0; \
	for run in slot_fast:$(WELLS_FAST_CORNER):slot_error_fast slot_slow:$(WELLS_SLOW_CORNER):slot_error_slow; do \
	  bench=$${run%%:*}; row=$${run##*:}; corner=$${run#*:}; corner=$${corner%:*}; \
	  out=$(WELLS_BUILD)/$$name.$$bench.$$corner; cat $$out.log; \
	  grep -h "Total elapsed time" $$out/spec/$$bench/$$corner/run.log || true; \
	  grep -q "^row $$row, met " $$out.log || { echo "wells: $$row not met at $$corner ($$out.log)"; status=1; }; \
	done; exit $$status
