* CML DIVIDER CLOCK INPUT
.subckt cml_div_load vdd vss inp inn vbias

* first clock pair
* Low-threshold pairs keep the tails in saturation at the buffer's 0.99 V common mode at ss_cold.
xm1 da inp ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 db inn ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm5 ta vbias vss vss sky130_fd_pr__nfet_01v8 w=576 l=2 nf=18 ad=83.52 as=92.8 pd=581.2 ps=645.8 $ eighteen 32/2 units

* second clock pair, legs swapped
xm3 dc inn tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm4 dd inp tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm6 tb vbias vss vss sky130_fd_pr__nfet_01v8 w=576 l=2 nf=18 ad=83.52 as=92.8 pd=581.2 ps=645.8 $ eighteen 32/2 units

* drain loads, 800 ohm at tt
xra vdd da vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrb vdd db vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrc vdd dc vss sky130_fd_pr__res_high_po w=1.41 l=2.27
xrd vdd dd vss sky130_fd_pr__res_high_po w=1.41 l=2.27
.ends cml_div_load

* DIVIDER BIAS
* The reference stands in for the divider's own bias block, so it holds its current at every corner.
* The tails sit between about 0.13 V (ss_cold) and 0.58 V (ff_hot), so their current follows their
* drain voltage. Units 2 um long keep that spread near 4% each way, and 89 uA on the 18:4 ratio
* gives 0.40 mA per tail at tt.
.subckt cml_div_bias vdd vss vbias
iref vdd vbias dc 89u
rref vdd vbias 500k
xref vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=4 ad=18.56 as=27.84 pd=129.2 ps=193.7 $ four 32/2 units
.ends cml_div_bias

* ROUTE TO THE DIVIDER
* Wire estimate of one output leg, kept as ideal R and C.
.subckt wire_pi a b vss
r1 a b 30
c1 a vss 30f
c2 b vss 30f
.ends wire_pi
