v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=en dir=in}
T {en} -75 -76 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=band dir=in}
T {band} -75 -56 0 0 0.2 0.2 {}
L 7 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=run dir=out}
T {run} 75 -76 0 1 0.2 0.2 {}
L 7 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=run_n dir=out}
T {run_n} 75 -56 0 1 0.2 0.2 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=lb_on dir=out}
T {lb_on} 75 -36 0 1 0.2 0.2 {}
L 7 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=lb_off dir=out}
T {lb_off} 75 -16 0 1 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=hb_on dir=out}
T {hb_on} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=hb_off dir=out}
T {hb_off} 75 24 0 1 0.2 0.2 {}
L 7 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vdd dir=inout}
T {vdd} 75 44 0 1 0.2 0.2 {}
L 7 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=vss dir=inout}
T {vss} 75 64 0 1 0.2 0.2 {}
T {@symname} -75 -120 0 0 0.25 0.25 {}
T {@name} -75 105 0 0 0.25 0.25 {}
