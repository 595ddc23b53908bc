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

* START-UP KICK AND NOISE
* A 2 mA, 0.2 ns differential pulse into each tank starts the point, as in the tune bench.
ikick1 xdut.t1p xdut.t1n pwl(0 0 10p 2m 210p 2m 220p 0)
ikick2 xdut.t2p xdut.t2n pwl(0 0 10p 2m 210p 2m 220p 0)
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
  * A 4 ps largest step keeps frequency within 0.1% of 2 ps steps, and the
  * 14 ns stored from 16 ns on hold a settled tone (Bench notes, Tuning points).
  tran 4p 30n 16n 4p
  wrdata match_{$band}_0.2.txt all
  destroy all
end
rusage totalcputime
.endc
.end
