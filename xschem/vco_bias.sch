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
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=vbf}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=vbh}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=vbl}
C {devices/opin.sym} -200 140 0 0 {name=p8 lab=vsw}
T {REFERENCE} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=ref W=8 L=0.5}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=sr}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {8/0.5, unit of every tail and sink mirror} 245 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=rr W=0.35 L=3}
C {devices/lab_pin.sym} 200 290 0 0 {name=l33 lab=sr}
C {devices/lab_pin.sym} 200 350 0 0 {name=l34 lab=xr}
C {devices/lab_pin.sym} 180 320 0 0 {name=l35 lab=vss}
T {the tails' 4 kohm unit} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=swr W=2 L=0.15}
C {devices/lab_pin.sym} 220 510 0 1 {name=l36 lab=xr}
C {devices/lab_pin.sym} 180 540 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 220 570 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 220 540 0 1 {name=l39 lab=vss}
T {2/0.15, always on, the tails' switch unit} 245 490 0 0 0.2 0.2 {}
T {TAIL BIAS FILTER} 120 700 0 0 0.3 0.3 {}
T {Corner near 2 kHz with the gate capacitor. The tails keep their gates on vbf and switch their sources, so enable does not pull it.} 120 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 820 0 0 {name=rt W=0.35 L=1004}
C {devices/lab_pin.sym} 200 790 0 0 {name=l40 lab=iref}
C {devices/lab_pin.sym} 200 850 0 0 {name=l41 lab=vbf}
C {devices/lab_pin.sym} 180 820 0 0 {name=l42 lab=vss}
T {0.35 x 1004 um, 1 Mohm} 230 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1040 0 0 {name=cvbf W=25 L=25 MF=16}
C {devices/lab_pin.sym} 200 1010 0 0 {name=l43 lab=vbf}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l44 lab=vss}
T {sixteen 25 um squares, 20 pF} 230 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1040 0 0 {name=cmos W=1800 L=4 nf=90}
C {devices/lab_pin.sym} 520 1010 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l46 lab=vbf}
C {devices/lab_pin.sym} 520 1070 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l48 lab=vss}
T {1800/4 as a gate capacitor, 60 pF under the MIM rows. The tails' switching still kicks vbf by a few mV through their drains and controls, so the filter holds 80 pF in all.} 545 990 0 0 0.2 0.2 {}
T {BUFFER BIAS} 120 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 1320 0 0 {name=rf W=0.35 L=0.85}
C {devices/lab_pin.sym} 200 1350 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 200 1290 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l7 lab=vss}
T {0.35 x 0.85 um, 2 kohm} 230 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1540 0 0 {name=cf W=20 L=20}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l9 lab=vss}
T {20 x 20 um, 0.8 pF} 230 1490 0 0 0.2 0.2 {}
T {LADDER, ABOUT 15 uA AND NO ENABLE} 640 -60 0 0 0.3 0.3 {}
T {The ladder stays on so the varactor gates are settled before start-up. Its resistors are 1.3 times the lengths that drew 20 uA, so the current with en low stays under 20 uA at ff_hot.} 640 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 100 0 0 {name=r1 W=0.35 L=22.1}
C {devices/lab_pin.sym} 720 130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 720 70 0 0 {name=l11 lab=vbh}
C {devices/lab_pin.sym} 700 100 0 0 {name=l12 lab=vss}
T {0.35 x 22.1 um, about 23 kohm, vbh at 1.45 V} 750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 540 0 0 {name=r3 W=0.35 L=27.4}
C {devices/lab_pin.sym} 720 570 0 0 {name=l16 lab=vbh}
C {devices/lab_pin.sym} 720 510 0 0 {name=l17 lab=vbl}
C {devices/lab_pin.sym} 700 540 0 0 {name=l18 lab=vss}
T {0.35 x 27.4 um, about 28 kohm, vbl at 1.01 V} 750 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 760 0 0 {name=r4 W=0.35 L=24.3}
C {devices/lab_pin.sym} 720 790 0 0 {name=l19 lab=vbl}
C {devices/lab_pin.sym} 720 730 0 0 {name=l20 lab=vsw}
C {devices/lab_pin.sym} 700 760 0 0 {name=l21 lab=vss}
T {0.35 x 24.3 um, about 25 kohm} 750 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 980 0 0 {name=r5 W=0.35 L=39.7}
C {devices/lab_pin.sym} 720 1010 0 0 {name=l22 lab=vsw}
C {devices/lab_pin.sym} 720 950 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 700 980 0 0 {name=l24 lab=vss}
T {0.35 x 39.7 um, about 40 kohm, vsw at 0.62 V} 750 930 0 0 0.2 0.2 {}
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
