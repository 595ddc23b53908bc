v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=on}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=vsw}
C {devices/iopin.sym} -200 80 0 0 {name=p4 lab=vss}
T {Csw, SWITCHED ACROSS TANK 2 IN THE LOW BAND} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=cp W=\{cw\} L=\{cw\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=sp}
T {cw square, pulls tank 2 to about 10% above the low-band signal} 230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=sw W=80 L=0.15 nf=4}
C {devices/lab_pin.sym} 220 290 0 1 {name=l3 lab=sp}
C {devices/lab_pin.sym} 180 320 0 0 {name=l4 lab=on}
C {devices/lab_pin.sym} 220 350 0 1 {name=l5 lab=sn}
C {devices/lab_pin.sym} 220 320 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=rp W=0.35 L=50}
C {devices/lab_pin.sym} 400 170 0 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} 400 230 0 0 {name=l14 lab=vsw}
C {devices/lab_pin.sym} 380 200 0 0 {name=l15 lab=vss}
T {50 kohm to vsw sets both plates near 0.4 V, off the junctions} 430 180 0 0 0.2 0.2 {}
T {80/0.15 in 4 fingers across the two plates, so each side sees half its Ron} 245 270 0 0 0.2 0.2 {}
T {The channel sits at vsw, not vss, so the gate at vdd sees about 1.5 V.} 245 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=cn W=\{cw\} L=\{cw\}}
C {devices/lab_pin.sym} 720 70 0 0 {name=l7 lab=n}
C {devices/lab_pin.sym} 720 130 0 0 {name=l8 lab=sn}
T {matches the p side} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 920 200 0 0 {name=rn W=0.35 L=50}
C {devices/lab_pin.sym} 920 170 0 0 {name=l16 lab=sn}
C {devices/lab_pin.sym} 920 230 0 0 {name=l17 lab=vsw}
C {devices/lab_pin.sym} 900 200 0 0 {name=l18 lab=vss}
T {matches the p side} 950 180 0 0 0.2 0.2 {}
