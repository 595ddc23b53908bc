Design review
=============

Each row is a fault found in the architecture's reviews, with the test or run that covers it and its state today. Figures come from ``signoff run signoff/vco.toml`` at tt, ss_cold and ff_hot, in the CI run of commit a737791, with the core simulated from its extracted layout and the buffer, inductors and logic from their schematics, unless a row says otherwise. The crossings outside CI are in the crossing notes.

.. list-table::
   :header-rows: 1

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - PMOS band switch gate-source reaches 2.1 to 2.3 V in the high band
     - device limit
     - NMOS switch between two MIMs, its channel biased at vsw (0.65 V); the Csw and Cc switches sit the same way
     - tune bench stress_max_v, both bands, every corner (row device_stress)
     - met, see the README's results table
   * - 2
     - switch on-resistance pulls the high band's top edge below 3.25 GHz
     - band coverage
     - NMOS switch sized as a tank element
     - f_high_ghz at the corners, and a one-off AC loop-gain run of core 2 against an ideal switch
     - f_high_ghz met at every corner. ``make ideal-switch`` (scripts/ideal_switch.py, extracted core, commit a737791) gives core 2 a loop gain of 2.572 at ss_cold and 2.347 at ff_hot against 2.5 asked, and against an ideal switch a pull of 0.19% and 0.17% of the tails-off resonance (1% asked) but 7.35% and 5.63% of the tails-on one. Three switches were tried (20 um with its gate on the control, 40 and 80 um, and 20 um with its gate fed through 50 kohm, design notes), and none brings the tails-on pull near 1% without lowering the loop gain, so the item stays open in the pending list (review-2) with these figures. The loop_gain row (at least 2) is met
   * - 3
     - tank 2 far above the low-band signal, output under 400 mVppd
     - output row
     - Csw switched in the low band
     - vout_min_mvppd at vtune 0.2 V in the low band, every corner, and the match bench
     - output row met at every corner (786.3 mVppd at worst, ff_hot, low band at vtune 0.2 V); the match bench gives 774.9 to 836.2 mVppd over its 8 samples at tt
   * - 4
     - one varactor group gives Kvco over 1.2 GHz/V
     - Kvco row
     - two groups with gate biases 0.45 V apart
     - kvco_max_ghz_v at every corner, and a one-off 50 mV vtune sweep
     - kvco row met at every corner. The 50 mV sweep (``make kvco-fine``, crossing notes) gives the steepest 50 mV slopes on the extracted core (crossing notes), a few percent above the eight-point grid
   * - 5
     - varactor gate on the tank sees over 1.95 V at vtune 0.2 V
     - device limit
     - AC-coupled gates biased through 1 Mohm
     - stress_max_v at vtune 0.2 and 0.4 V at ff_hot (tune bench, per-point figures)
     - met
   * - 6
     - phase-noise budget used too high a Q and too low a noise factor
     - margin
     - per-edge Rp, tail filter, F from .noise
     - model bench pn rows at the three corners (pn_2g5_dbc, pn_3g125_dbc), stretch row printed
     - the model gives a loaded Q of 6.8 to 7.0 at 2.5 GHz and 7.0 to 7.4 at 3.125 GHz, and F of 5.6 to 7.6 from .noise at the bias point; the white term is -118.0 to -120.0 dBc/Hz. pn_2g5_dbc is -116.14, -117.06 and -115.38 and pn_3g125_dbc -113.41, -114.38 and -112.70 dBc/Hz at tt, ss_cold and ff_hot, so both rows are met. The model's margin of at least 4.7 dB at 3.125 GHz leaves out the thermal noise of core 2's gate-feed resistors, and with that noise counted the stretch row is missed at every corner (model notes, datasheet)
   * - 7
     - Leeson's formula misses FM noise of the tuning path and bias resistors
     - hides a phase-noise miss
     - bias resistors of 1 Mohm, FM term in the model
     - the model bench prints each gate node's FM term and their sum; tests/test_model.py checks the FM formula with 100 kohm on 4.4 pF at 0.22 GHz/V (-113.3 dBc/Hz for one node, -107.3 for four)
     - gate FM -120.0 dBc/Hz at 2.5 GHz and -116.9 dBc/Hz at 3.125 GHz at tt (model); the model states that the tuning source is taken as noiseless and prints the tuning input's sensitivity (about -128 dBc/Hz at 3.125 GHz for 1 nV/rtHz)
   * - 8
     - start-up and mode benches pass an oscillator that never starts
     - hides a dead circuit
     - figures only with final amplitude and frequency in the band's window
     - pytest cases that must give no figure (tests/test_measure.py, tests/test_benches.py), and the startup and mode benches, which print no figure unless the final tone has 400 mVppd and lies in the selected band's window
     - the cases pass; startup and mode are met at every corner
   * - 9
     - one Rp for both cores overstates the low band's swing
     - margin
     - per-edge budget, Cc sized at vtune 0.2 V
     - tank 1 and tank 2 swings printed by the tune bench at every point
     - printed at every corner (tune_low_0v2_tank2_mvppd and the like)
   * - 10
     - CPU tally left out faults and mismatch samples
     - CI time
     - both in the tally, rate measured first
     - rate and CI wall time in the README
     - .ci/run in a clean clone of a737791 took 1142 s on 8 cores, 535 s of it on the benches of vco.toml and 509 s on its three faults; its CPU time was not measured, and a signoff run of vco.toml of commit ffbe536 took 96 minutes of CPU time (README). The varactor fault now reruns the model bench at every corner
   * - 11
     - corner reasons left out junction and oxide shifts
     - untested corner
     - sf, fs and passive crossings run outside CI
     - crossing runs
     - run outside CI (``make crossings``, crossing notes, extracted core): every band, overlap, Kvco, swing, stress, settling, start-up and loop-gain figure holds at sf, fs and ss at 1.71 V and 85 C, ff at 1.89 V and -40 C, and ss and ff with the other passive corner
   * - 12
     - mirror gate settles in 60 ns at ss_cold, not 50 ns
     - cosmetic
     - budget reads 60 ns
     - t90_ns at ss_cold
     - the tails now keep their gates on the filtered bias and switch at their sources, so start-up takes at most 10.38 ns (ss_cold, extracted core)
   * - second review, case 1
     - four 100 kohm varactor bias resistors give about -107 dBc/Hz of FM noise at 3.125 GHz
     - phase-noise row
     - each varactor gate resistor 1 Mohm, bias ladder left on when en is 0, FM noise in the model
     - varactor_gate_noise row (.noise of a gate node), the model's FM term, the startup bench
     - 9.6 to 9.8 nV/rtHz at 1 MHz with array 2 as built; the model's FM term of the varactor gate nodes is -116.8 to -117.2 dBc/Hz at 3.125 GHz at the three corners (model notes); start-up met at every corner with the ladder always on. The planted fault gate_resistor_100k (100 kohm) is aimed at phase_noise_3g125 and caught by it, because the model's gate FM terms rise with the resistor
   * - third review, 14
     - core 2's loop gain at the bottom of the high band is only 1.2 to 1.4, and the high band does not start at ff_hot with 30% less tail current
     - start-up margin
     - Cc opens in the high band, Cx and Cy 1.8 pF, pairs 64 um, tail 2 3.4 mA, L2 3.3 nH (design notes, start-up margin)
     - loop-gain bench, project row loop_gain (at least 2 at the CI corners), and the crossing runs
     - loop gain 2.41 (tt), 2.57 (ss_cold), 2.19 (ff_hot), the smaller of the two cores, extracted core; at the crossings at least 2.03 (high band, ss at 1.71 V and 85 C, crossing notes)
   * - third review, 15
     - the kit's varactor model has no gate or channel resistance, which hides 12 to 23% of tank 2's loss
     - start-up margin, phase-noise Q
     - every varactor finger's poly contacted at both ends; 120 ohm per finger estimated and added as the tank loss it gives in the loop-gain bench
     - loop_gain row; the varactor_q bench (AC run of array 2 against vtune at 2.7 GHz with the estimated resistance); the model's tank Q, which carries the same 120 ohm per finger
     - included in the loop-gain figures above. The varactor_q bench gives an array branch Q (Cs in series with the varactor) of 28 to 38 at tt, at least 29.6 at ss_cold and 27.0 at ff_hot; by hand 120 ohm per finger in series with 0.6 pF per group gives 31 at vtune 0.2 V. The review's 12 to 27 is for the varactor alone, without Cs, which this run does not measure
   * - third review, 16
     - the lumped inductor has no capacitance, which takes about 2% off the high band's top edge
     - band coverage
     - vco_ind carries port-to-substrate and across-winding capacitance scaled from the kit's spirals; the fixed tank MIMs shrank and the arrays grew
     - tune bench at every corner; inductor test (tests/test_inductor.py)
     - f_high_ghz 3.423 (tt), 3.486 (ss_cold), 3.355 (ff_hot) GHz on the extracted core with the inductor capacitance in; the bands were re-centred on the extraction (design notes)
   * - third review, 17
     - vtune carries 59 to 94 mV of ripple at twice the tank frequency behind the bench's 2 kohm
     - frequency and Kvco error, FM sidebands
     - 20 pF of MIM on vtune inside the core
     - tune bench prints the vtune ripple at every point (vtune_ripple_max_mv)
     - at most 12.9 (tt), 12.5 (ss_cold) and 11.5 (ff_hot) mVpp, extracted core
   * - third review, 18
     - the coupling switch's gate-drain voltage reaches 1.946 V at ff, 1.89 V and -40 C
     - device limit
     - switch channels at vsw 0.65 V, core 2's gates fed from vdd; every device at least 30 mV under 1.95 V
     - stress_max_v at the CI corners and at every crossing
     - 1.818 (tt), 1.731 (ss_cold), 1.905 (ff_hot) V on the extracted core, and at most 1.909 V at the crossings (ff at 1.89 V, at -40 C and at 85 C with high resistors and low capacitors, crossing notes)
   * - third review, observations
     - at ss_cold a varactor group on its C-V step carries 0.35 to 0.4 GHz/V in two gate nodes; a PLL sees about 0.75 of the static Kvco above about 50 kHz; pair 2 enters triode at the troughs of the high band; vtune below about 0.08 V takes the varactor's gate-source voltage past 1.95 V
     - no failing row
     - the model adds each gate node's FM term with its own K from the model's C-V; the datasheet gives the dynamic Kvco and the vtune pin's absolute minimum; the model states that it leaves out the pair's triode region
     - model bench (gate FM terms, kvco_dynamic_ratio), datasheet
     - gate FM -117.6 dBc/Hz for array 2's gate nodes at ss_cold and 3.125 GHz; the dynamic Kvco is 0.76 of the static one at 3.125 GHz at tt (model). The 0.08 V minimum is the review's hand figure and was not simulated
   * - fourth review, 19
     - the tail FM term counted only the tail transistors' noise and the model's own df/dI, while most of the tail current's noise at 1 MHz is the reference diode's and the transistors push by 9 to 30 MHz/mA
     - hides a phase-noise miss
     - the model takes the tail's whole drain-current noise in circuit and the pushing measured in transients. The tails keep their gates on vbf, filtered through 1 Mohm and 80 pF, every mirror unit has 4 kohm in its source, and each tail is switched in its source (design notes, tail noise)
     - model bench tail FM term and tail pushing at every corner (``*_fm_tail_dbc``, ``*_push_tail_mhz_ma``, ``*_tail_noise_pa_rthz``); the mode bench's tail settling (project row tail_settle)
     - fixed: tail current noise 26.5, 22.8 and 29.6 pA/rtHz and tail FM -121.9, -125.5 and -120.3 dBc/Hz at 3.125 GHz at tt, ss_cold and ff_hot, at least 12.3 dB under -108, with pushing of -42.8, -32.8 and -46.4 MHz/mA; at 2.5 GHz the tail FM is -134.5 dBc/Hz or lower. Each tail current is within 1% of its settled value at most 8.98 ns after en and each band change (tail_settle met)
   * - fourth review, 20
     - the model multiplied the whole Leeson term by (1 + f_c/df) with the pair's own flicker corner and extrapolated the density from f0 with slope 1
     - wrong row figure
     - the factor is gone; every slow source is an FM term from measured pushing and .noise at the offset itself, and the bench prints the 1/f3 corner where the FM sum meets the white term
     - tests/test_model.py (white term by hand, FM term of a tail current, corner) and tests/test_pushing.py (central difference with a factor of 2 and a sign caught, density read at the offset and refused outside the sweep); the model bench's terms at every corner
     - fixed; pair gates' FM -120.7 to -128.7 dBc/Hz for both devices at the two carriers and three corners (model notes). Pushing linearity was checked at tt in the high band, on the earlier core (tail -14.31 and -14.71 MHz/mA at 20 and 40 uA steps, a gate -38.95 and -39.38 MHz/V at 10 and 20 mV) and on the present one (tail -42.99 and -43.03 MHz/mA, gate g2p -66.57 and -66.79 MHz/V)
   * - fourth review, 21
     - the white term's signal power came from (2/pi)I·Rp and F counted the pair at full small-signal gm
     - margin
     - P_sig from the large-signal amplitude; F from .noise at the bias point for the row, as the specification asks, and beside it F with the pair's share scaled by the compression
     - model bench ``*_noise_factor``, ``*_noise_factor_compressed`` and ``*_white_compressed_dbc``
     - fixed; the compressed F of 2.6 to 3.2 would lower the white term by 3.5 to 3.9 dB; the row keeps the bias-point F (model notes)
   * - fourth review, 22
     - the agreement compared the model with tuning points whose slow nodes had not settled, and part of it held by cancellation
     - hides a miss
     - the tune bench holds every slow node at its bias for 12 ns and measures over 56 to 70 ns, with two 300 ns runs that print the drift; the model solves each point from the forced tank's fundamental admittance
     - project row tuning_settle (tune.settle_drift_max_pct at most 0.05%); model_agreement row
     - drift 0.0100%, 0.0134% and 0.0050% at tt, ss_cold and ff_hot; freq_error_pct 0.087, 0.083 and 0.090% (bench notes, model notes)
   * - fourth review, 23
     - the high-band coupling switch, and the Cc switch in the low band, turn off near the top of each cycle and clip core 2's gate drive
     - margin, and a model error
     - each coupling switch's gate is fed from its control through 50 kohm, so the channel's own capacitance carries the swing onto the gate and the switch stays on over the whole cycle. A transmission gate was tried on the schematic and left out, because between the nfet's and the pfet's conduction there is a dead zone at ss_cold and the pfet cost loop gain (design notes, coupling switches)
     - tune bench gate-drive ratio at every point (``gate_drive_min_high``, ``gate_drive_min_low``), loop_gain row, device_stress row and fault 2's run against an ideal switch
     - fixed: core 2's gate drive is at least 0.764, 0.698 and 0.787 in the high band and 0.580, 0.542 and 0.608 in the low band at tt, ss_cold and ff_hot (0.53 to 0.60 and 0.51 to 0.67 before, tt, schematic); loop gain 2.19 at worst and every device at least 45 mV under 1.95 V at the CI corners. The tails-on pull against an ideal switch stays as in fault 2
