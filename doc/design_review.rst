Design review
=============

Each row is a fault found in the architecture's review, with the test or run that covers it and its state today. Figures come from the schematic with estimated wire loads, through ``signoff run signoff/vco.toml`` (the tune bench at tt, ss_cold and ff_hot).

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
     - NMOS switch between two MIMs, biased near 0.4 V; the Csw switch also sits between its two plates at 0.4 V
     - tune bench stress_max_v, both bands, every corner (row device_stress)
     - met, see the README's results table
   * - 2
     - switch on-resistance pulls the high band's top edge below 3.25 GHz
     - band coverage
     - NMOS switch sized as a tank element
     - f_high_ghz at the corners, and a one-off AC loop-gain run of core 2
     - f_high_ghz met at every corner; the AC loop-gain run is not done (pending)
   * - 3
     - tank 2 far above the low-band signal, output under 400 mVppd
     - output row
     - Csw switched in the low band
     - vout_min_mvppd at vtune 0.2 V in the low band, every corner, and the match bench
     - output row met at every corner; the match bench is pending
   * - 4
     - one varactor group gives Kvco over 1.2 GHz/V
     - Kvco row
     - two groups with gate biases 0.45 V apart
     - kvco_max_ghz_v at every corner, and a one-off 50 mV vtune sweep
     - kvco row met at every corner; the 50 mV sweep is not run (pending)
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
     - model bench pn rows
     - pending, model not built
   * - 7
     - Leeson's formula misses FM noise of the tuning path and bias resistors
     - hides a phase-noise miss
     - bias resistors of 1 Mohm, FM term in the model
     - model FM term and its test
     - pending, model not built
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
     - 0.65 s per simulated ns; the whole of .ci/run took 24 minutes on 8 cores (README). The rate is above the plan's 0.3 s/ns, so the benches were kept short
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
     - 48.5 ns at ss_cold, after the reference filter and the tail gate switches were changed (design notes)
   * - second review, case 1
     - four 100 kohm varactor bias resistors give about -107 dBc/Hz of FM noise at 3.125 GHz
     - phase-noise row
     - each varactor gate resistor 1 Mohm, bias ladder left on when en is 0, FM noise in the model
     - varactor_gate_noise row (.noise of a gate node), the model's FM term, the startup bench
     - 6.5 to 7.0 nV/rtHz at 1 MHz, about -113 dBc/Hz for four nodes by hand (design notes); start-up met at every corner with the ladder always on; the model's FM term is pending
