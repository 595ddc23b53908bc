Varactor array 2 quality factor against vtune, with the estimated finger resistance
* The kit's nfet_01v8 has no gate or channel resistance, so the estimate (120 ohm per 5/0.5 um
* finger) is added in series. p and n are driven together, so the four groups of the array are in
* parallel and the fixed capacitor across the tank carries nothing.
.param vt=0.2 rfinger=120 count=26

vdd vdd 0 {vdd}
vt vtune 0 {vt}
vbh vbh 0 {1.43*vdd/1.8}
vbl vbl 0 {1.0*vdd/1.8}
vac drive vdd dc 0 ac 1
rs drive node {rfinger/count/4}
xvar node node vtune vbh vbl 0 vco_varactor count=26 cw=15.1 cf=7.45

.control
set wr_singlescale
foreach v 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
  alterparam vt=$v
  reset
  ac lin 1 2.7g 2.7g
  let z = v(drive) / (-i(vac))
  let c = -1 / (2 * pi * 2.7e9 * imag(z)) * 1e12
  let q = -imag(z) / real(z)
  echo "vq $v $&c $&q"
  destroy all
end
.endc
.end
