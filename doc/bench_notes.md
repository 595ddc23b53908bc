# Bench notes

## Tuning points

Every tuning point of the tune bench, and both points of the match bench, starts from a differential current pulse of 2 mA for 0.2 ns into each tank (ikick1 across t1p and t1n, ikick2 across t2p and t2n). The seeded thermal noise sources of the tanks stay beside the pulses. A point runs 30 ns with a 4 ps largest step and trapezoidal integration, and ngspice stores 16 to 30 ns. In the tune bench a 20 ohm switch also holds vtune on its source for the first 10 ns. The start-up and mode benches still start from noise alone, because their figures are start-up and settling times.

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

