Edevo mode sequence: en on in the high band, band low, band high, en off
.include $ROOT/benches/cml_div_load.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/vco_core.spice
.include $ROOT/build/xschem/vco.spice

* SUPPLIES
vsup vdd 0 {vdd}
vmacro vddm 0 {vdd}

* MACRO AND SURROUNDINGS
xdut vddm 0 vtune iref en band outp outn vco
xfix vdd 0 vtune iref en band outp outn vt_set en_set band_set bench_fixture
vvt vt_set 0 0.9

* MODE SEQUENCE
* The en edge and the change to the low band start a core from noise, so each is given 175 ns:
* up to 135 ns of settling and the two 20 ns windows that judge the final tone. The return to
* the high band, where core 2 is already running, is given 145 ns, and en low the last 150 ns.
* The dc values serve the operating points only. The transient starts from each waveform at 0.
ven en_set 0 dc {vdd} pwl(0 0 5n 0 5.2n {vdd} 500n {vdd} 500.2n 0)
vband band_set 0 dc {vdd} pwl(0 {vdd} 180n {vdd} 180.2n 0 355n 0 355.2n {vdd})

* SUPPLY CURRENT AS A NODE
bidd idd_ua 0 v=-1e6*i(vmacro)

* START-UP NOISE
* Thermal noise of each tank, 9 pA/rtHz white up to 50 GHz, as a seeded random current.
inoise1 xdut.t1p xdut.t1n dc 0 trrandom(2 10p 0 2u 0)
inoise2 xdut.t2p xdut.t2n dc 0 trrandom(2 10p 0 2u 0)

* SAVED NODES
.save v(vdd) v(vtune) v(en) v(band) v(outp) v(outn) v(xdut.t1p) v(xdut.t1n) v(idd_ua)
.save v(xdut.xcore.vbf) v(iref)
.save v(xdut.xcore.xtail1_s) v(xdut.xcore.xtail1_x) v(xdut.xcore.xtail2_s) v(xdut.xcore.xtail2_x)
.save v(xdut.xcore.xtail2b_s) v(xdut.xcore.xtail2b_x)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* TAIL GATE SENSITIVITY
* Operating points with en high in each band and the reference current 1% up and down. The
* reference source goes back to its own value before the transient.
set tail_nodes = ( v(xdut.xcore.vbf) v(xdut.xcore.xtail1_s) v(xdut.xcore.xtail1_x) v(xdut.xcore.xtail2_s)
+ v(xdut.xcore.xtail2_x) v(xdut.xcore.xtail2b_s) v(xdut.xcore.xtail2b_x) )
let iref_nominal = @i.xfix.iiref[dc]
alter @i.xfix.iiref[dc] = iref_nominal * 1.01
op
print $tail_nodes > mode_op_high_up.txt
alter @i.xfix.iiref[dc] = iref_nominal * 0.99
op
print $tail_nodes > mode_op_high_down.txt
alter vband dc = 0
op
print $tail_nodes > mode_op_low_down.txt
alter @i.xfix.iiref[dc] = iref_nominal * 1.01
op
print $tail_nodes > mode_op_low_up.txt
alter @i.xfix.iiref[dc] = iref_nominal

* TRANSIENT
* 4 ps steps read the settling times within 1.4% of 2 ps steps (bench notes, start-up and mode steps)
tran 4p 650n 0 4p
wrdata mode.txt all
rusage totalcputime
.endc
.end
