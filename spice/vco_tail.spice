* Switched tail current source mirrored from vbn

.subckt vco_tail tail vbn en en_n vss params: count=30
* gate switch passes vbn when enabled
xpass vbn en vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current
xoff vg en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gate low when off
xcg vg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF filters the switched mirror gate

* mirror device, 100 uA per 8 um unit
xtail tail vg vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m={count} ad=2.32 as=2.32 pd=16.58 ps=16.58
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF shunts tail noise at 2f0
.ends vco_tail
