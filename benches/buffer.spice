Edevo output buffer into the CML divider load
.include $ROOT/benches/cml_div_load.spice

.param fin=2.4g vppd=0.65 runlevel=1

* SUPPLIES
* The buffer and the divider have their own sources, so their currents can be read apart.
vsup vdd 0 {vdd}
vbuf vddb 0 {vdd}
vdiv vddd 0 {vdd}
vrun run 0 {runlevel*vdd}

* MIRROR REFERENCE
iiref vdd iref dc 100u
riref vdd iref 500k
xbias vdd 0 iref vbn vbf vbh vbl vsw vco_bias

* TANK 2 STAND-IN
* A differential sine on vdd through 50 ohm per leg.
vtp tp 0 dc {vdd} ac 0.5 sin({vdd} {vppd/4} {fin} 0 0 0)
vtn tn 0 dc {vdd} ac 0.5 180 sin({vdd} {vppd/4} {fin} 0 0 180)
rtp tp inp 50
rtn tn inn 50

* BUFFER AND DIVIDER LOAD
xbuf vddb 0 inp inn outp outn vbn run vco_buffer
xwp outp dp 0 wire_pi
xwn outn dn 0 wire_pi
vsense dp dps 0
xdiv vddd 0 dps dn divb cml_div_load
xdivb vdd 0 divb cml_div_bias

* Results only on the 2 ps grid, so window indices are times.
.option interp

.control
set errors = 0
set settle = 3e-9
set step = 2e-12

* INPUT CAPACITANCE
* Per side at 3 GHz, with the other leg driven in antiphase.
ac lin 1 3e9 3e9
let cin = abs(imag(i(vtp) / v(inp))) / (2 * pi * 3e9) * 1e15
set cin = "$&cin"
let cdiv = abs(imag(i(vsense) / v(dps))) / (2 * pi * 3e9) * 1e15
set cdiv = "$&cdiv"

