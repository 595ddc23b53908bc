yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist $::env(NETLIST)

# DRIVE
# Every output lands on analog switch gates, so the single drive cells are kept out of the mapping.
# The low power and probe cells carry extra supply pins that the SPICE netlist does not wire.
set dont_use {-dont_use *_0 -dont_use *_1 -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*}

# SYNTHESIS
read_verilog -sv rtl/vco_ctrl.sv
synth -top vco_ctrl -flatten

# MAPPING
dfflibmap -liberty $liberty
abc -liberty $liberty {*}$dont_use
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# FEEDTHROUGH BUFFERS
# An output tied straight to an input would leave a bare assign, so it gets a buffer cell instead.
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

write_verilog -noattr -noexpr $netlist
stat -liberty $liberty
