v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
T {vdd} 75 -36 0 1 0.2 0.2 {}
L 7 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
T {vss} 75 -16 0 1 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inp dir=in}
T {inp} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=inn dir=in}
T {inn} -75 -16 0 0 0.2 0.2 {}
L 7 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
T {outp} 75 4 0 1 0.2 0.2 {}
L 7 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
T {outn} 75 24 0 1 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbn dir=in}
T {vbn} -75 4 0 0 0.2 0.2 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=run dir=in}
T {run} -75 24 0 0 0.2 0.2 {}
T {@symname} -75 -80 0 0 0.25 0.25 {}
T {@name} -75 65 0 0 0.25 0.25 {}
