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

* START HOLDS
* Every slow inner node of the core is servoed to its own bias node until 12 ns, while the swing
* grows: the varactor gates behind 1 Mohm (2 to 4 us), core 2's gates behind 25 kohm (27 ns) and
* the switch nodes behind 50 kohm (30 to 90 ns). Each servo senses its node through a 1 ns
* low-pass and feeds 1 mS back, so the node settles in a few ns and the carrier sees only a small
* inductive load, which raises the frequency by about 0.35% while the holds are on. A released
* servo draws no current, so nothing is left behind on the node, and the servos slow the run by
* nothing measurable. A switch that is on is far stronger than 1 mS, so it sets the difference
* between its two sides and the servos set only their mean, which is the slow part and settles
* at vsw. The switch gates behind 50 kohm settle in a few ns and need no servo.
.subckt start_servo node bias gate g=1m tau=1n
bsense 0 mean i = (v(node) - v(mean)) * 1m
csense mean 0 {tau * 1m}
bfeed 0 node i = {g} * (v(bias) - v(mean)) * v(gate)
.ends start_servo
vsettle settle 0 pwl(0 1 12n 1 12.1n 0)
xsv1gph xdut.xcore.xvar1_gph xdut.xcore.vbh settle start_servo
xsv1gnh xdut.xcore.xvar1_gnh xdut.xcore.vbh settle start_servo
xsv1gpl xdut.xcore.xvar1_gpl xdut.xcore.vbl settle start_servo
xsv1gnl xdut.xcore.xvar1_gnl xdut.xcore.vbl settle start_servo
xsv2gph xdut.xcore.xvar2_gph xdut.xcore.vbh settle start_servo
xsv2gnh xdut.xcore.xvar2_gnh xdut.xcore.vbh settle start_servo
xsv2gpl xdut.xcore.xvar2_gpl xdut.xcore.vbl settle start_servo
xsv2gnl xdut.xcore.xvar2_gnl xdut.xcore.vbl settle start_servo
xsg2p xdut.xcore.g2p vddm settle start_servo
xsg2n xdut.xcore.g2n vddm settle start_servo
xscpx xdut.xcore.xcouplep_sx xdut.xcore.vsw settle start_servo
xscpy xdut.xcore.xcouplep_sy xdut.xcore.vsw settle start_servo
xscnx xdut.xcore.xcouplen_sx xdut.xcore.vsw settle start_servo
xscny xdut.xcore.xcouplen_sy xdut.xcore.vsw settle start_servo
xsccpx xdut.xcore.xccp_sx xdut.xcore.vsw settle start_servo
xsccpy xdut.xcore.xccp_sy xdut.xcore.vsw settle start_servo
xsccnx xdut.xcore.xccn_sx xdut.xcore.vsw settle start_servo
xsccny xdut.xcore.xccn_sy xdut.xcore.vsw settle start_servo
xsbsp xdut.xcore.xbandsw_sp xdut.xcore.vsw settle start_servo
xsbsn xdut.xcore.xbandsw_sn xdut.xcore.vsw settle start_servo

* VARACTOR GATE KEEPERS
* The start servos hand the varactor gates to the keepers at 12 ns. The swing still settles after
* that, and a gate behind 1 Mohm conserves its charge for microseconds, so its mean would leave the
* ladder as the varactor's capacitance changes with the swing. In oscillation ngspice's varactor
* model also leaks a charge error of 10 to 50 nA into each gate, which a linear capacitor in its
* place does not show and the device model has no gate current for. The keepers hold every varactor
* gate's mean at its ladder node, where the 1 Mohm settles it, with 200 uS behind a 10 ns low-pass,
* which is about 1 uS of susceptance at the carrier.
vkeep keep 0 pwl(0 0 12n 0 12.1n 1)
xkv1gph xdut.xcore.xvar1_gph xdut.xcore.vbh keep start_servo g=200u tau=10n
xkv1gnh xdut.xcore.xvar1_gnh xdut.xcore.vbh keep start_servo g=200u tau=10n
xkv1gpl xdut.xcore.xvar1_gpl xdut.xcore.vbl keep start_servo g=200u tau=10n
xkv1gnl xdut.xcore.xvar1_gnl xdut.xcore.vbl keep start_servo g=200u tau=10n
xkv2gph xdut.xcore.xvar2_gph xdut.xcore.vbh keep start_servo g=200u tau=10n
xkv2gnh xdut.xcore.xvar2_gnh xdut.xcore.vbh keep start_servo g=200u tau=10n
xkv2gpl xdut.xcore.xvar2_gpl xdut.xcore.vbl keep start_servo g=200u tau=10n
xkv2gnl xdut.xcore.xvar2_gnl xdut.xcore.vbl keep start_servo g=200u tau=10n

* SAVED NODES
* Every terminal of the core's and buffer's devices, for the stress figure. The core is its flat
* extraction, so its inner nets carry their cell instance as a prefix (xvar1_gph).
.save v(idd_ma) v(outp) v(outn) v(vtune) v(iref) v(vddm)
.save v(xdut.run) v(xdut.run_n) v(xdut.lb_on) v(xdut.lb_off) v(xdut.hb_on) v(xdut.hb_off) v(xdut.vbn)
.save v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n)
.save v(xdut.xcore.g2p) v(xdut.xcore.g2n) v(xdut.xcore.s1) v(xdut.xcore.s2)
.save v(xdut.xcore.vbf) v(xdut.xcore.xbias_sr) v(xdut.xcore.xbias_xr) v(xdut.xcore.xbandsw_sp) v(xdut.xcore.xbandsw_sn)
.save v(xdut.xcore.xtail1_s) v(xdut.xcore.xtail1_x) v(xdut.xcore.xtail2_s) v(xdut.xcore.xtail2_x)
.save v(xdut.xcore.xtail2b_s) v(xdut.xcore.xtail2b_x) v(xdut.xbuf.kp) v(xdut.xbuf.kn)
.save v(xdut.xbuf.xkp) v(xdut.xbuf.xkn)
.save v(xdut.xcore.xcouplep_sx) v(xdut.xcore.xcouplep_sy) v(xdut.xcore.xcouplen_sx) v(xdut.xcore.xcouplen_sy)
.save v(xdut.xcore.xccp_sx) v(xdut.xcore.xccp_sy) v(xdut.xcore.xccn_sx) v(xdut.xcore.xccn_sy)
.save v(xdut.xcore.xcouplep_sg) v(xdut.xcore.xcouplen_sg) v(xdut.xcore.xccp_sg) v(xdut.xcore.xccn_sg)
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
    * 14 ns stored from 56 ns on hold a settled tone (Bench notes, Settled tuning points).
    tran 4p 70n 56n 4p
    wrdata tune_{$band}_{$vtune}.txt all
    destroy all
  end
end

* SETTLE RUNS
* One point per band runs on to 300 ns, so the post script can print the drift from the stored
* window to the end. Both are the points that drifted most with the start holds in place.
alterparam bandsel=0
alterparam vt=0.6
reset
tran 4p 300n 56n 4p
wrdata settle_0_0.6.txt outp outn xdut.t1p xdut.t1n
destroy all
alterparam bandsel=1
alterparam vt=0.6
reset
tran 4p 300n 56n 4p
wrdata settle_1_0.6.txt outp outn xdut.t1p xdut.t1n
destroy all
* END SETTLE RUNS

rusage totalcputime
.endc
.end
