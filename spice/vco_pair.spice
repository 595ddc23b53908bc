* Cross-coupled NMOS pair, gates brought out so core 2 can drive them through capacitors

.subckt vco_pair dp dn gp gn s vss params: w=4 count=6
* drain dp driven by gate gp
xmp dp gp s vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 m={count} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
xmn dn gn s vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 m={count} ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)} $ matches the p side
.ends vco_pair
