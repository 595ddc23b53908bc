v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=tail}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
T {MIRROR, 100 uA PER 8/0.5 FINGER} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=tail W=\{8*count\} L=0.5 nf=\{count\}}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=vb}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {count fingers of 8/0.5, the reference unit in vco_bias} 245 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 320 0 0 {name=rs W=0.35 L=3 mult=\{count\}}
C {devices/lab_pin.sym} 200 290 0 0 {name=l5 lab=s}
C {devices/lab_pin.sym} 200 350 0 0 {name=l6 lab=x}
C {devices/lab_pin.sym} 180 320 0 0 {name=l7 lab=vss}
T {4 kohm a finger, gm Rs near 3.5, so the tail's own flicker noise falls about 13 dB at 0.4 V of headroom} 230 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=sw W=\{2*count\} L=0.15 nf=\{count\}}
C {devices/lab_pin.sym} 220 510 0 1 {name=l8 lab=x}
C {devices/lab_pin.sym} 180 540 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 220 570 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 220 540 0 1 {name=l11 lab=vss}
T {2/0.15 a finger, matched by the reference's own switch} 245 490 0 0 0.2 0.2 {}
T {The gate stays on the filtered bias and the switch opens the source, because a gate switch would pull the filter down at every enable.} 245 600 0 0 0.2 0.2 {}
T {CHARGE BALANCE} 640 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=balance W=\{8*dummies\} L=0.5 nf=\{dummies\}}
C {devices/lab_pin.sym} 740 70 0 1 {name=l12 lab=en}
C {devices/lab_pin.sym} 700 100 0 0 {name=l13 lab=vb}
C {devices/lab_pin.sym} 740 130 0 1 {name=l14 lab=en}
C {devices/lab_pin.sym} 740 100 0 1 {name=l15 lab=vss}
T {about 0.3 of the tail's gate area, channel on en, so its channel charge returns to vb as the tail's channel forms. A tail copy with its drain held at 1.0 V settled within 0.3% with it and 0.7% without.} 765 50 0 0 0.2 0.2 {}
T {2F0 FILTER} 640 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 320 0 0 {name=ct W=20 L=20}
C {devices/lab_pin.sym} 720 290 0 0 {name=l16 lab=tail}
C {devices/lab_pin.sym} 720 350 0 0 {name=l17 lab=vss}
T {20 x 20 um, 0.8 pF shunts tail noise at 2f0} 750 270 0 0 0.2 0.2 {}
