# Bench notes

## Tuning points

Every tuning point of the tune bench, and both points of the match bench, starts from a differential current pulse of 2 mA for 0.2 ns into each tank (ikick1 across t1p and t1n, ikick2 across t2p and t2n). The seeded thermal noise sources of the tanks stay beside the pulses. A match point runs 30 ns with a 4 ps largest step and trapezoidal integration, and ngspice stores 16 to 30 ns. A tune point runs 70 ns and is stored from 56 ns, with its slow nodes held while it starts (Settled tuning points), and a 20 ohm switch also holds vtune on its source for the first 10 ns. The start-up and mode benches still start from noise alone, because their figures are start-up and settling times.

A point is never started from an .ic on the tanks. That sets the operating point with the tanks off vdd and leaves each varactor gate node about 0.1 V off its bias for microseconds.

All figures below are from the schematic with estimated wire loads, at tt. The core's sizes changed between these runs, so each comparison below is between runs that started from the same netlists.

### Largest step

We ran two points, the low band at vtune 0.2 V and the high band at 1.6 V, with the tune bench's circuit and saved nodes in a study deck. At each point the deck runs a kicked 80 ns transient at 2 ps stored from 0, kicked 30 ns transients at 3 and 4 ps, and an 80 ns transient at 2 ps started from noise alone (the former bench). `rusage` before and after each transient gives its time. The command was `signoff sim build/work_bench/vco_study.toml study --corner tt`, where that configuration is signoff/vco.toml with the study deck added as a bench. The deck is not part of the project.

Errors are against the 66 to 80 ns window of the kicked 80 ns run at 2 ps. The short runs are measured over 16 to 30 ns, and the 2 ps row uses that window of the 80 ns record. Time is ngspice's elapsed time per simulated ns on one thread, which on this ngspice is what `rusage totalcputime` prints. The machine's load average was about 1 to 2 on 8 cores, so it is close to CPU time.

| Largest step | Low band 0.2 V: frequency, swing | High band 1.6 V: frequency, swing | s per simulated ns (low, high) |
|---|---|---|---|
| 2 ps | +0.018%, +0.59% | +0.001%, +0.12% | 0.50, 0.43 |
| 3 ps | +0.013%, +0.57% | -0.010%, +0.09% | 0.31, 0.32 |
| 4 ps | +0.009%, +0.71% | -0.053%, +0.17% | 0.13, 0.14 |

4 ps is the largest step with a frequency error under 0.1%, and it runs 3.1 to 3.8 times faster than 2 ps. The former bench, started from noise, agrees with the kicked 80 ns reference within 0.003% in frequency and 0.03% in swing, and ran at 0.39 s per simulated ns at both points.

The swing error is mostly settling, not the step. Over 14 ns windows of the low-band 80 ns record at 2 ps, the frequency is within 0.025% of the final window from 6 ns on, while the swing reads 1.4% high from 6 ns, 0.6% from 16 ns and 0.2% from 30 ns.

### vtune hold

The growing swing moves charge out of the varactors, and vtune returns through the bench's 2 kohm tuning source and the pin's own decoupling in tens of ns. In the kicked study run at vtune 0.2 V, vtune averaged 200.7 mV at 4 to 8 ns and was back at 199.0 mV only after about 48 ns. Where the gain is steep this moves the frequency. A whole tune run without the hold (`signoff sim build/work_bench/vco_benchwork.toml tune --corner tt`, before the switch was added) read vtune up to 4.9 mV high in the stored window, and the low band 0.6 V point 0.143% high against the former bench (`signoff sim build/work_bench/vco_study.toml tune80 --corner tt`, the former deck as a bench). The switch holds vtune until the swing has grown, and the 2 kohm source alone drives it from 10 ns on.

### Tune bench against the 80 ns bench

These are from `signoff sim build/work_bench/vco_benchwork.toml tune --corner tt` with the settings above and `signoff sim build/work_bench/vco_study.toml tune80 --corner tt`, the former deck (started from noise, 80 ns at 2 ps, 66 to 80 ns stored), started together from the same netlists. The vco_benchwork configuration is signoff/vco.toml under another name.

