# DRAWN CORE

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

ifndef XSCHEM_NETLISTS
include mk/xschem.mk
endif

.PHONY: layout extracted layout-png
layout: build/layout/vco_core.gds build/layout/vco_core_flat.spice
extracted: build/extracted/vco_core_merged.spice

# Magic carries on past a Tcl error in batch, so a stale GDS is removed first and an
# error in the log fails the build.
build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@! grep -E '^Error|error while|invalid command|no such variable' build/layout/magic.log \
		|| { rm -f $@; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# The schematic that LVS compares: vco_core with its cells' parameters evaluated
build/layout/vco_core_flat.spice: scripts/flatten_core.py edevo/netlist.py $(XSCHEM_NETLISTS)
	@mkdir -p build/layout
	python3 scripts/flatten_core.py vco_core --netlists build/xschem -o $@

# Magic's netlist has one device a finger; the merged one simulates several times faster.
# signoff extract fails when the layout does not match, so the layout fault's build stops at layout.
build/extracted/vco_core_merged.spice: build/layout/vco_core.gds build/layout/vco_core_flat.spice \
		scripts/merge_fingers.py signoff/vco_core.toml
	signoff extract -D extracted= --out build/layout/extract signoff/vco_core.toml vco_core
	python3 scripts/merge_fingers.py build/extracted/vco_core.spice -o $@

layout-png: build/layout/vco_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py build/layout/vco_core.gds -o doc/vco_core_layout.png
