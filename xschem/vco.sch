v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=vtune}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=iref}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=band}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -300 140 0 0 {name=p8 lab=outn}
T {CONTROL} 120 -60 0 0 0.3 0.3 {}
C {vco_ctrl.sym} 300 150 0 0 {name=xctrl}
C {devices/lab_pin.sym} 200 80 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 200 100 0 0 {name=l2 lab=band}
C {devices/lab_pin.sym} 400 80 0 1 {name=l3 lab=run}
C {devices/lab_pin.sym} 400 100 0 1 {name=l4 lab=run_n}
C {devices/lab_pin.sym} 400 120 0 1 {name=l5 lab=lb_on}
C {devices/lab_pin.sym} 400 140 0 1 {name=l6 lab=lb_off}
C {devices/lab_pin.sym} 400 160 0 1 {name=l7 lab=hb_on}
C {devices/lab_pin.sym} 400 180 0 1 {name=l8 lab=hb_off}
C {devices/lab_pin.sym} 400 200 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 400 220 0 1 {name=l10 lab=vss}
T {synthesised to sky130_fd_sc_hd cells} 220 10 0 0 0.2 0.2 {}
T {CORE AND TANKS} 820 -60 0 0 0.3 0.3 {}
C {vco_core.sym} 1000 150 0 0 {name=xcore}
C {devices/lab_pin.sym} 1100 80 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 900 80 0 0 {name=l13 lab=vtune}
C {devices/lab_pin.sym} 900 100 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 900 120 0 0 {name=l15 lab=run}
C {devices/lab_pin.sym} 900 140 0 0 {name=l16 lab=run_n}
C {devices/lab_pin.sym} 900 160 0 0 {name=l17 lab=lb_on}
C {devices/lab_pin.sym} 900 180 0 0 {name=l18 lab=lb_off}
C {devices/lab_pin.sym} 900 200 0 0 {name=l19 lab=hb_on}
C {devices/lab_pin.sym} 900 220 0 0 {name=l20 lab=hb_off}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l21 lab=t1p}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l22 lab=t1n}
C {devices/lab_pin.sym} 1100 160 0 1 {name=l23 lab=t2p}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l24 lab=t2n}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l25 lab=vbn}
T {both cores, bias and varactors} 920 10 0 0 0.2 0.2 {}
C {vco_ind.sym} 1700 150 0 0 {name=xl1 l=3.75n}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l26 lab=t1p}
C {devices/lab_pin.sym} 1800 150 0 1 {name=l27 lab=t1n}
C {devices/lab_pin.sym} 1800 170 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l52 lab=vss}
T {3.75 nH differential, low band, trimmed from 3.8 nH for the load of core 1's balancing twin} 1620 60 0 0 0.2 0.2 {}
C {vco_ind.sym} 1700 450 0 0 {name=xl2 l=3.1n}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l29 lab=t2p}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l30 lab=t2n}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l53 lab=vss}
T {3.1 nH differential, output tank} 1620 360 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} 2220 -60 0 0 0.3 0.3 {}
C {vco_buffer.sym} 2400 150 0 0 {name=xbuf}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2500 140 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2300 120 0 0 {name=l34 lab=t2p}
C {devices/lab_pin.sym} 2300 140 0 0 {name=l35 lab=t2n}
C {devices/lab_pin.sym} 2500 160 0 1 {name=l36 lab=outp}
C {devices/lab_pin.sym} 2500 180 0 1 {name=l37 lab=outn}
C {devices/lab_pin.sym} 2300 160 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 2300 180 0 0 {name=l39 lab=run}
T {source followers into the divider} 2320 50 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 120 690 0 0 0.3 0.3 {}
T {The drawn core is extracted, and its tank trunks end at its edge. The output route to the divider stays an estimate.} 120 715 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 810 0 0 {name=Cwbp value=15f}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l48 lab=outp}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l49 lab=vss}
T {15f, output route} 1110 760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 810 0 0 {name=Cwbn value=15f}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 1300 840 0 0 {name=l51 lab=vss}
T {15f, output route} 1330 760 0 0 0.2 0.2 {}