| Point | 30 ns, 4 ps (GHz) | 80 ns, 2 ps (GHz) | Frequency error | Swing error |
|---|---|---|---|---|
| low 0.2 V | 2.27652 | 2.27661 | -0.004% | +0.81% |
| low 0.4 V | 2.35584 | 2.35575 | +0.004% | +0.76% |
| low 0.6 V | 2.47690 | 2.47779 | -0.036% | +0.65% |
| low 0.8 V | 2.61837 | 2.61983 | -0.056% | +0.63% |
| low 1.0 V | 2.73271 | 2.73470 | -0.073% | +0.68% |
| low 1.2 V | 2.81147 | 2.81378 | -0.082% | +0.70% |
| low 1.4 V | 2.85610 | 2.85825 | -0.075% | +0.71% |
| low 1.6 V | 2.86943 | 2.87143 | -0.070% | +0.72% |
| high 0.2 V | 2.73135 | 2.73025 | +0.040% | +0.48% |
| high 0.4 V | 2.81278 | 2.81118 | +0.057% | +0.52% |
| high 0.6 V | 2.93726 | 2.93659 | +0.023% | +0.58% |
| high 0.8 V | 3.08690 | 3.08714 | -0.008% | +0.66% |
| high 1.0 V | 3.21458 | 3.21542 | -0.026% | +0.64% |
| high 1.2 V | 3.30592 | 3.30656 | -0.019% | +0.58% |
| high 1.4 V | 3.36465 | 3.36538 | -0.022% | +0.56% |
| high 1.6 V | 3.39393 | 3.39417 | -0.007% | +0.56% |

The short run took 92 s of elapsed time (tune_run_s_per_ns 0.19) against 571 s (0.45) for the former deck, with both running side by side.

The device stress figure settles more slowly than frequency and swing. The short run gives stress_max_v = 1.863 V against 1.827 V, at core 2's pair in the high band at 1.6 V. In the short run core 2's gate bias (g2p) rises from 1.563 V to 1.596 V through the stored window, against 1.600 V in the 80 ns run, so core 2's source node sits lower and the pair's drain-source peak higher. The figure therefore reads up to 2% high, which errs on the safe side of the device_stress row but can fail it near 1.95 V. The varactor gate nodes still drift in the 80 ns run as well (xvar2.gph by 15 mV over 66 to 80 ns), so neither run is fully settled there.

The match bench gives 1123.2 mVppd (low band) and 1508.3 mVppd (high band) at tt with the same start and step, and 0.24 s per simulated ns (`signoff sim build/work_bench/vco_benchwork.toml match --corner tt --samples 0`).

Not run with the new settings: the tune bench at ss_cold and ff_hot, the match bench's mismatch samples, and the step study at any other corner.

## vtune ripple

The tune bench prints the ripple on the vtune pin at every point, as the highest less the lowest sample of v(vtune) over the stored window, drift included (tune_low_0v2_vtune_ripple_mv and so on). vtune_ripple_max_mv is the largest of the sixteen. A test with a known answer (a 35 mV, 5 GHz sine on a 2 ps grid gives exactly 70 mV) holds the measurement.

From the same short tune run at tt:

| vtune (V) | Low band (mV) | High band (mV) |
|---|---|---|
| 0.2 | 37.44 | 22.35 |
| 0.4 | 26.38 | 26.24 |
| 0.6 | 23.37 | 31.43 |
| 0.8 | 32.66 | 35.24 |
| 1.0 | 34.62 | 33.96 |
| 1.2 | 25.12 | 26.92 |
| 1.4 | 15.39 | 18.51 |
| 1.6 | 11.56 | 12.95 |

vtune_ripple_max_mv is 37.44 mV. The 80 ns run gives 37.31 mV, and every point of the two runs agrees within 1.4 mV. The figure depends on the bench's 2 kohm tuning source, which stands in for the loop filter.

## Start-up and mode steps

The start-up and mode benches start from noise and run 200 ns and 650 ns, and at a 2 ps largest step they were the longest runs of CI (about 400 s and 340 s a corner). We ran both at a 4 ps largest step at tt and ss_cold in a scratch configuration (signoff/vco.toml with copies of the two decks at 4 ps, `signoff sim build/work_me/step.toml startup4 --corner CORNER` and `mode4`) and compared them with the 2 ps runs of the CI run of commit 18c9f9e, both on the extracted core.

