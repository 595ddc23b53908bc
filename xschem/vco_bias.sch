v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -200 60 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=vbh}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=vbl}
C {devices/opin.sym} -200 140 0 0 {name=p8 lab=vsw}
T {REFERENCE} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=ref W=8 L=0.5}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {8/0.5, unit of every tail and sink mirror} 245 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=rf W=0.35 L=0.85}
C {devices/lab_pin.sym} 200 350 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 200 290 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 180 320 0 0 {name=l7 lab=vss}
T {0.35 x 0.85 um, 2 kohm. With the tail gates on it the filter still corners near 25 MHz, and they charge in a few ns after en.} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 540 0 0 {name=cf W=20 L=20}
C {devices/lab_pin.sym} 200 510 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 200 570 0 0 {name=l9 lab=vss}
T {20 x 20 um, 0.8 pF} 230 490 0 0 0.2 0.2 {}
T {LADDER, ABOUT 20 uA AND NO ENABLE} 640 -60 0 0 0.3 0.3 {}
T {The ladder stays on so the varactor gates are settled before start-up.} 640 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=r1 W=0.35 L=17}
C {devices/lab_pin.sym} 720 130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 720 70 0 0 {name=l11 lab=vbh}
C {devices/lab_pin.sym} 700 100 0 0 {name=l12 lab=vss}
T {0.35 x 17 um, 17.5 kohm, vbh at 1.43 V} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 540 0 0 {name=r3 W=0.35 L=21.1}
C {devices/lab_pin.sym} 720 570 0 0 {name=l16 lab=vbh}
C {devices/lab_pin.sym} 720 510 0 0 {name=l17 lab=vbl}
C {devices/lab_pin.sym} 700 540 0 0 {name=l18 lab=vss}
T {0.35 x 21.1 um, 21.5 kohm, vbl at 1.05 V} 750 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 760 0 0 {name=r4 W=0.35 L=18.7}
C {devices/lab_pin.sym} 720 790 0 0 {name=l19 lab=vbl}
C {devices/lab_pin.sym} 720 730 0 0 {name=l20 lab=vsw}
C {devices/lab_pin.sym} 700 760 0 0 {name=l21 lab=vss}
T {0.35 x 18.7 um, 19 kohm} 750 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 980 0 0 {name=r5 W=0.35 L=30.5}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l22 lab=vsw}
C {devices/lab_pin.sym} 720 950 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 700 980 0 0 {name=l24 lab=vss}
T {0.35 x 31 um, 32 kohm, vsw at 0.65 V} 750 930 0 0 0.2 0.2 {}
T {DECOUPLING, 0.8 pF PER TAP} 1160 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 100 0 0 {name=cbh W=20 L=20}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l25 lab=vbh}
C {devices/lab_pin.sym} 1240 130 0 0 {name=l26 lab=vss}
T {20 x 20 um, 0.8 pF} 1270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 540 0 0 {name=cbl W=20 L=20}
C {devices/lab_pin.sym} 1240 510 0 0 {name=l29 lab=vbl}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l30 lab=vss}
T {20 x 20 um, 0.8 pF} 1270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 760 0 0 {name=csw W=20 L=20}
C {devices/lab_pin.sym} 1240 730 0 0 {name=l31 lab=vsw}
C {devices/lab_pin.sym} 1240 790 0 0 {name=l32 lab=vss}
T {20 x 20 um, 0.8 pF} 1270 710 0 0 0.2 0.2 {}
