* Inversion-mode varactor array for one tank, two gate-bias groups per side

.subckt vco_varactor p n vtune vbh vbl vss params: count=40 cw=36 cf=15
* HIGH-BIAS GROUP
xcph p gph sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ Cs keeps most of the tank swing on the varactor
xcnh n gnh sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ matches the p side
* 1 Mohm keeps the bias noise out of the tuning curve
xrph gph vbh vss sky130_fd_pr__res_high_po w=0.35 l=1004
xrnh gnh vbh vss sky130_fd_pr__res_high_po w=0.35 l=1004 $ 1 Mohm bias feed
* short channel keeps the inversion-layer Q high
xvph vtune gph vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={count} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 um2 unit
xvnh vtune gnh vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={count} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the p side

* LOW-BIAS GROUP
xcpl p gpl sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ Cs keeps most of the tank swing on the varactor
xcnl n gnl sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw} $ matches the p side
xrpl gpl vbl vss sky130_fd_pr__res_high_po w=0.35 l=1004 $ 1 Mohm bias feed
xrnl gnl vbl vss sky130_fd_pr__res_high_po w=0.35 l=1004 $ matches the p side
xvpl vtune gpl vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={count} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same unit as the high group
xvnl vtune gnl vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m={count} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the p side

* FIXED PART
xcf p n sky130_fd_pr__cap_mim_m3_1 w={cf} l={cf} $ sets the tuning ratio of the band
.ends vco_varactor