| Figure | tt, 2 ps | tt, 4 ps | ss_cold, 2 ps | ss_cold, 4 ps |
|---|---|---|---|---|
| t90_ns (low band, vtune 0.2 V) | 49.89 | 49.10 | 61.12 | 60.51 |
| startup_high_0v2_t90_ns | 25.70 | 25.41 | 31.14 | 30.65 |
| settle_ns (change to the low band) | 38.16 | 38.00 | 44.71 | 44.46 |
| mode_en_on_settle_ns | 25.14 | 24.88 | 30.70 | 30.29 |
| startup_low_0v2_f_ghz | 2.2817 | 2.2818 | 2.3585 | 2.3587 |
| mode_band_high_f_ghz | 3.2635 | 3.2597 | 3.3940 | 3.3884 |
| ngspice time per simulated ns (s), startup | 0.508 | 0.179 | 0.507 | 0.188 |

At 4 ps the times lie within 1.6% of the 2 ps runs (most read shorter) and the frequencies up to 0.17% lower, and the benches run 2.7 to 2.8 times faster. Their rows have over 130 ns of margin against 200 ns, and the frequencies only place each tone in its band's window, so both benches now run at 4 ps.


## Settled tuning points

Every tuning point of the tune bench starts with the core's slow inner nodes at their settled mean. For the first 12 ns, while the swing grows from the kick, a bench servo holds each slow node at its own bias node. After 12 ns the servos draw no current, and weak keepers hold only the varactor gates' means at the ladder (below). Each point runs 70 ns at a 4 ps largest step and is measured over 56 to 70 ns. The point files that the model bench reads keep their names and columns.

All figures in this section are from the extracted core. The bench figures come from `signoff sim signoff/vco.toml tune --corner CORNER`. The study runs are the deck that this command wrote for the corner, with every slow node saved and only the named points in the control block, run by `ngspice -b run.sp` beside signoff's header and start-up file. They are not part of the project.

| Nodes | Held at | Own DC path |
|---|---|---|
| xvar1_gph, xvar1_gnh, xvar2_gph, xvar2_gnh | vbh | 1 Mohm |
| xvar1_gpl, xvar1_gnl, xvar2_gpl, xvar2_gnl | vbl | 1 Mohm |
| g2p, g2n | vdd (vddm) | 25 kohm |
| xcouplep_sx, _sy, xcouplen_sx, _sy (Cx/Cy switch) | vsw | 50 kohm each |
| xccp_sx, _sy, xccn_sx, _sy (Cc switch) | vsw | 50 kohm each |
| xbandsw_sp, xbandsw_sn (Csw switch) | vsw | 50 kohm each |

A node whose only DC path is its bias resistor settles where the resistor carries no mean current, so its mean is its bias node's voltage, and that is where the servo puts it. The switch that is on pumps its Cy side below its Cx side (about 0.09 V for the coupling switch at tt), but the pair's mean still settles at vsw. The servos hold that mean, and the channel, far stronger than the servo, sets the difference while the holds are on: in a study run at ss_cold the Cc switch nodes sat within 1.2 mV of their settled values from 4 to 12 ns.

### The servo

Each servo (start_servo in the deck) senses its node through a 1 ns low-pass and feeds 1 mS times (bias − mean) back into it, multiplied by a gate source that falls to zero at 12 ns. Its bias input is a node voltage, so it draws nothing from the ladder. At the carrier it is a small inductive load, which raised the frequency by 0.32 to 0.34% while the holds were on. The servos cost no measurable run time: 0.163 s per simulated ns against 0.161 before.

We first tried a bench switch with a 1 µH inductor and 1 kohm in series (the same load at the carrier). Two of its five study runs, one of them at a 2 ps step, stopped at 7 to 8 ns with a time step too small, reported at a logic node. A servo with two 1 ns poles sized to each node was worse at ss_cold: it held core 2's gates poorly, the frequency wandered by 0.4% during the hold, and g2n was 13 mV low just after release (drift +0.157% against +0.110%). Releasing the servos over 10 to 16 ns in place of at 12 ns changed nothing (+0.112%).

### Varactor gates in long runs

