v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname count=@count cw=@cw cf=@cf"
template="name=x1 count=40 cw=36 cf=15"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 7 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=p dir=inout}
T {p} 75 -26 0 1 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=n dir=inout}
T {n} 75 -6 0 1 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vtune dir=in}
T {vtune} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbh dir=in}
T {vbh} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbl dir=in}
T {vbl} -75 14 0 0 0.2 0.2 {}
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -75 -70 0 0 0.25 0.25 {}
T {@name} -75 55 0 0 0.25 0.25 {}
T {count=@count cw=@cw cf=@cf} -75 75 0 0 0.2 0.2 {}
