.subckt bench_fixture vdd vss vtune iref en band outp outn vt_set en_set band_set

* TUNING SOURCE
rvt vt_set vtune 2k

* REFERENCE CURRENT
iiref vdd iref dc 100u
riref vdd iref 500k

* LOGIC DRIVERS
* A kit buffer cell gives the pins real edges and drive.
xben en_set vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbband band_set vss vss vdd vdd band sky130_fd_sc_hd__buf_2

* OUTPUT LOAD
xwp outp dp vss wire_pi
xwn outn dn vss wire_pi
xdiv vdd vss dp dn div_bias cml_div_load
xdivb vdd vss div_bias cml_div_bias
.ends
