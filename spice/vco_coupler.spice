* Switched capacitive cross-coupling of core 2, one side per instance

.subckt vco_coupler d g vsw on vss params: cx=14 cy=14
xcx d sx sky130_fd_pr__cap_mim_m3_1 w={cx} l={cx} $ Cx in series with Cy sets the gate swing ratio
* band switch, open in the low band
xsw sx on sy vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ron well below the reactance of Cx
xcy sy g sky130_fd_pr__cap_mim_m3_1 w={cy} l={cy} $ set with Cx for the gate swing

* switch nodes held near 0.4 V
xrx sx vsw vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, far above the node reactance
xry sy vsw vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches the switch node on the other side
.ends vco_coupler
