Edevo small-signal loop gain of each core at the bottom of its band
.include $ROOT/benches/cml_div_load.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/vco_core.spice
.include $ROOT/build/xschem/vco.spice

.param bandsel=0 off=0

* VARACTOR LOSS ESTIMATE
* The kit's nfet_01v8 has no gate or channel resistance, so each array's loss is added here as a
* parallel resistor across its tank. A 5/0.5 um finger with poly contacted at both ends has about
* 40 ohm of gate (48 ohm/sq x 10 sq / 12) and 40 to 80 ohm of channel (R/12 in strong inversion),
* taken as 120 ohm in series with 24 fF at vtune 0.2 V. Each group's branch is Cs (four cw squares
* at 2 fF/um2) in series with count fingers, so G = (w Cser)^2 Rfinger/count per group and side.
.param rfinger=120 cfinger=24f cmim=2f
* The array sizes below must equal xvar1 and xvar2 in vco_core (tests/test_bench_sizes.py).
.param count1=58 cw1=22.5 count2=26 cw2=15.1
.param cs1={4*cw1*cw1*cmim} cv1={count1*cfinger} cser1={cs1*cv1/(cs1+cv1)}
.param cs2={4*cw2*cw2*cmim} cv2={count2*cfinger} cser2={cs2*cv2/(cs2+cv2)}
.param w1={6.2831853*2.25e9} w2={6.2831853*2.9e9}
.param g1={2*(w1*cser1)**2*rfinger/count1} g2={2*(w2*cser2)**2*rfinger/count2}
rvar1 xdut.t1p xdut.t1n {2/g1}
rvar2 xdut.t2p xdut.t2n {2/g2}

* SUPPLIES
vsup vdd 0 {vdd}
vmacro vddm 0 {vdd}

* MACRO AND SURROUNDINGS
xdut vddm 0 vtune iref en band outp outn vco
xfix vdd 0 vtune iref en band outp outn vt_set en_set band_set bench_fixture
vvt vt_set 0 0.2
ven en_set 0 {vdd}
vband band_set 0 {bandsel*vdd}

* TAILS OFF
* One ohm on the reference turns every tail off while the switches keep their state, so the
* passive tank loss is measured with the same network.
rkill iref 0 {off > 0.5 ? 1 : 1e12}

* PROBE CURRENT
iprobe1 xdut.t1n xdut.t1p dc 0 ac {1 - bandsel}
iprobe2 xdut.t2n xdut.t2p dc 0 ac {bandsel}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach band 0 1
  foreach state 0 1
    alterparam bandsel=$band
    alterparam off=$state
    reset
    ac lin 1201 1.2g 4.8g
    if $band = 0
      let zr = real(v(xdut.t1p) - v(xdut.t1n))
      let zi = imag(v(xdut.t1p) - v(xdut.t1n))
    else
      let zr = real(v(xdut.t2p) - v(xdut.t2n))
      let zi = imag(v(xdut.t2p) - v(xdut.t2n))
    end
    let f = real(frequency)
    wrdata loop_{$band}_{$state}.txt f zr zi
    destroy all
  end
end
.endc
.end
