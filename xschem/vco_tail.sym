v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname count=@count dummies=@dummies"
template="name=x1 count=30 dummies=9"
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
B 5 97.5 -22.5 102.5 -17.5 {name=tail dir=inout}
T {tail} 75 -26 0 1 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vb dir=in}
T {vb} -75 -26 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
T {en} -75 -6 0 0 0.2 0.2 {}
L 7 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {vss} 75 -6 0 1 0.2 0.2 {}
T {@symname} -75 -70 0 0 0.25 0.25 {}
T {@name} -75 55 0 0 0.25 0.25 {}
T {count=@count dummies=@dummies} -75 75 0 0 0.2 0.2 {}
