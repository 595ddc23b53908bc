v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=g}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=vsw}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=on}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
T {Cx, BAND SWITCH, Cy} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=cx W=\{cx\} L=\{cx\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=sx}
T {cx square, Cx in series with Cy sets the gate swing ratio} 230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=sw W=20 L=0.15}
C {devices/lab_pin.sym} 220 290 0 1 {name=l3 lab=sx}
C {devices/lab_pin.sym} 180 320 0 0 {name=l4 lab=sg}
C {devices/lab_pin.sym} 220 350 0 1 {name=l5 lab=sy}
C {devices/lab_pin.sym} 220 320 0 1 {name=l6 lab=vss}
T {20/0.15, Ron well below the reactance of Cx, and 30 um gave no more gate drive} 245 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 540 0 0 {name=cy W=\{cy\} L=\{cy\}}
C {devices/lab_pin.sym} 200 510 0 0 {name=l7 lab=sy}
C {devices/lab_pin.sym} 200 570 0 0 {name=l8 lab=g}
T {cy square, set with Cx for the gate swing} 230 490 0 0 0.2 0.2 {}
T {SWITCH GATE FEED} 120 640 0 0 0.3 0.3 {}
T {The gate is fed through 50 kohm, so the channel capacitance carries the swing onto it and the switch
stays on over the whole cycle. Tied straight to the logic output it turned off near the top of each
cycle and clipped core 2's gate drive.} 120 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=rg W=0.35 L=50}
C {devices/lab_pin.sym} 200 790 0 0 {name=l15 lab=on}
C {devices/lab_pin.sym} 200 850 0 0 {name=l16 lab=sg}
C {devices/lab_pin.sym} 180 820 0 0 {name=l17 lab=vss}
T {0.35 x 50 um, 50 kohm, far above the reactance of the gate capacitance at the carrier} 230 770 0 0 0.2 0.2 {}
T {SWITCH NODES HELD AT VSW} 640 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=rx W=0.35 L=50}
C {devices/lab_pin.sym} 720 130 0 0 {name=l9 lab=sx}
C {devices/lab_pin.sym} 720 70 0 0 {name=l10 lab=vsw}
C {devices/lab_pin.sym} 700 100 0 0 {name=l11 lab=vss}
T {0.35 x 50 um, 50 kohm, far above the node reactance} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 320 0 0 {name=ry W=0.35 L=50}
C {devices/lab_pin.sym} 720 350 0 0 {name=l12 lab=sy}
C {devices/lab_pin.sym} 720 290 0 0 {name=l13 lab=vsw}
C {devices/lab_pin.sym} 700 320 0 0 {name=l14 lab=vss}
T {matches rx} 750 270 0 0 0.2 0.2 {}
