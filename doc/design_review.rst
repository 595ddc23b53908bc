Design review
=============

Each row is a fault found in the architecture's review, with the test or run that covers it. No test has run yet, so every state is "pending".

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
     - NMOS switch between two MIMs, biased near 0.4 V
     - tune bench stress_max_v, both bands
     - pending, tune bench not built
   * - 2
     - switch on-resistance pulls the high band's top edge below 3.25 GHz
     - band coverage
     - NMOS switch sized as a tank element
     - f_high_ghz at the corners and an AC loop-gain run of core 2
     - pending
   * - 3
     - tank 2 far above the low-band signal, output under 400 mVppd
     - output row
     - Csw switched on in the low band
     - vout_min_mvppd at vtune 0.2 V, low band, and the match bench
     - pending
   * - 4
     - one varactor group gives Kvco over 1.2 GHz/V
     - Kvco row
     - two groups with gate biases 0.45 V apart
     - kvco_max_ghz_v and a 50 mV vtune sweep
     - pending
   * - 5
     - varactor gate on the tank sees over 1.95 V at vtune 0.2 V
     - device limit
     - AC-coupled gates biased through large resistors
     - stress_max_v at vtune 0.2 and 0.4 V, ff_hot
     - pending
   * - 6
     - phase-noise budget used too high a Q and too low a noise factor
     - margin
     - per-edge Rp, tail filter, F from .noise
     - model bench pn rows
     - pending, model not built
   * - 7
     - Leeson's formula misses FM noise of the tuning path and bias resistors
     - hides a phase-noise miss
     - bias resistors of 1 Mohm or more, FM term in the model
     - model FM term and its test
     - pending, model not built
   * - 8
     - start-up and mode benches pass an oscillator that never starts
     - hides a dead circuit
     - figures only with final amplitude and frequency in the band's window
     - pytest no-figure cases and a known-t90 envelope
     - pending, measurement not finished
   * - 9
     - one Rp for both cores overstates the low band's swing
     - margin
     - per-edge budget, Cc sized at vtune 0.2 V
     - core swings printed by the tune bench
     - pending
   * - 10
     - CPU tally left out faults and mismatch samples
     - CI time
     - both in the tally, rate measured first
     - rate and CI wall time in the README
     - pending, not measured
   * - 11
     - corner reasons left out junction and oxide shifts
     - untested corner
     - sf, fs and passive crossings run outside CI
     - crossing runs
     - pending
   * - 12
     - mirror gate settles in 60 ns at ss_cold, not 50 ns
     - cosmetic
     - budget reads 60 ns
     - t90_ns at ss_cold
     - pending
   * - second review, case 1
     - four 100 kohm varactor bias resistors give about -107 dBc/Hz of FM noise at 3.125 GHz
     - phase-noise row
     - each varactor gate resistor at least 1 Mohm, bias ladder left on when en is 0, FM noise in the model
     - model FM term
     - pending, model not built
