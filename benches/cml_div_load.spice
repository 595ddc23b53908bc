* CML DIVIDER CLOCK INPUT
.subckt cml_div_load vdd vss inp inn vbias

* first clock pair
xm1 da inp ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 db inn ta vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm5 ta vbias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ nine 8/0.5 units

* second clock pair, legs swapped
xm3 dc inn tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm4 dd inp tb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm6 tb vbias vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ nine 8/0.5 units

* drain loads, 800 ohm at tt
xra vdd da vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrb vdd db vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrc vdd dc vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrd vdd dd vss sky130_fd_pr__res_high_po w=1.41 l=2.27
.ends cml_div_load

* DIVIDER BIAS
* The reference stands in for the divider's own bias block, so it holds its current at every corner.
* Each tail runs about 45 uA per unit to keep its saturation voltage low. The tails sit near 0.2 V
* against the diode's 0.76 V, so the 9:2 ratio and 97 uA give 0.40 mA per tail at tt.
.subckt cml_div_bias vdd vss vbias
iref vdd vbias dc 97u
rref vdd vbias 500k
xref vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two 8/0.5 units
.ends cml_div_bias

* ROUTE TO THE DIVIDER
* Wire estimate of one output leg, kept as ideal R and C.
.subckt wire_pi a b vss
r1 a b 30
c1 a vss 30f
c2 b vss 30f
.ends wire_pi
