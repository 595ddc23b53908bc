source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's rc opens a TCP port for the waveform viewer, which batch runs must not do.
set bespice_listen_port {}
