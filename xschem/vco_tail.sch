v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=tail}
C {devices/ipin.sym} -200 20 0 0 {name=p2 lab=vbn}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=en_n}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=vss}
T {GATE SWITCH} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=pass W=8 L=0.15 nf=2}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=vg}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {8/0.15. It carries no DC current, but it must pass vbn with little overdrive at ss_cold, and a narrow switch left the tail creeping up for 200 ns.} 245 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=off W=1 L=0.15}
C {devices/lab_pin.sym} 220 290 0 1 {name=l5 lab=vg}
C {devices/lab_pin.sym} 180 320 0 0 {name=l6 lab=en_n}
C {devices/lab_pin.sym} 220 350 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l8 lab=vss}
T {1/0.15, pulls the mirror gate low when off} 245 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 540 0 0 {name=cg W=10 L=10}
C {devices/lab_pin.sym} 200 510 0 0 {name=l9 lab=vg}
C {devices/lab_pin.sym} 200 570 0 0 {name=l10 lab=vss}
T {10 x 10 um, 0.2 pF filters the switched mirror gate} 230 490 0 0 0.2 0.2 {}
T {MIRROR, 100 uA PER 8/0.5 FINGER} 640 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=tail W=\{8*count\} L=0.5 nf=\{count\}}
C {devices/lab_pin.sym} 740 70 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 700 100 0 0 {name=l12 lab=vg}
C {devices/lab_pin.sym} 740 130 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 740 100 0 1 {name=l14 lab=vss}
T {count fingers of 8/0.5, the reference unit in vco_bias} 765 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 320 0 0 {name=ct W=20 L=20}
C {devices/lab_pin.sym} 720 290 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 720 350 0 0 {name=l16 lab=vss}
T {20 x 20 um, 0.8 pF shunts tail noise at 2f0} 750 270 0 0 0.2 0.2 {}
