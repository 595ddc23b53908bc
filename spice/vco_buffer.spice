.subckt vco_buffer vdd vss inp inn outp outn vbn run

* FOLLOWERS
* Each follower sits in its own isolated p-well (deep n-well on vdd) with its body on its source.
* With the body on vss the body effect pulls the output common mode to about 0.90 V at ss_cold.
xfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xfn vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* ISOLATED WELLS
* Junction of each 12 x 9 um p-well to the deep n-well, estimated at 0.65 V reverse bias.
* It is a fixed capacitor because the kit's pw2dn diode stops the transient (timestep too small).
cwp outp vdd 45f
cwn outn vdd 45f

* RUN SWITCHES
* The switches sit above the sinks so that the sink sources stay on vss and track the core mirror.
xsp outp run sp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsn outn run sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* SINKS
xkp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ six 8/0.5 units, 0.6 mA
xkn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ six 8/0.5 units, 0.6 mA
.ends vco_buffer
