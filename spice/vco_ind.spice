* Lumped centre-tapped tank inductor, Q = 10 at 3 GHz per half

.subckt vco_ind p n ct params: l=4n
* half from p to the centre tap
l1 p a {l/2}
r1 a ct {6.2831853*3e9*(l/2)/10}

* half from the centre tap to n
l2 ct b {l/2}
r2 b n {6.2831853*3e9*(l/2)/10}
.ends vco_ind
