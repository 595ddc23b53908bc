v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname l=@l"
template="name=x1 l=4n"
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
L 7 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=ct dir=inout}
T {ct} 75 14 0 1 0.2 0.2 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=sub dir=inout}
T {sub} 75 34 0 1 0.2 0.2 {}
T {@symname} -75 -70 0 0 0.25 0.25 {}
T {@name} -75 55 0 0 0.25 0.25 {}
T {l=@l} -75 75 0 0 0.2 0.2 {}
