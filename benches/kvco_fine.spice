Edevo fine tuning sweep, vtune in 50 mV steps in each band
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
ven en_set 0 {vdd}
vband band_set 0 {bandsel*vdd}

* START-UP KICK AND NOISE
* The same 2 mA, 0.2 ns differential pulse and seeded tank noise as the tuning bench.
ikick1 xdut.t1p xdut.t1n pwl(0 0 10p 2m 210p 2m 220p 0)
ikick2 xdut.t2p xdut.t2n pwl(0 0 10p 2m 210p 2m 220p 0)
inoise1 xdut.t1p xdut.t1n dc 0 trrandom(2 10p 0 2u 0)
inoise2 xdut.t2p xdut.t2n dc 0 trrandom(2 10p 0 2u 0)

* VTUNE HOLD
* vtune is held on its source for the first 10 ns, as in the tuning bench, so that the charge
* that the growing swing moves out of the varactors has returned before the stored window.
shold vt_set vtune hold 0 hold_switch
vhold hold 0 pwl(0 1 10n 1 10.1n 0)
.model hold_switch sw(vt=0.5 ron=20 roff=1e12)

* SAVED NODES
* Tank 1 shows whether the low-band output follows core 1.
.save v(outp) v(outn) v(xdut.t1p) v(xdut.t1n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* The post script finds each file by the loop value exactly as written here.
foreach band 0 1
  foreach vtune 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60
    alterparam bandsel=$band
    alterparam vt=$vtune
    reset
    tran 4p 30n 16n 4p
    wrdata kvco_{$band}_{$vtune}.txt all
    destroy all
  end
end
rusage totalcputime
.endc
.end
