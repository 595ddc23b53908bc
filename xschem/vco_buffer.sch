v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 40 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 60 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -200 100 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -200 140 0 0 {name=p8 lab=run}
T {FOLLOWERS} 120 -90 0 0 0.3 0.3 {}
T {Each follower sits in its own isolated p-well (deep n-well on vdd) with its body on its source.} 120 -65 0 0 0.2 0.2 {}
T {With the body on vss the body effect pulls the output common mode to about 0.90 V at ss_cold.} 120 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=fp W=80 L=0.15 nf=16}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 220 130 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 220 100 0 1 {name=l4 lab=outp}
T {16 fingers of 5/0.15, low threshold for the output common mode} 245 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 100 0 0 {name=fn W=80 L=0.15 nf=16}
C {devices/lab_pin.sym} 740 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 700 100 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 740 130 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 740 100 0 1 {name=l8 lab=outn}
T {matches fp} 765 50 0 0 0.2 0.2 {}
T {ISOLATED WELLS} 120 250 0 0 0.3 0.3 {}
T {A fixed capacitor, because the kit's pw2dn diode stops the transient (timestep too small).} 120 275 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 340 0 0 {name=Cwp value=45f}
C {devices/lab_pin.sym} 200 310 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 200 370 0 0 {name=l10 lab=vdd}
T {12 x 9 um p-well to deep n-well at 0.65 V reverse bias} 230 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 340 0 0 {name=Cwn value=45f}
C {devices/lab_pin.sym} 720 310 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 720 370 0 0 {name=l12 lab=vdd}
T {matches Cwp} 750 290 0 0 0.2 0.2 {}
T {RUN SWITCHES ABOVE THE SINKS} 1160 -90 0 0 0.3 0.3 {}
T {The sinks keep their source networks always on and track the core mirror.} 1160 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=sp W=10 L=0.15 nf=2}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l14 lab=run}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l15 lab=sp}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l16 lab=vss}
T {2 fingers of 5/0.15, wide so the drop leaves the sink in saturation} 1285 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=sn W=10 L=0.15 nf=2}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l18 lab=run}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l19 lab=sn}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l20 lab=vss}
T {matches sp} 1805 50 0 0 0.2 0.2 {}
T {SINKS} 1160 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 320 0 0 {name=kp W=48 L=0.5 nf=6}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l21 lab=sp}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l23 lab=kp}
C {devices/lab_pin.sym} 1260 320 0 1 {name=l24 lab=vss}
T {six 8/0.5 units of the core reference, 0.6 mA} 1285 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 320 0 0 {name=kn W=48 L=0.5 nf=6}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l25 lab=sn}
C {devices/lab_pin.sym} 1740 320 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1780 350 0 1 {name=l27 lab=kn}
C {devices/lab_pin.sym} 1780 320 0 1 {name=l28 lab=vss}
T {matches kp} 1805 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 540 0 0 {name=rkp W=0.35 L=3 mult=6}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l29 lab=kp}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l30 lab=xkp}
C {devices/lab_pin.sym} 1240 540 0 0 {name=l31 lab=vss}
T {six of the reference's 4 kohm units, as it is degenerated} 1285 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1780 540 0 0 {name=rkn W=0.35 L=3 mult=6}
C {devices/lab_pin.sym} 1780 510 0 0 {name=l32 lab=kn}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l33 lab=xkn}
C {devices/lab_pin.sym} 1760 540 0 0 {name=l34 lab=vss}
T {matches rkp} 1805 490 0 0 0.2 0.2 {}
T {SOURCE SWITCHES} 1160 680 0 0 0.3 0.3 {}
T {Always on, as the reference's, so that each sink unit sees the reference's source network and keeps its ratio.} 1160 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=wkp W=12 L=0.15 nf=6}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l40 lab=xkp}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l43 lab=vss}
T {six of the reference's 2/0.15 switch units} 1285 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 800 0 0 {name=wkn W=12 L=0.15 nf=6}
C {devices/lab_pin.sym} 1780 770 0 1 {name=l44 lab=xkn}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l47 lab=vss}
T {matches wkp} 1805 750 0 0 0.2 0.2 {}
