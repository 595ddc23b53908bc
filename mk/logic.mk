# CONTROL LOGIC

PDK_ROOT ?= /opt/pdk
SC_HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: build/spice/vco_ctrl.spice

# ABC can stall when its scratch path is long, so the synthesis runs with a short TMPDIR.
build/vco_ctrl.v: rtl/vco_ctrl.sv synth/vco_ctrl.tcl
	@mkdir -p build
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) NETLIST=$@ yosys -q -l build/vco_ctrl.yosys.log -c synth/vco_ctrl.tcl

build/spice/vco_ctrl.spice: build/vco_ctrl.v scripts/verilog_to_spice.py
	@mkdir -p build/spice
	python3 scripts/verilog_to_spice.py --cells $(SC_HD_SPICE) --top vco_ctrl -o $@ $<
