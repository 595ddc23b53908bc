Edevo output swing at the weakest point of each band, for the mismatch samples
.include $ROOT/benches/cml_div_load.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/vco_core.spice
.include $ROOT/build/xschem/vco.spice

.param bandsel=0

* SUPPLIES
vsup vdd 0 {vdd}
vmacro vddm 0 {vdd}

* MACRO AND SURROUNDINGS
* Both bands give their smallest output at the bottom of the tuning range.
xdut vddm 0 vtune iref en band outp outn vco
xfix vdd 0 vtune iref en band outp outn vt_set en_set band_set bench_fixture
vvt vt_set 0 0.2
ven en_set 0 {vdd}
vband band_set 0 {bandsel*vdd}

* START-UP NOISE
* Thermal noise of each tank, 9 pA/rtHz white up to 50 GHz, as a seeded random current.
inoise1 xdut.t1p xdut.t1n dc 0 trrandom(2 10p 0 2u 0)
inoise2 xdut.t2p xdut.t2n dc 0 trrandom(2 10p 0 2u 0)

* SAVED NODES
.save v(outp) v(outn) v(xdut.t1p) v(xdut.t1n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach band 0 1
  alterparam bandsel=$band
  reset
  tran 2p 80n 66n 2p
  wrdata match_{$band}_0.2.txt all
  destroy all
end
rusage totalcputime
.endc
.end
