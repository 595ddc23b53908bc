v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=dp}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=s}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
T {PAIR, DRAIN dp DRIVEN BY GATE gp} 120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=mp W=\{w*count\} L=0.15 nf=\{count\}}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=dp}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=gp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=vss}
T {count fingers of w per side, sized per core in vco_core} 245 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=mn W=\{w*count\} L=0.15 nf=\{count\}}
C {devices/lab_pin.sym} 220 290 0 1 {name=l5 lab=dn}
C {devices/lab_pin.sym} 180 320 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 220 350 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 220 320 0 1 {name=l8 lab=vss}
T {matches mp, one device per side for its own mismatch draw} 245 270 0 0 0.2 0.2 {}
