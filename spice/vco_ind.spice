* Lumped centre-tapped tank inductor, Q of 10 at 3 GHz per half, no coupling between halves
.subckt vco_ind p n ct l=4n
lhp p mp {l/2}
rhp mp ct {2*3.14159265*3e9*(l/2)/10}
lhn ct mn {l/2}
rhn mn n {2*3.14159265*3e9*(l/2)/10}
.ends
