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
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=run}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=run_n}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=lb_on}
C {devices/ipin.sym} -300 140 0 0 {name=p8 lab=lb_off}
C {devices/ipin.sym} -300 160 0 0 {name=p9 lab=hb_on}
C {devices/ipin.sym} -300 180 0 0 {name=p10 lab=hb_off}
C {devices/iopin.sym} -300 200 0 0 {name=p11 lab=t1p}
C {devices/iopin.sym} -300 220 0 0 {name=p12 lab=t1n}
C {devices/iopin.sym} -300 240 0 0 {name=p13 lab=t2p}
C {devices/iopin.sym} -300 260 0 0 {name=p14 lab=t2n}
C {devices/opin.sym} -300 280 0 0 {name=p15 lab=vbn}
T {BIAS} 120 -60 0 0 0.3 0.3 {}
C {vco_bias.sym} 300 150 0 0 {name=xbias}
C {devices/lab_pin.sym} 400 90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 400 110 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 200 90 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 400 130 0 1 {name=l4 lab=vbn}
C {devices/lab_pin.sym} 400 150 0 1 {name=l5 lab=vbf}
C {devices/lab_pin.sym} 400 170 0 1 {name=l6 lab=vbh}
C {devices/lab_pin.sym} 400 190 0 1 {name=l7 lab=vbl}
C {devices/lab_pin.sym} 400 210 0 1 {name=l8 lab=vsw}
T {ladder at about 20 uA} 220 20 0 0 0.2 0.2 {}
T {CORE 1, LOW BAND} 820 -60 0 0 0.3 0.3 {}
C {vco_pair.sym} 1000 150 0 0 {name=xpair1 w=4 count=16}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l9 lab=t1p}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l10 lab=t1n}
C {devices/lab_pin.sym} 900 120 0 0 {name=l11 lab=t1n}
C {devices/lab_pin.sym} 900 140 0 0 {name=l12 lab=t1p}
C {devices/lab_pin.sym} 1100 160 0 1 {name=l13 lab=s1}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l14 lab=vss}
T {64 um per side, loop gain of 2 at the bottom of the low band at hot corners} 920 50 0 0 0.2 0.2 {}
C {vco_tail.sym} 1000 450 0 0 {name=xtail1 count=30 dummies=9}
C {devices/lab_pin.sym} 1100 430 0 1 {name=l15 lab=s1}
C {devices/lab_pin.sym} 900 430 0 0 {name=l16 lab=vbf}
C {devices/lab_pin.sym} 900 450 0 0 {name=l17 lab=lb_on}
C {devices/lab_pin.sym} 1100 450 0 1 {name=l19 lab=vss}
T {3.0 mA, 30 units of 100 uA, 9 balance fingers} 920 360 0 0 0.2 0.2 {}
C {vco_varactor.sym} 1000 750 0 0 {name=xvar1 count=58 cw=22.5 cf=2}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l20 lab=t1p}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l21 lab=t1n}
C {devices/lab_pin.sym} 900 730 0 0 {name=l22 lab=vtune}
C {devices/lab_pin.sym} 900 750 0 0 {name=l23 lab=vbh}
C {devices/lab_pin.sym} 900 770 0 0 {name=l24 lab=vbl}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l25 lab=vss}
T {58 fingers a group, Cs four 22.5 um squares, 2.28 to 3.03 GHz on 3.8 nH (extracted, tt)} 920 660 0 0 0.2 0.2 {}
T {CORE 2, BOTH BANDS} 1520 -60 0 0 0.3 0.3 {}
C {vco_pair.sym} 1700 150 0 0 {name=xpair2 w=4 count=16}
C {devices/lab_pin.sym} 1800 120 0 1 {name=l26 lab=t2p}
C {devices/lab_pin.sym} 1800 140 0 1 {name=l27 lab=t2n}
C {devices/lab_pin.sym} 1600 120 0 0 {name=l28 lab=g2p}
C {devices/lab_pin.sym} 1600 140 0 0 {name=l29 lab=g2n}
C {devices/lab_pin.sym} 1800 160 0 1 {name=l30 lab=s2}
C {devices/lab_pin.sym} 1800 180 0 1 {name=l31 lab=vss}
T {64 um per side, gm for a loop gain of 2 without lowering the divider ratio much} 1620 50 0 0 0.2 0.2 {}
C {vco_tail.sym} 1700 450 0 0 {name=xtail2 count=40 dummies=12}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l32 lab=s2}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l33 lab=vbf}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l34 lab=run}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l36 lab=vss}
T {4.0 mA, loop gain of 2 at the bottom of the high band, drain-source peak under 1.92 V, 12 balance fingers} 1620 360 0 0 0.2 0.2 {}
C {vco_tail.sym} 1700 750 0 0 {name=xtail2b count=5 dummies=2}
C {devices/lab_pin.sym} 1800 730 0 1 {name=l37 lab=s2}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l38 lab=vbf}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l39 lab=lb_on}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l41 lab=vss}
T {0.5 mA more for gain in the low band, 2 balance fingers} 1620 660 0 0 0.2 0.2 {}
C {vco_varactor.sym} 1700 1050 0 0 {name=xvar2 count=26 cw=15.1 cf=7.45}
C {devices/lab_pin.sym} 1800 1030 0 1 {name=l42 lab=t2p}
C {devices/lab_pin.sym} 1800 1050 0 1 {name=l43 lab=t2n}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l44 lab=vtune}
C {devices/lab_pin.sym} 1600 1050 0 0 {name=l45 lab=vbh}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l46 lab=vbl}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l47 lab=vss}
T {26 fingers a group, Cs four 15.1 um squares, 2.92 to 3.44 GHz on 3.1 nH (extracted, tt)} 1620 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 150 0 0 {name=rg2p W=0.35 L=25}
C {devices/lab_pin.sym} 2300 180 0 0 {name=l48 lab=g2p}
C {devices/lab_pin.sym} 2300 120 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l50 lab=vss}
T {0.35 x 25 um, 25 kohm gate feed from vdd, which keeps the pair out of triode and its source high} 2330 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2550 150 0 0 {name=rg2n W=0.35 L=25}
C {devices/lab_pin.sym} 2550 180 0 0 {name=l51 lab=g2n}
C {devices/lab_pin.sym} 2550 120 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2530 150 0 0 {name=l53 lab=vss}
T {matches the p side} 2580 100 0 0 0.2 0.2 {}
C {vco_coupler.sym} 2400 450 0 0 {name=xcouplep cx=30 cy=30}
C {devices/lab_pin.sym} 2500 430 0 1 {name=l54 lab=t2n}
C {devices/lab_pin.sym} 2500 450 0 1 {name=l55 lab=g2p}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l56 lab=vsw}
C {devices/lab_pin.sym} 2300 450 0 0 {name=l57 lab=hb_on}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l58 lab=vss}
T {1.8 pF each, gate swing about 0.85 of the drain swing} 2320 360 0 0 0.2 0.2 {}
C {vco_coupler.sym} 2400 750 0 0 {name=xcouplen cx=30 cy=30}
C {devices/lab_pin.sym} 2500 730 0 1 {name=l59 lab=t2p}
C {devices/lab_pin.sym} 2500 750 0 1 {name=l60 lab=g2n}
C {devices/lab_pin.sym} 2300 730 0 0 {name=l61 lab=vsw}
C {devices/lab_pin.sym} 2300 750 0 0 {name=l62 lab=hb_on}
C {devices/lab_pin.sym} 2500 770 0 1 {name=l63 lab=vss}
T {matches the p side} 2320 660 0 0 0.2 0.2 {}
C {vco_band_switch.sym} 3100 150 0 0 {name=xbandsw cw=18}
C {devices/lab_pin.sym} 3200 130 0 1 {name=l64 lab=t2p}
C {devices/lab_pin.sym} 3200 150 0 1 {name=l65 lab=t2n}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l66 lab=lb_on}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3000 150 0 0 {name=l67b lab=vsw}
T {0.65 pF per side, tank 2 near the low band} 3020 60 0 0 0.2 0.2 {}
T {CORE COUPLING} 2920 390 0 0 0.3 0.3 {}
T {t1p drives the gate of the t2p device, so tank 2 follows tank 1 inverted.} 2920 415 0 0 0.2 0.2 {}
C {vco_coupler.sym} 3100 560 0 0 {name=xccp cx=17 cy=17}
C {devices/lab_pin.sym} 3200 540 0 1 {name=l68 lab=t1p}
C {devices/lab_pin.sym} 3200 560 0 1 {name=l69 lab=g2p}
C {devices/lab_pin.sym} 3000 540 0 0 {name=l70 lab=vsw}
C {devices/lab_pin.sym} 3000 560 0 0 {name=l71 lab=lb_on}
C {devices/lab_pin.sym} 3200 580 0 1 {name=l72 lab=vss}
T {0.29 pF in series, open in the high band so that core 2 gates see no tank 1 load} 3020 460 0 0 0.2 0.2 {}
C {vco_coupler.sym} 3100 760 0 0 {name=xccn cx=17 cy=17}
C {devices/lab_pin.sym} 3200 740 0 1 {name=l90 lab=t1n}
C {devices/lab_pin.sym} 3200 760 0 1 {name=l91 lab=g2n}
C {devices/lab_pin.sym} 3000 740 0 0 {name=l92 lab=vsw}
C {devices/lab_pin.sym} 3000 760 0 0 {name=l93 lab=lb_on}
C {devices/lab_pin.sym} 3200 780 0 1 {name=l94 lab=vss}
T {matches the p side} 3020 680 0 0 0.2 0.2 {}
T {TUNING LINE DECOUPLING} 120 960 0 0 0.3 0.3 {}
T {The varactors pump vtune at twice the tank frequency, and the source behind the pin is about 2 kohm.} 120 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1080 0 0 {name=cvt1 W=25 L=25}
C {devices/lab_pin.sym} 200 1050 0 0 {name=l80 lab=vtune}
C {devices/lab_pin.sym} 200 1110 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1080 0 0 {name=cvt2 W=25 L=25}
C {devices/lab_pin.sym} 350 1050 0 0 {name=l82 lab=vtune}
C {devices/lab_pin.sym} 350 1110 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1080 0 0 {name=cvt3 W=25 L=25}
C {devices/lab_pin.sym} 500 1050 0 0 {name=l84 lab=vtune}
C {devices/lab_pin.sym} 500 1110 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1080 0 0 {name=cvt4 W=25 L=25}
C {devices/lab_pin.sym} 650 1050 0 0 {name=l86 lab=vtune}
C {devices/lab_pin.sym} 650 1110 0 0 {name=l87 lab=vss}
T {sixteen 25 um squares, 20 pF, at most 15 mVpp of ripple at 2f} 230 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1080 0 0 {name=cvt5 W=25 L=25}
C {devices/lab_pin.sym} 800 1050 0 0 {name=l208 lab=vtune}
C {devices/lab_pin.sym} 800 1110 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 1080 0 0 {name=cvt6 W=25 L=25}
C {devices/lab_pin.sym} 950 1050 0 0 {name=l210 lab=vtune}
C {devices/lab_pin.sym} 950 1110 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1080 0 0 {name=cvt7 W=25 L=25}
C {devices/lab_pin.sym} 1100 1050 0 0 {name=l212 lab=vtune}
C {devices/lab_pin.sym} 1100 1110 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 1080 0 0 {name=cvt8 W=25 L=25}
C {devices/lab_pin.sym} 1250 1050 0 0 {name=l214 lab=vtune}
C {devices/lab_pin.sym} 1250 1110 0 0 {name=l215 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1280 0 0 {name=cvt9 W=25 L=25}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l216 lab=vtune}
C {devices/lab_pin.sym} 200 1310 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1280 0 0 {name=cvt10 W=25 L=25}
C {devices/lab_pin.sym} 350 1250 0 0 {name=l218 lab=vtune}
C {devices/lab_pin.sym} 350 1310 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1280 0 0 {name=cvt11 W=25 L=25}
C {devices/lab_pin.sym} 500 1250 0 0 {name=l220 lab=vtune}
C {devices/lab_pin.sym} 500 1310 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 1280 0 0 {name=cvt12 W=25 L=25}
C {devices/lab_pin.sym} 650 1250 0 0 {name=l222 lab=vtune}
C {devices/lab_pin.sym} 650 1310 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1280 0 0 {name=cvt13 W=25 L=25}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l224 lab=vtune}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l225 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 1280 0 0 {name=cvt14 W=25 L=25}
C {devices/lab_pin.sym} 950 1250 0 0 {name=l226 lab=vtune}
C {devices/lab_pin.sym} 950 1310 0 0 {name=l227 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1280 0 0 {name=cvt15 W=25 L=25}
C {devices/lab_pin.sym} 1100 1250 0 0 {name=l228 lab=vtune}
C {devices/lab_pin.sym} 1100 1310 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 1280 0 0 {name=cvt16 W=25 L=25}
C {devices/lab_pin.sym} 1250 1250 0 0 {name=l230 lab=vtune}
C {devices/lab_pin.sym} 1250 1310 0 0 {name=l231 lab=vss}