In oscillation ngspice's model of the varactor leaks a charge error into its gate. One varactor of the high group (w = 130, l = 0.5, nf = 26) behind its MIM capacitor, driven at 3.087 GHz with 0.66 V from vdd and held at the ladder by 1 µH, drew a mean 15 to 17 nA at a 4 ps step, 26 to 70 nA at 1 ps and 7.5 nA with reltol 1e-5, while a linear 0.6 pF capacitor in its place drew under 1 nA. The device model has no gate current (igcmod and igbmod are 0), so the error is the simulator's and not the circuit's. The single-varactor deck used signoff's tt header. In the whole macro at tt, high band at 0.6 V, the gates walked away from the ladder at about 20 mV/µs after release, and gates held 40 mV above the ladder until 12 ns barely moved afterwards, with the frequency 0.66% lower. Over a long run this matters, so every run keeps each varactor gate's mean at its ladder node from 12 ns on, with the same servo at 200 µS behind a 10 ns low-pass (xkv1gph and so on, gated by keep), which is about 1 µS of susceptance at the carrier. That is also where the 1 Mohm settles the gate once the swing has settled, so the keepers stand in for microseconds of settling and the long runs repeat the tuning point exactly until its window ends.

### Long runs

One point per band, the low and high band at vtune 0.6 V, runs to 300 ns in the SETTLE RUNS block of the control section and writes settle_{band}_{vtune}.txt. In study runs at tt these two drifted more than the other points tried with the holds in place (the low band at 0.2 V by -0.013%, the high band at 1.0 V by +0.002%). The post script prints the drift from the stored window to the last 14 ns, signed, for frequency and swing, and the larger magnitude of the two frequency drifts as settle_drift_max_pct, which the project row tuning_settle holds at 0.05% or less.

The window was chosen at ss_cold, where the low band settles slowest. There the frequency rises, and the swing falls, with a time constant of 30 to 35 ns that no bias node sets: core 1's tail node s1 rises 2.9 mV and the tail gate falls 3.5 mV from an early window to the end, with the Cc switch nodes up to 4 mV off and settling alongside. A study run of the low band's 0.2 V point at ss_cold drifted -0.062% (swing -2.1%) the same way. From `signoff sim signoff/vco.toml tune --corner ss_cold`, extracted core:

| Stored window (ns) | Keepers from (ns) | settle_low_drift_pct | settle_high_drift_pct |
|---|---|---|---|
| 16 to 30 | 30 | +0.1104 | +0.0288 |
| 36 to 50 | 12 | +0.0659 | +0.0076 |
| 46 to 60 | 12 | +0.0471 | +0.0010 |
| 56 to 70 | 12 | +0.0329 | -0.0007 |

The bench stores 56 to 70 ns. From `signoff sim signoff/vco.toml tune --corner CORNER` with that window:

| Corner | settle_low_drift_pct | settle_high_drift_pct | settle_low_swing_drift_pct | settle_high_swing_drift_pct |
|---|---|---|---|---|
| tt | -0.0001 | -0.0048 | -0.017 | -0.002 |
| ss_cold | +0.0329 | -0.0007 | -0.193 | -0.079 |
| ff_hot | +0.0018 | -0.0009 | -0.014 | -0.003 |

Before the holds, study runs of the former deck at tt (every node saved, the points run to 300 ns) drifted -0.161% in frequency and -0.84% in swing at the high band's 0.6 V point, and -0.021% and -0.93% at the low band's 0.2 V point. With the holds and without keepers the high band still drifted -0.072%, nearly all of it the varactor charge error.

### Effect on the tuning points

