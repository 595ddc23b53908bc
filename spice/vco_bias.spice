* Mirror reference and resistor bias ladder

.subckt vco_bias vdd vss iref vbn vg2 vbh vbl vsw
* REFERENCE
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of every tail and sink mirror
* gate filter, 10 kohm with 0.8 pF
xrf iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=9.1 $ 10 kohm
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* LADDER
* About 20 uA from vdd. It has no enable, so the varactor gates are settled before start-up.
xr1 vdd vbh vss sky130_fd_pr__res_high_po w=0.35 l=6.5 $ 7.5 kohm, vbh at 1.65 V
xr2 vbh vg2 vss sky130_fd_pr__res_high_po w=0.35 l=9.07 $ 10 kohm, vg2 at 1.45 V
xr3 vg2 vbl vss sky130_fd_pr__res_high_po w=0.35 l=11.6 $ 12.5 kohm, vbl at 1.2 V
xr4 vbl vsw vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40 kohm
xr5 vsw vss vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm, vsw at 0.4 V

* DECOUPLING
* 0.8 pF on each ladder tap
xcbh vbh vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcg2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsw vsw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends vco_bias
