Edevo tuning sweep, eight vtune points in each band
.include $ROOT/benches/cml_div_load.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/xschem/vco_core.spice
.include $ROOT/build/xschem/vco.spice

.param vt=0.2 bandsel=0

* SUPPLIES
* The macro has its own source, so the divider and drivers stay out of its current.
vsup vdd 0 {vdd}
vmacro vddm 0 {vdd}

* MACRO AND SURROUNDINGS
xdut vddm 0 vtune iref en band outp outn vco
xfix vdd 0 vtune iref en band outp outn vt_set en_set band_set bench_fixture
vvt vt_set 0 {vt}
ven en_set 0 {vdd}
vband band_set 0 {bandsel*vdd}

* SUPPLY CURRENT AS A NODE
bidd idd_ma 0 v=-1000*i(vmacro)

* START-UP KICK AND NOISE
* Each point starts from a 2 mA, 0.2 ns differential pulse into both tanks, so it settles in
* about 16 ns. An .ic on the tanks would start the varactor gate nodes off their bias instead,
* and those take microseconds to return. The seeded thermal noise of each tank (9 pA/rtHz
* white up to 50 GHz) stays.
ikick1 xdut.t1p xdut.t1n pwl(0 0 10p 2m 210p 2m 220p 0)
ikick2 xdut.t2p xdut.t2n pwl(0 0 10p 2m 210p 2m 220p 0)
inoise1 xdut.t1p xdut.t1n dc 0 trrandom(2 10p 0 2u 0)
inoise2 xdut.t2p xdut.t2n dc 0 trrandom(2 10p 0 2u 0)

* VTUNE HOLD
* The switch holds vtune on its source for the first 10 ns. The growing swing moves charge out of
* the varactors, and through the 2 kohm source alone vtune would take tens of ns to return,
* which moves mid-band frequencies by over 0.1% in the stored window.
shold vt_set vtune hold 0 hold_switch
vhold hold 0 pwl(0 1 10n 1 10.1n 0)
.model hold_switch sw(vt=0.5 ron=20 roff=1e12)

* SAVED NODES
* Every terminal of the core's and buffer's devices, for the stress figure. The core is its flat
* extraction, so its inner nets carry their cell instance as a prefix (xvar1_gph).
.save v(idd_ma) v(outp) v(outn) v(vtune) v(iref) v(vddm)
.save v(xdut.run) v(xdut.run_n) v(xdut.lb_on) v(xdut.lb_off) v(xdut.hb_on) v(xdut.hb_off) v(xdut.vbn)
.save v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n)
.save v(xdut.xcore.g2p) v(xdut.xcore.g2n) v(xdut.xcore.s1) v(xdut.xcore.s2)
.save v(xdut.xcore.xtail1_vg) v(xdut.xcore.xtail2_vg) v(xdut.xcore.xtail2b_vg) v(xdut.xcore.xbandsw_sp) v(xdut.xcore.xbandsw_sn)
.save v(xdut.xcore.xcouplep_sx) v(xdut.xcore.xcouplep_sy) v(xdut.xcore.xcouplen_sx) v(xdut.xcore.xcouplen_sy)
.save v(xdut.xcore.xccp_sx) v(xdut.xcore.xccp_sy) v(xdut.xcore.xccn_sx) v(xdut.xcore.xccn_sy)
.save v(xdut.xcore.xvar1_gph) v(xdut.xcore.xvar1_gnh) v(xdut.xcore.xvar1_gpl) v(xdut.xcore.xvar1_gnl)
.save v(xdut.xcore.xvar2_gph) v(xdut.xcore.xvar2_gnh) v(xdut.xcore.xvar2_gpl) v(xdut.xcore.xvar2_gnl)
.save v(xdut.xbuf.sp) v(xdut.xbuf.sn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach band 0 1
  foreach vtune 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6
    alterparam bandsel=$band
    alterparam vt=$vtune
    reset
    * A 4 ps largest step keeps frequency within 0.1% of 2 ps steps, and the
    * 14 ns stored from 16 ns on hold a settled tone (Bench notes, Tuning points).
    tran 4p 30n 16n 4p
    wrdata tune_{$band}_{$vtune}.txt all
    destroy all
  end
end
rusage totalcputime
.endc
.end
