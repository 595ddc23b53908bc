* Edevo top level: core, inductors, buffer, control logic and estimated wire loads
.subckt vco vdd vss vtune iref en band outp outn

* CONTROL
xctrl en band run run_n lb_on lb_off hb_on hb_off vdd vss vco_ctrl

* CORE AND TANKS
xcore vdd vss vtune iref run run_n lb_on lb_off hb_on hb_off t1p t1n t2p t2n vbn vco_core
xl1 t1p t1n vdd vco_ind l=4n
xl2 t2p t2n vdd vco_ind l=3n

* OUTPUT BUFFER
xbuf vdd vss t2p t2n outp outn vbn run vco_buffer

* WIRE ESTIMATES
* Tank routes to the inductors on metal 4, about 150 um each way until the core is drawn.
cw1p t1p vss 25f
cw1n t1n vss 25f
cw2p t2p vss 30f
cw2n t2n vss 30f
cwbp outp vss 15f
cwbn outn vss 15f
.ends
