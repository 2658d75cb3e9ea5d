# DRIVER CORE LAYOUT
# layout/driver_core.tcl draws the core from the kit's generators in Magic and writes its GDS; the
# EXTBlock layer over the resistors is added by layout/extblock.py, which needs KLayout's Python module.
LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout layout-png
layout: $(LAYOUT_BUILD)/driver_core.gds

$(LAYOUT_BUILD)/driver_core.gds: layout/driver_core.tcl layout/extblock.py
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@    # so that a script that stops early leaves no earlier GDS behind
	PYTHON_EXE=$(KLAYOUT_PYTHON) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/driver_core.tcl \
		< /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 || { tail -n 20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	test -s $@ || { echo "layout: Magic wrote no $@" >&2; exit 1; }

# The plot of the layout in doc/, made again only by hand after the layout changes.
layout-png: $(LAYOUT_BUILD)/driver_core.gds
	$(KLAYOUT_PYTHON) layout/plot.py $< doc/driver_core_layout.png
