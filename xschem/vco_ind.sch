v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=n}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=ct}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=sub}
T {LUMPED TANK INDUCTOR, Q = 10 AT 3 GHz PER HALF} 120 -60 0 0 0.3 0.3 {}
T {Ideal L and R because the inductor is a model outside the drawn core.} 120 -35 0 0 0.2 0.2 {}
C {devices/ind.sym} 200 100 0 0 {name=L1 value=\{l/2\}}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=a}
T {half from p to the centre tap} 230 50 0 0 0.2 0.2 {}
C {devices/res.sym} 200 320 0 0 {name=R1 value=\{6.2831853*3e9*(l/2)/10\}}
C {devices/lab_pin.sym} 200 290 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 200 350 0 0 {name=l4 lab=ct}
T {series R for Q = 10 at 3 GHz} 230 270 0 0 0.2 0.2 {}
C {devices/ind.sym} 720 100 0 0 {name=L2 value=\{l/2\}}
C {devices/lab_pin.sym} 720 70 0 0 {name=l5 lab=ct}
C {devices/lab_pin.sym} 720 130 0 0 {name=l6 lab=b}
T {half from the centre tap to n} 750 50 0 0 0.2 0.2 {}
C {devices/res.sym} 720 320 0 0 {name=R2 value=\{6.2831853*3e9*(l/2)/10\}}
C {devices/lab_pin.sym} 720 290 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 720 350 0 0 {name=l8 lab=n}
T {series R for Q = 10 at 3 GHz} 750 270 0 0 0.2 0.2 {}
T {WINDING CAPACITANCE} 1160 -60 0 0 0.3 0.3 {}
T {Scaled linearly in inductance between the kit's spiral models sky130_fd_pr__ind_03_90 (1.521 nH, 53.8 fF per port, 8.3 fF across)} 1160 -35 0 0 0.2 0.2 {}
T {and sky130_fd_pr__ind_05_125 (5.79 nH, 357 fF per port, 103.1 fF across): 159 and 41 fF at 3 nH, 230 and 63 fF at 4 nH.} 1160 -15 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 100 0 0 {name=C1 value=\{53.8f+(l-1.521n)*71.02e-6\}}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l9 lab=p}
C {devices/lab_pin.sym} 1240 130 0 0 {name=l10 lab=sub}
T {p to substrate} 1270 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 100 0 0 {name=C2 value=\{53.8f+(l-1.521n)*71.02e-6\}}
C {devices/lab_pin.sym} 1500 70 0 0 {name=l11 lab=n}
C {devices/lab_pin.sym} 1500 130 0 0 {name=l12 lab=sub}
T {n to substrate} 1530 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 100 0 0 {name=C3 value=\{8.337f+(l-1.521n)*22.20e-6\}}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l13 lab=p}
C {devices/lab_pin.sym} 1760 130 0 0 {name=l14 lab=n}
T {across the winding} 1790 50 0 0 0.2 0.2 {}
