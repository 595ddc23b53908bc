Varactor gate node noise of array 2 at the steepest tuning point
vdd vdd 0 {vdd}
vt vtune 0 dc 0.9 ac 1
vbh vbh 0 {1.43*vdd/1.8}
vbl vbl 0 {1.0*vdd/1.8}
xvar vdd vdd vtune vbh vbl 0 vco_varactor count=26 cw=15.1 cf=7.45

.control
noise v(xvar.gph) vt dec 10 100k 10meg
setplot noise1
let f = frequency
let sv = onoise_spectrum

* The one point of the decade grid at 1 MHz
let k = 0
let n = length(f)
while k < n
  if real(f[k]) > 0.99e6
    if real(f[k]) < 1.01e6
      let v1 = real(sv[k]) * 1e9
      echo "gate_noise_1mhz_nv = $&v1"
    end
  end
  let k = k + 1
end
.endc
.end