The holds lower most frequencies, because without them the varactor gates of the running tank sat below the ladder in the window (10 to 14 mV at the high band's 0.6 V point in the study run). At tt, from `signoff sim signoff/vco.toml tune --corner tt` before the holds and with the holds and the 16 to 30 ns window (keepers in the long runs only), extracted core:

| vtune (V) | Low band before (GHz) | Low band after (GHz) | High band before (GHz) | High band after (GHz) |
|---|---|---|---|---|
| 0.2 | 2.28074 | 2.27950 | 2.92966 | 2.92538 |
| 0.4 | 2.38110 | 2.37663 | 2.99649 | 2.98954 |
| 0.6 | 2.53667 | 2.53040 | 3.09653 | 3.08850 |
| 0.8 | 2.71640 | 2.70851 | 3.21099 | 3.20337 |
| 1.0 | 2.86190 | 2.85702 | 3.30743 | 3.30236 |
| 1.2 | 2.96152 | 2.96048 | 3.37545 | 3.37279 |
| 1.4 | 3.01239 | 3.01249 | 3.41825 | 3.41625 |
| 1.6 | 3.02517 | 3.02533 | 3.43778 | 3.43507 |

Core 2's gate bias is settled in the window, and its pair's largest drain-source peak in the high band at vtune 1.6 V fell from 1.791 V to 1.739 V at tt in that run. stress_max_v at tt is set elsewhere (1.8174 V before, 1.8172 V after, at the gate-drain of tail 1's gate pull-down, whose gate is the lb_off logic level).

With the 56 to 70 ns window the band figures are:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| f_low_ghz | 2.27908 | 2.35300 | 2.22773 |
| f_high_ghz | 3.43519 | 3.51550 | 3.34579 |
| overlap_pct | 3.440 | 2.239 | 4.810 |
| kvco_max_ghz_v | 0.8925 | 0.9245 | 0.8231 |
| vout_min_mvppd | 828.7 | 803.6 | 823.1 |
| stress_max_v | 1.8170 | 1.8054 | 1.9023 |

### Run time

ngspice's elapsed time for the whole bench on one thread, from the run logs of the commands above (16 points and the two long runs):

| Corner | 30 ns points, no holds (s) | 70 ns points with holds (s) | s per simulated ns |
|---|---|---|---|
| tt | 77.3 | 276.5 | 0.161 |
| ss_cold | | 273.3 | 0.159 |
| ff_hot | | 275.0 | 0.160 |

The servos and keepers cost no measurable run time. The model bench runs the same sixteen points without the long runs, beside its own decks.

## Tail settling

The mode bench reads each running tail's current as the voltage across its degeneration resistors (xtail1_s to xtail1_x and so on), averaged over whole cycles of the segment's final tone, about 2 ns. Its settled value is not the segment's last mean, because vbf recovers from each switching kick with a time constant of about 80 us and is still off its rest at the segment's end. vbf rests exactly at the reference node (no DC current flows in the 1 Mohm), so the bench takes V(iref) - V(vbf) over the last window as the remaining offset. Before the transient it runs four operating points (en high in each band, the reference current 1% up and down) and takes each tail's relative sensitivity S to its gate from them, 0.15 to 0.16 %/mV with 4 kohm units (0.24 %/mV with the earlier 2 kohm units). The settled value is the last mean times (1 + S times the offset), and the settling time is where the cycle mean enters and stays within 1% of it.

The bench prints every tail's settling time after en and after each band change, the offset at each segment's end (vbf_offset_EVENT_mv) and the correction (tailN_EVENT_correction_pct), which says how far from settled the segment's end still is. A tail that is not within 1% at its segment's end gets no figure, and the row tail_settle (at most 200 ns) then fails as not measured. A copy of the deck with the reference current held 1% high through the whole transient gave S of 0.241 to 0.243 %/mV in oscillation at tt, against 0.240 from the operating points (schematic, 2 kohm units). In the CI run of commit a737791 the offsets at the segments' ends are at most 1.19 mV and the corrections at most 0.18%, and every tail settles within 8.98 ns.

## Idle tails

A switched-off tail's source and resistor nodes float behind its open source switch. The mode bench prints each idle tail's two nodes (idle_tailN_s_EVENT_v and idle_tailN_x_EVENT_v, the mean over the last 50 ns of each segment where the tail is off, and over the window with en low) and the lowest and highest of them (idle_tail_min_v, idle_tail_max_v). No row holds them. In the CI run of commit a737791 (extracted core) they sat between 0.853 and 1.102 V at tt, 0.816 and 1.056 V at ss_cold and 0.874 and 1.026 V at ff_hot. With its gate on vbf (1.283 V at ff_hot, read in the record of a mode bench run at ff_hot on the same core, before the buffer's source switches) each idle tail there is left with 0.26 to 0.41 V of gate-source voltage, in weak inversion, and its node rises until its leakage equals the open switch's. So no switch sees more than about 1 V, and a tail that turns on first discharges its source node, which the tail settling times include.

## Gate drive

The tune bench prints, at every point, the fundamental of core 2's differential gate swing (g2p - g2n) over that of the tank that drives it (t2p - t2n in the high band, t1p - t1n in the low band), and the smallest of each band (gate_drive_min_high, gate_drive_min_low). The four coupling switches' gate nets (xcouplep_sg and so on) are saved, so their devices count in stress_max_v.
