Edevo start-up from the en edge, each band at vtune 0.2 and 1.6 V
.include $ROOT/benches/cml_div_load.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/vco_core.spice
.include $ROOT/build/xschem/vco.spice

.param vt=0.2 bandsel=0

* SUPPLIES
vsup vdd 0 {vdd}
vmacro vddm 0 {vdd}

* MACRO AND SURROUNDINGS
xdut vddm 0 vtune iref en band outp outn vco
xfix vdd 0 vtune iref en band outp outn vt_set en_set band_set bench_fixture
vvt vt_set 0 {vt}
vband band_set 0 {bandsel*vdd}

* ENABLE
* en starts low, so the operating point has the bias ladder and varactor gates settled.
ven en_set 0 pwl(0 0 2n 0 2.2n {vdd})

* START-UP NOISE
* Thermal noise of each tank, 9 pA/rtHz white up to 50 GHz, as a seeded random current.
inoise1 xdut.t1p xdut.t1n dc 0 trrandom(2 10p 0 2u 0)
inoise2 xdut.t2p xdut.t2n dc 0 trrandom(2 10p 0 2u 0)

* SAVED NODES
.save v(vdd) v(en) v(outp) v(outn) v(xdut.t1p) v(xdut.t1n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 200 ns leaves two 20 ns tail windows after a t90 of up to about 150 ns.
foreach band 0 1
  foreach vtune 0.2 1.6
    alterparam bandsel=$band
    alterparam vt=$vtune
    reset
    * 4 ps steps read t90 up to 1.6% short of 2 ps steps (bench notes, start-up and mode steps)
    tran 4p 200n 0 4p
    wrdata startup_{$band}_{$vtune}.txt all
    destroy all
  end
end
rusage totalcputime
.endc
.end
