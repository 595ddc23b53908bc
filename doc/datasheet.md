# Edevo datasheet

Edevo is a dual-band LC VCO hard macro in SKY130 for the clock synthesizer of a multi-rate SerDes. It covers 2.40 to 3.25 GHz in two bands. Each band has its own NMOS cross-coupled core on its own tank, and the two cores are switched and decoupled from each other. The output is always taken from core 2's tank through a differential source follower. In the high band core 2 oscillates on its own. In the low band core 1 oscillates, core 2's cross-coupling is opened, and core 2 amplifies core 1's signal into its own tank, which a switched capacitor (Csw) pulls down towards the low band.

![Drawn VCO core](vco_core_layout.png)

The core (pairs, tails, varactor arrays, switches, bias ladder and vtune decoupling) is drawn in Magic. The two inductors, the output buffer and the control logic sit outside the drawn core and are simulated from their schematics, the logic from its synthesised netlist.

## Pins

| Pin | Direction | Operating range | Use |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | inductor centre taps, cores, buffer, bias ladder, logic |
| vss | ground | 0 V | |
| vtune | analog in | 0.2 to 1.6 V | source and drain of every varactor, 20 pF of MIM decoupling to vss inside the core |
| iref | analog in | 100 uA into the pin | reference of every tail and buffer sink |
| en | logic in | 0 or vdd | 1 runs the oscillator |
| band | logic in | 0 or vdd | 1 selects the high band, 0 the low band |
| outp, outn | analog out | common mode 0.95 V or more | differential output to a CML divide-by-2 clock input |

The outputs were simulated only into the testbench load, which is a wire pi of 30 ohm and 60 fF per leg followed by the clock input of a CML divide-by-2 (about 11 fF per side in the buffer bench, schematic).

### Absolute maximum ratings

The macro uses the kit's 1.8 V devices, rated at 1.95 V. The project's device_stress row holds the largest gate-source, gate-drain and drain-source voltage in the core and buffer, peaks included, under that rating. Nothing outside the operating ranges above was simulated, so only the limits below can be given.

| Pin or condition | Limit | Basis |
|---|---|---|
| vdd | 1.89 V | Not characterised above the operating range. At 1.89 V (ff_hot, extracted) the largest device voltage is already 1.903 V against 1.95 V. |
| vtune, lowest | about 0.08 V | Below it a varactor's gate-source voltage passes 1.95 V. This is the design review's hand figure and was not simulated. |
| vtune, highest | 1.6 V | Not characterised above the operating range. |
| iref | 100 uA | Not characterised at other currents. |
| en, band | 0 V to vdd | Standard-cell inputs on 1.8 V devices. Not characterised outside the rails. |
| outp, outn | none given | The outputs were not characterised against an external source. The largest buffer device voltage is 1.26 V (ss_cold, buffer bench with 0.7 V input peaks, schematic). |
| temperature | -40 to 85 C | Not characterised outside the specification's corners. |

## Modes

The control logic decodes en and band into run, lb_on and hb_on and their complements (run_n, lb_off, hb_off). A tail is turned off by pulling its mirror gate low, so no switch sits in a current path. The bias ladder has no enable and stays on in every mode, so the varactor gate nodes are settled when en rises.

