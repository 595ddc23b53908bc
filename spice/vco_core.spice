* Dual-band switched decoupled-core VCO core, tanks outside

.subckt vco_core vdd vss vtune iref run run_n lb_on lb_off hb_on hb_off t1p t1n t2p t2n vbn
* BIAS
xbias vdd vss iref vbn vg2 vbh vbl vsw vco_bias $ ladder at about 20 uA

* CORE 1, LOW BAND
xpair1 t1p t1n t1n t1p s1 vss vco_pair w=4 count=6 $ 24 um per side switches the 3 mA tail fully
xtail1 s1 vbn lb_on lb_off vss vco_tail count=30 $ 3.0 mA
xvar1 t1p t1n vtune vbh vbl vss vco_varactor count=46 cw=40 cf=15 $ Cs three times the varactor, 2.22 to 2.86 GHz on 4 nH

* CORE 2, BOTH BANDS
xpair2 t2p t2n g2p g2n s2 vss vco_pair w=4 count=12 $ 48 um per side keeps the tail out of triode at 3.5 mA
xtail2 s2 vbn run run_n vss vco_tail count=25 $ 2.5 mA keeps the high-band swing under the device limit
xtail2b s2 vbn lb_on lb_off vss vco_tail count=10 $ 1.0 mA more for gain in the low band
xvar2 t2p t2n vtune vbh vbl vss vco_varactor count=35 cw=35 cf=13.2 $ Cs three times the varactor, 2.76 to 3.50 GHz on 3 nH
xrg2p g2p vg2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm gate feed
xrg2n g2n vg2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches the p side
xcouplep t2n g2p vsw hb_on vss vco_coupler cx=18 cy=18 $ 0.65 pF each, gate swing half the drain swing
xcouplen t2p g2n vsw hb_on vss vco_coupler cx=18 cy=18 $ matches the p side
xbandsw t2p t2n lb_on vss vco_band_switch cw=18 $ 0.65 pF per side, tank 2 near the low band

* CORE COUPLING
* t1p drives the gate of the t2p device, so tank 2 follows tank 1 inverted
xccp t1p g2p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, gate drive three quarters of tank 1's swing
xccn t1n g2n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matches the p side
.ends vco_core
