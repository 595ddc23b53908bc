* Tank 2 band capacitors switched to vss in the low band

.subckt vco_band_switch p n on vss params: cw=13
xcp p sp sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ pulls tank 2 to about 10% above the low-band signal
xcn n sn sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ matches the p side
* Wide, so the drain barely swings under a gate held at vdd
xsp sp on vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsn sn on vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the p side
.ends vco_band_switch