| en | band | run, lb_on, hb_on | Oscillating core | Switches | Tails | Output |
|---|---|---|---|---|---|---|
| 0 | either | 0, 0, 0 | none | every switch open, buffer sinks off | all off | no tone |
| 1 | 0 | 1, 1, 0 | core 1 | Cc closed (tank 1 drives core 2's gates), Csw closed across tank 2, core 2's cross-coupling (Cx, switch, Cy) open | core 1 3.0 mA, core 2 4.5 mA | low band from tank 2, with core 2 as a tuned amplifier |
| 1 | 1 | 1, 0, 1 | core 2 | core 2's cross-coupling closed, Cc and Csw open | core 1 off, core 2 4.0 mA | high band from tank 2 |

The buffer sinks (0.6 mA per side) follow run. In the mode bench (`signoff run signoff/vco.toml`, extracted core, vtune 0.9 V) the output reaches and keeps 90% of its final swing and stays within 1% of its final frequency 24.9 ns after en rises into the high band, 38.0 ns after a change to the low band and 1.4 ns after the return to the high band at tt. The slowest event at any corner is the change to the low band at ss_cold (44.5 ns). With en low the macro draws 20.4 uA at tt, 17.9 uA at ss_cold and 23.7 uA at ff_hot, most of it in the bias ladder, and the residue at the output is at most 8.0 mVppd.

## Results

Every figure in this section comes from one `signoff run signoff/vco.toml` at the specification's three corners, the one that `.ci/run` made in a clean clone of commit 4f66a2f, unless its source says otherwise.

| Corner | Process | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical | typical |
| ss_cold | ss | 1.71 V | -40 C | high | low |
| ff_hot | ff | 1.89 V | 85 C | low | high |

The source column names what each figure was simulated on.

- extracted: `signoff run signoff/vco.toml`, extracted core. The core is simulated from its extracted layout (Magic, capacitance only, fingers merged back into multi-finger devices) with the inductors, buffer, control logic and bench divider from their schematics. signoff's own table labels these rows "on the schematic" because schematic cells take part in them, while the run's cell list reads "vco_core, extracted by the project".
- schematic: the same run, in a bench that holds schematic cells only (varactor_noise on the varactor cell, buffer on the buffer and bias cells with the divider).
- model: model estimate, same run. The model works from small-signal runs of the extracted core (model notes).
- RTL and routed logic: the same run's logic and flow commands, which run the Icarus testbenches on the RTL and the OpenROAD flow on the control logic.

Tuning is swept at eight points per band, 0.2 to 1.6 V in 0.2 V steps.

### Specification rows

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| band_low_edge | at most 2.40 GHz | 2.281 | 2.359 | 2.228 | extracted | met |
| band_high_edge | at least 3.25 GHz | 3.438 | 3.517 | 3.348 | extracted | met |
| band_overlap | at least 1% | 3.26 | 1.91 | 4.69 | extracted | met |
| kvco | at most 1.2 GHz/V | 0.899 | 0.924 | 0.829 | extracted | met |
| output_swing | at least 400 mVppd | 838.4 | 826.4 | 829.9 | extracted | met |
| output_swing_mismatch | at least 400 mVppd, 8 samples at tt | 826.8 to 860.6 | | | extracted | met |
| supply_current | at most 12 mA, at tt | 9.05 | | | extracted | met |
| startup | at most 200 ns | 49.1 | 60.5 | 48.5 | extracted | met |
| function_typical | at most 200 ns, at tt | 38.0 | | | extracted | met |
| function | at most 200 ns | 38.0 | 44.5 | 37.8 | extracted | met |
| phase_noise_2g5 | at most -108 dBc/Hz | -90.15 | -89.46 | -90.24 | model | unmet |
| phase_noise_3g125 | at most -108 dBc/Hz | -90.50 | -89.86 | -90.38 | model | unmet |
| phase_noise_3g125_stretch | at most -114 dBc/Hz, gates nothing | -90.50 | -89.86 | -90.38 | model | unmet |
| model_agreement | at most 1.5% | 1.317 | 2.127 | 1.906 | model against extracted | met at tt, unmet at ss_cold and ff_hot |
| logic_bench | 0 failures | 0 | | | RTL | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL | met |
| logic_routing | 0 violations | 0 | | | routed logic | met |
| logic_slack | at least 0 ns | 0.2975 | | | routed logic | met |

The weakest output is always the low band at vtune 0.2 V, where tank 2 sits furthest above the low-band signal. Start-up is slowest in the low band at vtune 0.2 V (at most 60.5 ns, against 30.7 ns for the high band). The phase-noise rows are discussed below. The model's frequency lies within 1.32% of the tuning transients at tt but reads 2.13% low at ss_cold (low band at 0.2 V) and 1.91% high at ff_hot (high band at 1.0 V). In the high band core 2's coupling switch turns off near the top of each cycle and clips the gate drive, which a model built at the bias point cannot see (model notes). The logic's worst slack is the hold slack at the fast corner, with a 5% derate.

### Project rows

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| device_stress | at most 1.95 V | 1.817 | 1.894 | 1.903 | extracted | met |
| loop_gain | at least 2 | 2.46 | 2.63 | 2.24 | extracted | met |
| varactor_gate_noise | at most 10 nV/rtHz at 1 MHz | 9.78 | 9.70 | 9.60 | schematic | met |
| divider_headroom | at least 0 V | 0.239 | 0.045 | 0.373 | schematic | met |

The loop gain is the small-signal figure of each core at the bottom of its band, with the varactors' estimated series resistance included. Core 2's loop gain in the high band is 2.59 at tt, 2.63 at ss_cold and 2.40 at ff_hot. The design review asks for 2.5 there in its band-switch item, so that item stays open. The varactor gate noise holds with little margin, because array 2 is small and puts little capacitance on each gate node to filter its 1 Mohm resistor. The divider keeps only 45 mV of headroom at ss_cold.

### Other figures

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| supply current, low band, largest over vtune (mA) | 9.05 | 9.09 | 9.14 | extracted |
| supply current, high band, largest over vtune (mA) | 5.37 | 5.33 | 5.44 | extracted |
| supply current with en low (uA) | 20.4 | 17.9 | 23.7 | extracted |
| output common mode, lowest over vtune (V) | 1.150 | 0.986 | 1.305 | extracted |
| start-up to 90%, low band, high band (ns) | 49.1, 25.4 | 60.5, 30.7 | 48.5, 24.3 | extracted |
| loop gain, core 1, core 2 | 2.46, 2.59 | 2.74, 2.63 | 2.24, 2.40 | extracted |
| vtune ripple at twice the tank frequency, largest (mVpp) | 14.0 | 15.1 | 13.9 | extracted |
| buffer gain at 2.4 GHz, 3.25 GHz, 0.65 Vppd in | 0.906, 0.873 | 0.920, 0.891 | 0.889, 0.852 | schematic |
| buffer supply current (mA) | 1.21 | 1.19 | 1.23 | schematic |
| divider tail current (mA) | 0.401 | 0.384 | 0.412 | schematic |
| divider input capacitance per side at 3 GHz (fF) | 11.4 | 11.7 | 11.1 | schematic |
| largest buffer device voltage (V) | 1.21 | 1.26 | 1.18 | schematic |

## Tuning port

### Static Kvco

The tune bench gives the output frequency at each tuning point (GHz, extracted).

| vtune (V) | tt low | tt high | ss_cold low | ss_cold high | ff_hot low | ff_hot high |
|---|---|---|---|---|---|---|
| 0.2 | 2.281 | 2.930 | 2.359 | 3.006 | 2.228 | 2.853 |
| 0.4 | 2.381 | 2.996 | 2.492 | 3.097 | 2.300 | 2.902 |
| 0.6 | 2.537 | 3.097 | 2.677 | 3.224 | 2.423 | 2.979 |
| 0.8 | 2.716 | 3.211 | 2.846 | 3.343 | 2.589 | 3.081 |
| 1.0 | 2.862 | 3.307 | 2.964 | 3.428 | 2.753 | 3.183 |
| 1.2 | 2.962 | 3.375 | 3.037 | 3.482 | 2.876 | 3.262 |
| 1.4 | 3.012 | 3.418 | 3.061 | 3.510 | 2.954 | 3.317 |
| 1.6 | 3.025 | 3.438 | 3.064 | 3.517 | 2.986 | 3.348 |
| steepest slope (GHz/V) | 0.899 | 0.572 | 0.924 | 0.633 | 0.829 | 0.509 |
| shallowest slope (GHz/V) | 0.064 | 0.098 | 0.014 | 0.034 | 0.160 | 0.155 |

The steepest slope lies between 0.4 and 0.8 V in every band and corner, and the slope collapses above 1.2 V, most at ss_cold. Near 1.6 V the slope is 3 to 66 times smaller than the steepest slope of the same band and corner, so a loop that parks vtune there sees much less gain. Every corner covers 2.40 GHz in the low band and 3.25 GHz in the high band, but no single band covers 2.986 to 3.006 GHz at all three corners, because the low band tops out at 2.986 GHz at ff_hot and the high band starts at 3.006 GHz at ss_cold. The band for a carrier near 3 GHz must therefore be chosen per part, for example by a calibration, and not by a fixed frequency threshold. The fine vtune sweep in the crossing notes, run outside CI, finds local slopes somewhat steeper than this eight-point grid.

### Kvco at the carriers, dynamic Kvco and pin capacitance

Each varactor's gate is AC-coupled to its tank and biased from the ladder through 1 Mohm, so each gate node is a pole-zero doublet in the path from vtune to frequency. Below the doublet the gate node holds its bias and the whole vtune step appears across the varactor, which gives the static Kvco. Above it each gate node follows vtune through its own varactor, and only part of a vtune step still reaches the varactors. The design review puts that corner at about 50 kHz, which the model does not print. A PLL whose bandwidth lies above it sees the dynamic Kvco, and the doublets add a slow settling tail of a few microseconds (by hand).

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| 2.5 GHz, low band: vtune (V) | 0.587 | 0.459 | 0.712 | model |
| static Kvco (GHz/V) | 0.908 | 0.925 | 0.854 | model |
| dynamic to static Kvco ratio | 0.791 | 0.777 | 0.805 | model |
| dynamic Kvco (GHz/V) | 0.718 | 0.719 | 0.688 | model |
| vtune pin capacitance at 1 MHz (pF) | 26.88 | 24.83 | 29.02 | model |
| phase noise at 1 MHz from 1 nV/rtHz on vtune (dBc/Hz) | -123.85 | -123.68 | -124.38 | model |
| 3.125 GHz, high band: vtune (V) | 0.581 | 0.417 | 0.776 | model |
| static Kvco (GHz/V) | 0.588 | 0.533 | 0.547 | model |
| dynamic to static Kvco ratio | 0.756 | 0.710 | 0.789 | model |
| dynamic Kvco (GHz/V) | 0.445 | 0.378 | 0.431 | model |
| vtune pin capacitance at 1 MHz (pF) | 26.93 | 25.20 | 28.57 | model |
| phase noise at 1 MHz from 1 nV/rtHz on vtune (dBc/Hz) | -127.62 | -128.48 | -128.25 | model |

The pin capacitance is the 20 pF of decoupling inside the core plus the varactor arrays, with the bench's 2 kohm tuning source taken out. With that 2 kohm it makes a pole near 3 MHz (by hand), which the loop filter must allow for. The varactors also pump the tuning line at twice the tank frequency, and behind the bench's 2 kohm the vtune pin carries up to 15.1 mVpp of ripple (ss_cold, extracted). The spur this gives was not computed.

The tuning-noise sensitivity is the phase noise at 1 MHz that a white 1 nV/rtHz on vtune gives through the static Kvco. For another density, add 20·log10 of it in nV/rtHz. Because 1 MHz lies above the doublets, the dynamic Kvco would give 1.9 to 3.0 dB less (by hand, from the ratios above). The phase-noise estimate below takes the tuning source as noiseless, so the loop filter's own noise must be added to it.

## Phase noise

ngspice has no periodic noise analysis, so phase noise is a model estimate at 1 MHz offset, built from `.noise` at the bias point with Leeson's formula and separate FM terms for every varactor gate node and for the tail (model notes). Every figure below is a model estimate from the same run, in dBc/Hz unless another unit is given.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.5 GHz: loaded Q | 6.88 | 6.67 | 6.99 |
| noise factor F | 6.04 | 6.30 | 5.75 |
| pair and tail flicker corner (MHz) | 456 | 585 | 424 |
| Leeson white term | -116.76 | -117.14 | -116.53 |
| Leeson with the flicker factor | -90.15 | -89.46 | -90.25 |
| gate FM, eight nodes | -119.00 | -119.09 | -118.99 |
| tail FM | -186.0 | -145.1 | -141.0 |
| estimate without the flicker factor | -114.72 | -114.99 | -114.57 |
| pn_2g5_dbc, the row's figure | -90.15 | -89.46 | -90.24 |
| 3.125 GHz: loaded Q | 7.63 | 7.30 | 7.74 |
| noise factor F | 7.51 | 7.65 | 7.27 |
| pair and tail flicker corner (MHz) | 534 | 664 | 510 |
| Leeson white term | -117.80 | -118.10 | -117.47 |
| Leeson with the flicker factor | -90.51 | -89.87 | -90.39 |
| gate FM, eight nodes | -116.76 | -116.88 | -116.74 |
| tail FM | -132.68 | -123.71 | -128.97 |
| estimate without the flicker factor | -114.18 | -113.95 | -113.94 |
| pn_3g125_dbc, the row's figure | -90.50 | -89.86 | -90.38 |

The estimate without the flicker factor is the power sum of the white Leeson term and the gate and tail FM terms. The row's figure is the Leeson term with the flicker factor plus the same FM terms.

Both phase-noise rows and the stretch row are unmet, by about 18 dB against -108 dBc/Hz and 24 dB against -114 dBc/Hz. The miss comes from Leeson's (1 + f_c/Δf) factor. In the kit's models the 1/f noise of the pair and tail equals their thermal noise at 420 to 660 MHz at the bias point, so at 1 MHz the factor multiplies the whole Leeson term by about 420 to 660 (26 to 28 dB). The factor assumes that every device's 1/f noise reaches the phase in full. In a symmetric cross-coupled pair most of it is converted only through asymmetry and through the varactors' AM-to-PM conversion, so the factor is a bound and not a prediction. We keep it as the rows' figure because the model was specified with that formula, and print the estimate without it beside it. Without the factor the estimate clears -108 dBc/Hz by at least 5.9 dB at every corner, and at 3.125 GHz it sits within 0.1 dB of the stretch goal (-114.18 at tt, -113.95 at ss_cold, -113.94 at ff_hot). Longer pairs were checked on the device alone (model notes): at 0.3, 0.5 and 1 um the factor is still 16.5, 12.6 and 6.6 dB at 1 MHz, and a 1 um pair's gate capacitance alone would exceed the whole high-band tank, so the rows are out of reach under this formula.

In the high band the FM noise of array 2's gate nodes is the largest term once the flicker factor is left out, 0.7 to 1.2 dB above the white Leeson term, and the tail's FM term stays at least 6.8 dB below it (ss_cold). The model leaves out the pair's triode region at the troughs, the noise of the switches and buffer beyond the loss they add, noise on vtune, iref and vdd, and AM noise. Its varactor loss is an estimate of 120 ohm per finger.

## Plots

`make plots` draws these from the same run. Frequency, Kvco and swing are at the three corners, with the model's frequency curves drawn as lines over the transistor points. Phase noise and start-up are at tt.

![Frequency against vtune, extracted core and model](plots/frequency.png)

![Kvco between adjacent tuning points, extracted core](plots/kvco.png)

![Output swing against vtune, extracted core](plots/swing.png)

![Phase noise at tt, model estimate](plots/phase_noise.png)

![Start-up envelope at tt, extracted core](plots/startup.png)

## Not run

- The corner crossings (sf, fs and ss at 1.71 V and 85 C, ff at 1.89 V and -40 C, ss and ff with the other passive corner) and the 50 mV vtune sweep are not part of this run. They were run once outside CI with the tune, start-up and loop-gain benches only, and their figures are in the crossing notes. The mode, match, varactor_noise, varactor_q and buffer benches and the model were not run at the crossings.
- Mismatch was run at tt only, eight samples of both bands at vtune 0.2 V.
- The varactor_q bench was not run in this run, because no row uses it. Its earlier figures are in the design review.
- The buffer bench runs the buffer's schematic from a sine source, not inside the macro with the real tank. The buffer is not laid out, its well junction is a fixed estimate, and it has no mismatch or sf and fs run.
- There is no periodic steady-state or periodic noise analysis in ngspice, so every phase-noise figure is an estimate from `.noise` at the bias point, and no transient-noise check of it was made.
- The varactors' gate and channel resistance is not extracted. The loop-gain bench and the model carry an estimate of 120 ohm per finger, and the extraction is capacitance only, so wiring resistance is left out as well.
- The inductors are lumped models (Q of 10 at 3 GHz, capacitance scaled from the kit's spirals). They are neither drawn nor solved electromagnetically.
- vtune below 0.2 V and above 1.6 V was not simulated. The 0.08 V absolute minimum is a hand figure.
- Frequency pushing by vdd, supply rejection and sensitivity to iref were not run. Supply and temperature move only with the corners.
- The spur from the vtune ripple and the phase noise added by a real loop filter were not computed.
- The analog benches use the synthesised netlist of the control logic. The routed logic enters only the flow's routing and slack rows.
- CI was run on two cores of this machine (`taskset -c 0,1`, 881 s), not on a 2-core machine.