* DRIVEN RUNS
* Each window starts after the settling time and holds whole cycles. The third run drives
* 0.7 V peaks per side on vdd, the largest tank 2 swing, for the device voltages.
save v(inp) v(inn) v(outp) v(outn) v(vddb) v(run) v(vbn) v(xbuf.sp) v(xbuf.sn) v(xbuf.kp) v(xbuf.kn) v(xbuf.xkp) v(xbuf.xkn) i(vbuf) i(vdiv)
save v(xdiv.ta) v(xdiv.tb) v(xdiv.da) v(xdiv.db) v(xdiv.dc) v(xdiv.dd)
save @m.xdiv.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdiv.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdiv.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdiv.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdiv.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdiv.xm6.msky130_fd_pr__nfet_01v8[vdsat]
set pass = 0
set stress = 0
set margin = 10
foreach freq 2.4e9 3.25e9 3.25e9
  if $pass = 2
    alterparam vppd = 2.8
  end
  alterparam fin = $freq
  reset
  let cycles = floor($freq * 2e-9)
  let tstop = $settle + cycles / $freq
  set tstop = "$&tstop"
  tran $step $tstop 0 $step

  * window on the uniform grid
  let npts = length(time)
  let first = floor($settle / $step + 0.5)
  let last = npts - 1
  if time[last] lt $tstop - $step
    echo "buffer bench: transient stopped short of $tstop s"
    let errors = $errors + 1
    set errors = "$&errors"
  end

  * gain, common mode and currents
  let vin = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2
  let ibuf = -i(vbuf)
  let idiv = -i(vdiv)
  let win_in = vin[$&first,$&last]
  let win_out = vout[$&first,$&last]
  let win_cm = vocm[$&first,$&last]
  let win_buf = ibuf[$&first,$&last]
  let win_div = idiv[$&first,$&last]
  let gain = (vecmax(win_out) - vecmin(win_out)) / (vecmax(win_in) - vecmin(win_in))
  let cm = mean(win_cm)
  let idd = mean(win_buf) * 1e3
  let tail = mean(win_div) / 2 * 1e3
  if $pass = 0
    set gain_2g4 = "$&gain"
    set cm_2g4 = "$&cm"
    set idd_2g4 = "$&idd"
    set tail_2g4 = "$&tail"
  end
  if $pass = 1
    set gain_3g25 = "$&gain"
    set cm_3g25 = "$&cm"
    set idd_3g25 = "$&idd"
  end

  * divider saturation, vds less vdsat
  let sat_m1 = v(xdiv.da) - v(xdiv.ta) - @m.xdiv.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sat_m2 = v(xdiv.db) - v(xdiv.ta) - @m.xdiv.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sat_m3 = v(xdiv.dc) - v(xdiv.tb) - @m.xdiv.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sat_m4 = v(xdiv.dd) - v(xdiv.tb) - @m.xdiv.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let sat_m5 = v(xdiv.ta) - @m.xdiv.xm5.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_m6 = v(xdiv.tb) - @m.xdiv.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  let low = $margin
  foreach name sat_m1 sat_m2 sat_m3 sat_m4 sat_m5 sat_m6
    let part = {$name}[$&first,$&last]
    let here = vecmin(part)
    let low = (low + here - abs(low - here)) / 2
  end
  set margin = "$&low"
  echo "divider saturation margin through run $pass: $margin V"

  * buffer device voltages, followers, run switches, sinks
  let fp_gs = v(inp) - v(outp)
  let fn_gs = v(inn) - v(outn)
  let fp_gd = v(inp) - v(vddb)
  let fn_gd = v(inn) - v(vddb)
  let fp_ds = v(vddb) - v(outp)
  let fn_ds = v(vddb) - v(outn)
  let sp_gs = v(run) - v(xbuf.sp)
  let sn_gs = v(run) - v(xbuf.sn)
  let sp_gd = v(run) - v(outp)
  let sn_gd = v(run) - v(outn)
  let sp_ds = v(outp) - v(xbuf.sp)
  let sn_ds = v(outn) - v(xbuf.sn)
  let kp_gs = v(vbn) - v(xbuf.kp)
  let kn_gs = v(vbn) - v(xbuf.kn)
  let kp_gd = v(vbn) - v(xbuf.sp)
  let kn_gd = v(vbn) - v(xbuf.sn)
  let kp_ds = v(xbuf.sp) - v(xbuf.kp)
  let kn_ds = v(xbuf.sn) - v(xbuf.kn)
  let wkp_gs = v(vddb)
  let wkn_gs = v(vddb)
  let wkp_gd = v(vddb) - v(xbuf.xkp)
  let wkn_gd = v(vddb) - v(xbuf.xkn)
  let wkp_ds = v(xbuf.xkp)
  let wkn_ds = v(xbuf.xkn)
  let high = $stress
  foreach name fp_gs fn_gs fp_gd fn_gd fp_ds fn_ds sp_gs sn_gs sp_gd sn_gd sp_ds sn_ds kp_gs kn_gs kp_gd kn_gd kp_ds kn_ds wkp_gs wkn_gs wkp_gd wkn_gd wkp_ds wkn_ds
    let here = vecmax(abs({$name}))
    let high = (high + here + abs(high - here)) / 2
  end
  set stress = "$&high"

  let pass = $pass + 1
  set pass = "$&pass"
end

* RUN LOW
alterparam vppd = 0.65
alterparam runlevel = 0
reset
op
let ikp = abs(@m.xbuf.xkp.msky130_fd_pr__nfet_01v8[id])
let ikn = abs(@m.xbuf.xkn.msky130_fd_pr__nfet_01v8[id])
let off = (ikp + ikn + abs(ikp - ikn)) / 2 * 1e6
let ioff = abs(i(vbuf)) * 1e6

* FIGURES
let out_cm = ($cm_2g4 + $cm_3g25 - abs($cm_2g4 - $cm_3g25)) / 2
let idd_ma = ($idd_2g4 + $idd_3g25 + abs($idd_2g4 - $idd_3g25)) / 2
if $errors = 0
  echo "buffer_gain_2g4 = $gain_2g4"
  echo "buffer_gain_3g25 = $gain_3g25"
  echo "buffer_out_cm_v = $&out_cm"
  echo "buffer_idd_ma = $&idd_ma"
  echo "div_tail_ma = $tail_2g4"
  echo "div_sat_margin_v = $margin"
  echo "buffer_stress_v = $stress"
  echo "buffer_cin_ff = $cin"
  echo "div_cin_ff = $cdiv"
  echo "buffer_off_sink_ua = $&off"
  echo "buffer_off_supply_ua = $&ioff"
else
  echo "buffer bench: $errors checks failed, no figures printed"
end
.endc
.end
