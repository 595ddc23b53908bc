v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=n}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=ct}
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
