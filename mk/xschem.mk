# SCHEMATIC NETLISTS

XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEM_FLAGS := -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

# Every project symbol is spice_primitive, so a netlist holds its own cell alone, as the
# hand-written files do, and a deck includes the netlist of each cell that it uses.
.PHONY: xschem
xschem: $(XSCHEM_NETLISTS)

# xschem can exit 1 without a netlist when $HOME has no .xschem folder, as in CI.
# A label even one unit off a pin leaves that pin on an automatic netN without an
# error, and a netlist without .ends was cut off, so both fail the build.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc scripts/xschem_params.py
	@mkdir -p build/xschem "$$HOME/.xschem"
	@rm -f $@
	xschem $(XSCHEM_FLAGS) -o build/xschem $< > build/xschem/$*.log 2>&1 \
		|| { cat build/xschem/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "$@: no .ends, netlist cut off"; rm -f $@; exit 1; }
	@! grep -nE '\bnet[0-9]+\b' $@ || { echo "$@: automatic net names, a label is off its pin"; rm -f $@; exit 1; }
	python3 scripts/xschem_params.py xschem/$*.sym $@ || { rm -f $@; exit 1; }
