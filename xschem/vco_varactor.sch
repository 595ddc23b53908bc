v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=vbh}
C {devices/ipin.sym} -200 80 0 0 {name=p5 lab=vbl}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
T {HIGH-BIAS GROUP} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=cph1 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=cph2 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=cph3 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=cph4 W=\{cw\} L=\{cw\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 300 70 0 0 {name=l101 lab=p}
C {devices/lab_pin.sym} 400 70 0 0 {name=l102 lab=p}
C {devices/lab_pin.sym} 500 70 0 0 {name=l103 lab=p}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=gph}
C {devices/lab_pin.sym} 300 130 0 0 {name=l104 lab=gph}
C {devices/lab_pin.sym} 400 130 0 0 {name=l105 lab=gph}
C {devices/lab_pin.sym} 500 130 0 0 {name=l106 lab=gph}
T {four cw squares, Cs keeps most of the tank swing on the varactor} 230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=rph W=0.35 L=1004}
C {devices/lab_pin.sym} 200 350 0 0 {name=l3 lab=gph}
C {devices/lab_pin.sym} 200 290 0 0 {name=l4 lab=vbh}
C {devices/lab_pin.sym} 180 320 0 0 {name=l5 lab=vss}
T {0.35 x 1004 um, 1 Mohm keeps bias noise out of the tuning curve} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=vph W=\{5*count\} L=0.5 nf=\{count\}}
C {devices/lab_pin.sym} 220 510 0 1 {name=l6 lab=vtune}
C {devices/lab_pin.sym} 180 540 0 0 {name=l7 lab=gph}
C {devices/lab_pin.sym} 220 570 0 1 {name=l8 lab=vtune}
C {devices/lab_pin.sym} 220 540 0 1 {name=l9 lab=vss}
T {count fingers of 5/0.5 (2.5 um2), short channel keeps the inversion-layer Q high} 245 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 100 0 0 {name=cnh1 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 100 0 0 {name=cnh2 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=cnh3 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 100 0 0 {name=cnh4 W=\{cw\} L=\{cw\}}
C {devices/lab_pin.sym} 720 70 0 0 {name=l10 lab=n}
C {devices/lab_pin.sym} 820 70 0 0 {name=l107 lab=n}
C {devices/lab_pin.sym} 920 70 0 0 {name=l108 lab=n}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l109 lab=n}
C {devices/lab_pin.sym} 720 130 0 0 {name=l11 lab=gnh}
C {devices/lab_pin.sym} 820 130 0 0 {name=l110 lab=gnh}
C {devices/lab_pin.sym} 920 130 0 0 {name=l111 lab=gnh}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l112 lab=gnh}
T {matches the p side} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 320 0 0 {name=rnh W=0.35 L=1004}
C {devices/lab_pin.sym} 720 350 0 0 {name=l12 lab=gnh}
C {devices/lab_pin.sym} 720 290 0 0 {name=l13 lab=vbh}
C {devices/lab_pin.sym} 700 320 0 0 {name=l14 lab=vss}
T {matches the p side} 750 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 540 0 0 {name=vnh W=\{5*count\} L=0.5 nf=\{count\}}
C {devices/lab_pin.sym} 740 510 0 1 {name=l15 lab=vtune}
C {devices/lab_pin.sym} 700 540 0 0 {name=l16 lab=gnh}
C {devices/lab_pin.sym} 740 570 0 1 {name=l17 lab=vtune}
C {devices/lab_pin.sym} 740 540 0 1 {name=l18 lab=vss}
T {matches the p side} 765 490 0 0 0.2 0.2 {}
T {LOW-BIAS GROUP} 1160 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 100 0 0 {name=cpl1 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 100 0 0 {name=cpl2 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 100 0 0 {name=cpl3 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 100 0 0 {name=cpl4 W=\{cw\} L=\{cw\}}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l19 lab=p}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l113 lab=p}
C {devices/lab_pin.sym} 1440 70 0 0 {name=l114 lab=p}
C {devices/lab_pin.sym} 1540 70 0 0 {name=l115 lab=p}
C {devices/lab_pin.sym} 1240 130 0 0 {name=l20 lab=gpl}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l116 lab=gpl}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l117 lab=gpl}
C {devices/lab_pin.sym} 1540 130 0 0 {name=l118 lab=gpl}
T {four cw squares, Cs keeps most of the tank swing on the varactor} 1270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 320 0 0 {name=rpl W=0.35 L=1004}
C {devices/lab_pin.sym} 1240 350 0 0 {name=l21 lab=gpl}
C {devices/lab_pin.sym} 1240 290 0 0 {name=l22 lab=vbl}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l23 lab=vss}
T {0.35 x 1004 um, 1 Mohm keeps bias noise out of the tuning curve} 1270 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 540 0 0 {name=vpl W=\{5*count\} L=0.5 nf=\{count\}}
C {devices/lab_pin.sym} 1260 510 0 1 {name=l24 lab=vtune}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l25 lab=gpl}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l26 lab=vtune}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l27 lab=vss}
T {count fingers of 5/0.5 (2.5 um2), short channel keeps the inversion-layer Q high} 1285 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 100 0 0 {name=cnl1 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 100 0 0 {name=cnl2 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 100 0 0 {name=cnl3 W=\{cw\} L=\{cw\}}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 100 0 0 {name=cnl4 W=\{cw\} L=\{cw\}}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l28 lab=n}
C {devices/lab_pin.sym} 1860 70 0 0 {name=l119 lab=n}
C {devices/lab_pin.sym} 1960 70 0 0 {name=l120 lab=n}
C {devices/lab_pin.sym} 2060 70 0 0 {name=l121 lab=n}
C {devices/lab_pin.sym} 1760 130 0 0 {name=l29 lab=gnl}
C {devices/lab_pin.sym} 1860 130 0 0 {name=l122 lab=gnl}
C {devices/lab_pin.sym} 1960 130 0 0 {name=l123 lab=gnl}
C {devices/lab_pin.sym} 2060 130 0 0 {name=l124 lab=gnl}
T {matches the p side} 1790 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 320 0 0 {name=rnl W=0.35 L=1004}
C {devices/lab_pin.sym} 1760 350 0 0 {name=l30 lab=gnl}
C {devices/lab_pin.sym} 1760 290 0 0 {name=l31 lab=vbl}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l32 lab=vss}
T {matches the p side} 1790 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 540 0 0 {name=vnl W=\{5*count\} L=0.5 nf=\{count\}}
C {devices/lab_pin.sym} 1780 510 0 1 {name=l33 lab=vtune}
C {devices/lab_pin.sym} 1740 540 0 0 {name=l34 lab=gnl}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l35 lab=vtune}
C {devices/lab_pin.sym} 1780 540 0 1 {name=l36 lab=vss}
T {matches the p side} 1805 490 0 0 0.2 0.2 {}
T {FIXED PART} 2200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 100 0 0 {name=cf W=\{cf\} L=\{cf\}}
C {devices/lab_pin.sym} 2280 70 0 0 {name=l37 lab=p}
C {devices/lab_pin.sym} 2280 130 0 0 {name=l38 lab=n}
T {cf square across the tank, sets the tuning ratio of the band} 2310 50 0 0 0.2 0.2 {}
