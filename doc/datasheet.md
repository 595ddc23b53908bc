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
| en | logic in | 0 or vdd | 1 runs the oscillator once the bias has settled after power-up (Modes) |
| band | logic in | 0 or vdd | 1 selects the high band, 0 the low band |
| outp, outn | analog out | common mode 0.95 V or more | differential output to a CML divide-by-2 clock input |

The outputs were simulated only into the testbench load, which is a wire pi of 30 ohm and 60 fF per leg followed by the clock input of a CML divide-by-2 (about 11 fF per side in the buffer bench, schematic).

### Absolute maximum ratings

The macro uses the kit's 1.8 V devices, rated at 1.95 V. The project's device_stress row holds the largest gate-source, gate-drain and drain-source voltage in the core and buffer, peaks included, under that rating. Nothing outside the operating ranges above was simulated, so only the limits below can be given.

| Pin or condition | Limit | Basis |
|---|---|---|
| vdd | 1.89 V | Not characterised above the operating range. At 1.89 V (ff_hot, extracted) the largest device voltage is already 1.907 V against 1.95 V. |
| vtune, lowest | about 0.08 V | Below it a varactor's gate-source voltage passes 1.95 V. This is the design review's hand figure and was not simulated. |
| vtune, highest | 1.6 V | Not characterised above the operating range. |
| iref | 100 uA | Not characterised at other currents. |
| en, band | 0 V to vdd | Standard-cell inputs on 1.8 V devices. Not characterised outside the rails. |
| outp, outn | none given | The outputs were not characterised against an external source. The largest buffer device voltage is 1.22 V (ss_cold, buffer bench with 0.7 V input peaks, schematic). |
| temperature | -40 to 85 C | Not characterised outside the specification's corners. |

## Modes

The control logic decodes en and band into run, lb_on and hb_on and their complements (run_n, lb_off, hb_off). Every tail keeps its gate on a bias filtered from iref far below 1 MHz and is turned off by a switch in its source, so enable and band changes never move the tail gates. The bias ladder and the reference have no enable and stay on in every mode, so once charged the varactor gate nodes and the tail bias stay settled through en and band changes. After vdd and iref are applied, the tail bias charges from iref through the filter's 1 Mohm into 80 pF, and each varactor gate node through its own 1 Mohm. en must therefore be raised only after the bias has settled, several 80 us time constants after power-up. The start-up and mode figures below hold from a settled bias. With en raised together with vdd and iref, or tied to the supply, the tail bias has charged for only a small part of its time constant 200 ns later and the output has not started (by hand, not simulated), so that sequence fails the start-up row. The switches that couple core 2's gates have their gates fed from the control through 50 kohm, so that they stay on over the whole cycle.

| en | band | run, lb_on, hb_on | Oscillating core | Switches | Tails | Output |
|---|---|---|---|---|---|---|
| 0 | either | 0, 0, 0 | none | every switch open, buffer sinks off | all off | no tone |
| 1 | 0 | 1, 1, 0 | core 1 | Cc closed (tank 1 drives core 2's gates), Csw closed across tank 2, core 2's cross-coupling (Cx, switch, Cy) open | core 1 3.0 mA, core 2 4.5 mA | low band from tank 2, with core 2 as a tuned amplifier |
| 1 | 1 | 1, 0, 1 | core 2 | core 2's cross-coupling closed, Cc and Csw open | core 1 off, core 2 4.0 mA | high band from tank 2 |

The buffer sinks (0.6 mA per side) follow run. In the mode bench (`signoff run signoff/vco.toml`, extracted core, vtune 0.9 V) the output reaches and keeps 90% of its final swing and stays within 1% of its final frequency 7.1 ns after en rises into the high band, 9.1 ns after a change to the low band and 4.9 ns after the return to the high band at tt. The slowest event at any corner is the change to the low band at ss_cold (12.5 ns). Each running tail's current is within 1% of its settled value at most 5.8 ns (tt), 9.0 ns (ss_cold) and 4.7 ns (ff_hot) after en and each band change, with the tail bias's remaining offset counted (bench notes). With en low the macro draws 16.2 uA at tt, 14.2 uA at ss_cold and 18.8 uA at ff_hot, most of it in the bias ladder, and the residue at the output is at most 2.9 mVppd. A switched-off tail's source node floats between 0.82 and 1.10 V behind its open switch (bench notes, idle tails).

## Results

Every figure in this section comes from one `signoff run signoff/vco.toml` at the specification's three corners, the one that `.ci/run` made in a clean clone of commit a737791, unless its source says otherwise.

| Corner | Process | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical | typical |
| ss_cold | ss | 1.71 V | -40 C | high | low |
| ff_hot | ff | 1.89 V | 85 C | low | high |

The source column names what each figure was simulated on.

- extracted: `signoff run signoff/vco.toml`, extracted core. The core is simulated from its extracted layout (Magic, capacitance only, fingers merged back into multi-finger devices) with the inductors, buffer, control logic and bench divider from their schematics. signoff's own table labels these rows "on the schematic" because schematic cells take part in them, while the run's cell list reads "vco_core, extracted by the project".
- schematic: the same run, in a bench that holds schematic cells only (varactor_noise on the varactor cell, buffer on the buffer and bias cells with the divider).
- model: model estimate, same run. The model works from small-signal, forced large-signal and transient runs of the extracted core (model notes).
- RTL and routed logic: the same run's logic and flow commands, which run the Icarus testbenches on the RTL and the OpenROAD flow on the control logic.

Tuning is swept at eight points per band, 0.2 to 1.6 V in 0.2 V steps, and every point is measured settled (its slow nodes held at their bias while it starts, measured over 56 to 70 ns).

### Specification rows

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| band_low_edge | at most 2.40 GHz | 2.286 | 2.354 | 2.236 | extracted | met |
| band_high_edge | at least 3.25 GHz | 3.423 | 3.486 | 3.355 | extracted | met |
| band_overlap | at least 1% | 2.64 | 1.62 | 3.98 | extracted | met |
| kvco | at most 1.2 GHz/V | 0.892 | 0.938 | 0.829 | extracted | met |
| output_swing | at least 400 mVppd | 799.7 | 813.7 | 786.3 | extracted | met |
| output_swing_mismatch | at least 400 mVppd, 8 samples at tt | 774.9 to 836.2 | | | extracted | met |
| supply_current | at most 12 mA, at tt | 8.70 | | | extracted | met |
| startup | at most 200 ns | 9.23 | 10.38 | 9.62 | extracted | met |
| function_typical | at most 200 ns, at tt | 9.05 | | | extracted | met |
| function | at most 200 ns | 9.05 | 12.45 | 7.71 | extracted | met |
| phase_noise_2g5 | at most -108 dBc/Hz | -116.14 | -117.06 | -115.38 | model | met |
| phase_noise_3g125 | at most -108 dBc/Hz | -113.41 | -114.38 | -112.70 | model | met |
| phase_noise_3g125_stretch | at most -114 dBc/Hz, gates nothing | -113.41 | -114.38 | -112.70 | model | not met |
| model_agreement | at most 1.5% | 0.087 | 0.083 | 0.090 | model against extracted | met |
| logic_bench | 0 failures | 0 | | | RTL | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL | met |
| logic_routing | 0 violations | 0 | | | routed logic | met |
| logic_slack | at least 0 ns | 0.2975 | | | routed logic | met |

The weakest output is the low band at vtune 0.2 V at tt and ff_hot, where tank 2 sits furthest above the low-band signal. Start-up from a settled bias takes at most 10.38 ns (ss_cold, low band), because the tail gates already sit at their bias when en rises and only the source switches close (Modes). The band overlap is thinnest at ss_cold (1.62% against 1%). The phase-noise rows are met by the model's figures, which leave out core 2's gate-feed noise, and are discussed below. The model's frequency, solved from the extracted core's fundamental admittance at the oscillation amplitude, lies within 0.09% of the settled tuning points at every corner. The logic's worst slack is the hold slack at the fast corner, with a 5% derate.

### Project rows

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| device_stress | at most 1.95 V | 1.818 | 1.731 | 1.905 | extracted | met |
| tail_settle | at most 200 ns | 5.75 | 8.98 | 4.72 | extracted | met |
| tuning_settle | at most 0.05% | 0.0100 | 0.0134 | 0.0050 | extracted | met |
| loop_gain | at least 2 | 2.41 | 2.57 | 2.19 | extracted | met |
| varactor_gate_noise | at most 10 nV/rtHz at 1 MHz | 9.78 | 9.70 | 9.60 | schematic | met |
| divider_headroom | at least 0 V | 0.240 | 0.046 | 0.372 | schematic | met |

The loop gain is the small-signal figure of each core at the bottom of its band, with the varactors' estimated series resistance included. Core 2's loop gain in the high band is 2.54 at tt, 2.57 at ss_cold and 2.35 at ff_hot. The design review asks for 2.5 there in its band-switch item, so that item stays open. The varactor gate noise holds with little margin, because array 2 is small and puts little capacitance on each gate node to filter its 1 Mohm resistor. The divider keeps only 46 mV of headroom at ss_cold. The largest buffer device voltage is vdd itself, across the gate of each sink's always-on source switch.

### Other figures

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| supply current, worse band, largest over vtune (mA) | 8.70 | 8.64 | 8.76 | extracted |
| supply current with en low (uA) | 16.2 | 14.2 | 18.8 | extracted |
| output common mode, lowest over vtune (V) | 1.152 | 0.991 | 1.307 | extracted |
| start-up to 90%, low band, high band, vtune 0.2 V (ns) | 9.23, 8.27 | 10.38, 9.45 | 9.62, 8.47 | extracted |
| loop gain, core 1, core 2 | 2.41, 2.54 | 2.70, 2.57 | 2.19, 2.35 | extracted |
| gate drive of core 2, smallest, high band, low band | 0.764, 0.580 | 0.698, 0.542 | 0.787, 0.608 | extracted |
| vtune ripple at twice the tank frequency, largest (mVpp) | 12.9 | 12.5 | 11.5 | extracted |
| tail currents, core 1, core 2 in the high band (mA) | 2.99, 3.99 | 2.97, 3.95 | 3.01, 4.01 | model, bias point |
| buffer gain at 2.4 GHz, 3.25 GHz, 0.65 Vppd in | 0.904, 0.869 | 0.913, 0.881 | 0.887, 0.849 | schematic |
| buffer supply current (mA) | 1.19 | 1.16 | 1.20 | schematic |
| divider tail current (mA) | 0.401 | 0.384 | 0.413 | schematic |
| divider input capacitance per side at 3 GHz (fF) | 11.4 | 11.7 | 11.1 | schematic |
| largest buffer device voltage (V) | 1.80 | 1.71 | 1.89 | schematic |

The gate drive is the fundamental of core 2's differential gate swing over that of the tank that drives it, at the weakest tuning point of each band.

## Tuning port

### Static Kvco

The tune bench gives the output frequency at each tuning point (GHz, extracted).

| vtune (V) | tt low | tt high | ss_cold low | ss_cold high | ff_hot low | ff_hot high |
|---|---|---|---|---|---|---|
| 0.2 | 2.286 | 2.941 | 2.354 | 3.006 | 2.236 | 2.874 |
| 0.4 | 2.383 | 3.003 | 2.486 | 3.090 | 2.306 | 2.921 |
| 0.6 | 2.537 | 3.096 | 2.673 | 3.203 | 2.428 | 2.997 |
| 0.8 | 2.715 | 3.202 | 2.846 | 3.315 | 2.594 | 3.095 |
| 1.0 | 2.863 | 3.295 | 2.970 | 3.400 | 2.758 | 3.193 |
| 1.2 | 2.963 | 3.363 | 3.038 | 3.456 | 2.884 | 3.272 |
| 1.4 | 3.008 | 3.405 | 3.053 | 3.482 | 2.960 | 3.326 |
| 1.6 | 3.018 | 3.423 | 3.055 | 3.486 | 2.988 | 3.355 |
| steepest slope (GHz/V) | 0.892 | 0.530 | 0.938 | 0.567 | 0.828 | 0.493 |
| shallowest slope (GHz/V) | 0.049 | 0.085 | 0.008 | 0.024 | 0.142 | 0.146 |

The steepest slope lies between 0.4 and 0.8 V in every band and corner, and the slope collapses above 1.2 V, most at ss_cold. Near 1.6 V the slope is 3 to 117 times smaller than the steepest slope of the same band and corner, so a loop that parks vtune there sees much less gain. Every corner covers 2.40 GHz in the low band and 3.25 GHz in the high band, but no single band covers 2.988 to 3.006 GHz at all three corners, because the low band tops out at 2.988 GHz at ff_hot and the high band starts at 3.006 GHz at ss_cold. The band for a carrier near 3 GHz must therefore be chosen per part, for example by a calibration, and not by a fixed frequency threshold. The fine vtune sweep in the crossing notes, run outside CI, finds local slopes somewhat steeper than this eight-point grid.

### Kvco at the carriers, dynamic Kvco and pin capacitance

Each varactor's gate is AC-coupled to its tank and biased from the ladder through 1 Mohm, so each gate node is a pole-zero doublet in the path from vtune to frequency. Below the doublet the gate node holds its bias and the whole vtune step appears across the varactor, which gives the static Kvco. Above it each gate node follows vtune through its own varactor, and only part of a vtune step still reaches the varactors. The design review puts that corner at about 50 kHz, which the model does not print. A PLL whose bandwidth lies above it sees the dynamic Kvco, and the doublets add a slow settling tail of a few microseconds (by hand).

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| 2.5 GHz, low band: vtune (V) | 0.558 | 0.420 | 0.691 | model |
| static Kvco (GHz/V) | 0.826 | 0.801 | 0.835 | model |
| dynamic to static Kvco ratio | 0.765 | 0.742 | 0.787 | model |
| dynamic Kvco (GHz/V) | 0.632 | 0.594 | 0.657 | model |
| vtune pin capacitance at 1 MHz (pF) | 27.14 | 25.20 | 29.19 | model |
| phase noise at 1 MHz from 1 nV/rtHz on vtune (dBc/Hz) | -124.67 | -124.94 | -124.58 | model |
| 3.125 GHz, high band: vtune (V) | 0.653 | 0.467 | 0.854 | model |
| static Kvco (GHz/V) | 0.522 | 0.561 | 0.508 | model |
| dynamic to static Kvco ratio | 0.749 | 0.700 | 0.776 | model |
| dynamic Kvco (GHz/V) | 0.391 | 0.393 | 0.395 | model |
| vtune pin capacitance at 1 MHz (pF) | 26.43 | 24.79 | 28.06 | model |
| phase noise at 1 MHz from 1 nV/rtHz on vtune (dBc/Hz) | -128.66 | -128.04 | -128.89 | model |

The pin capacitance is the 20 pF of decoupling inside the core plus the varactor arrays, with the bench's 2 kohm tuning source taken out. With that 2 kohm it makes a pole near 3 MHz (by hand), which the loop filter must allow for. The varactors also pump the tuning line at twice the tank frequency, and behind the bench's 2 kohm the vtune pin carries up to 12.9 mVpp of ripple (tt, extracted). The spur this gives was not computed.

The tuning-noise sensitivity is the phase noise at 1 MHz that a white 1 nV/rtHz on vtune gives through the static Kvco. For another density, add 20·log10 of it in nV/rtHz. Because 1 MHz lies above the doublets, the dynamic Kvco would give 2.1 to 3.1 dB less (by hand, from the ratios above). The phase-noise estimate below takes the tuning source as noiseless, so the loop filter's own noise must be added to it.

## Phase noise

ngspice has no periodic noise analysis, so phase noise is a model estimate (model notes). It is the power sum of Leeson's white term and the FM of the slow noise sources listed below. It leaves out the thermal noise of core 2's 25 kohm gate-feed resistors, so its 3.125 GHz figures are optimistic. The white term takes F from `.noise` of the running core at its bias point, the loaded Q from the lumped tank loss and the signal power from the large-signal amplitude. Each slow source (the running tail current, each pair device's own gate noise and every varactor gate node) adds K²·S(Δf)/(2·Δf²), with its pushing K measured in a pair of transients of the extracted macro at the carrier and its density S from `.noise` at the offset itself. Every figure below is a model estimate at 1 MHz offset from the same run, in dBc/Hz unless another unit is given.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.5 GHz: loaded Q | 6.95 | 6.76 | 7.04 |
| noise factor F at the bias point | 5.88 | 6.16 | 5.58 |
| white term | -119.16 | -120.04 | -118.38 |
| tail pushing (MHz/mA) | -5.94 | 2.06 | -10.40 |
| tail current noise (pA/rtHz) | 22.9 | 19.7 | 25.6 |
| tail current FM | -140.33 | -150.88 | -134.51 |
| pair gates FM, both | -126.14 | -128.74 | -124.53 |
| varactor gates FM, eight nodes | -120.15 | -120.74 | -119.77 |
| 1/f³ corner (MHz) | 1.00 | 0.99 | 1.00 |
| pn_2g5_dbc, the row's figure | -116.14 | -117.06 | -115.38 |
| 3.125 GHz: loaded Q | 7.35 | 7.04 | 7.44 |
| noise factor F at the bias point | 7.42 | 7.55 | 7.14 |
| white term | -118.89 | -119.62 | -117.96 |
| tail pushing (MHz/mA) | -42.84 | -32.80 | -46.37 |
| tail current noise (pA/rtHz) | 26.5 | 22.8 | 29.6 |
| tail current FM | -121.92 | -125.54 | -120.27 |
| pair gates FM, both | -121.44 | -123.62 | -120.65 |
| varactor gates FM, eight nodes | -117.19 | -117.35 | -117.07 |
| 1/f³ corner (MHz) | 2.03 | 1.75 | 2.00 |
| pn_3g125_dbc, the row's figure | -113.41 | -114.38 | -112.70 |

Both rows are met at every corner, by at least 7.3 dB at 2.5 GHz. The 4.7 dB at 3.125 GHz is the model's margin and leaves out the gate-feed noise, so the margin there is smaller. The tail current's FM lies 12.3 to 17.5 dB under the specification's -108 dBc/Hz at 3.125 GHz, because the tail bias is filtered far below 1 MHz and every mirror unit is degenerated (design notes). At 3.125 GHz no single term dominates. Array 2's gate resistors, the white term, the pair gates and the tail each lie between -117 and -122 dBc/Hz. The thermal noise of core 2's gate-feed resistors moves each gate node and reaches the carrier through the same gate pushing, at a level of the same order (by hand, from the resistors' thermal noise and the model's gate pushing). The model's figures miss the stretch goal of -114 dBc/Hz by 0.6 dB at tt and 1.3 dB at ff_hot, and with the gate-feed noise counted it is missed at every corner, ss_cold included. Core 2 pushes by 33 to 46 MHz/mA at 3.125 GHz, more than the 3 to 34 MHz/mA it did while its coupling switches clipped the gate drive.

The row's white term uses F at the bias point, as the specification asks. With the pair's share scaled by the model's own large-signal compression (about 0.32) F falls to 2.6 to 3.2 and the white term by 3.5 to 3.9 dB, which the model bench prints beside it. The model leaves out the thermal noise of core 2's 25 kohm gate-feed resistors, the pair's cyclostationary weighting, core 2's noise in the low band, the switches' and buffer's noise beyond the loss they add, noise on vtune, iref and vdd, and AM noise. Its varactor loss is an estimate of 120 ohm per finger.

## Plots

`make plots` draws these from the same run. Frequency, Kvco and swing are at the three corners, with the model's frequency curves drawn as lines over the transistor points. Phase noise and start-up are at tt.

![Frequency against vtune, extracted core and model](plots/frequency.png)

![Kvco between adjacent tuning points, extracted core](plots/kvco.png)

![Output swing against vtune, extracted core](plots/swing.png)

![Phase noise at tt, model estimate](plots/phase_noise.png)

![Start-up envelope at tt, extracted core](plots/startup.png)

## Not run

- The corner crossings (sf, fs and ss at 1.71 V and 85 C, ff at 1.89 V and -40 C, ss and ff with the other passive corner) and the 50 mV vtune sweep are not part of this run. They were run outside CI with the tune, start-up and loop-gain benches only, and their figures are in the crossing notes. The mode, match, varactor_noise, varactor_q and buffer benches and the model were not run at the crossings.
- Mismatch was run at tt only, eight samples of both bands at vtune 0.2 V.
- The time from power-up to a settled bias was not measured. Every bench starts from the DC operating point with the tail bias and the varactor gate nodes already charged.
- The varactor_q bench was not run in this run, because no row uses it. Its earlier figures are in the design review.
- The buffer bench runs the buffer's schematic from a sine source, not inside the macro with the real tank. The buffer is not laid out, its well junction is a fixed estimate, and it has no mismatch or sf and fs run.
- There is no periodic steady-state or periodic noise analysis in ngspice, so every phase-noise figure is an estimate from `.noise` and from pushing measured in transients, and no transient-noise check of it was made.
- The varactors' gate and channel resistance is not extracted. The loop-gain bench and the model carry an estimate of 120 ohm per finger, and the extraction is capacitance only, so wiring resistance is left out as well.
- The inductors are lumped models (Q of 10 at 3 GHz, capacitance scaled from the kit's spirals). They are neither drawn nor solved electromagnetically.
- vtune below 0.2 V and above 1.6 V was not simulated. The 0.08 V absolute minimum is a hand figure.
- Frequency pushing by vdd, supply rejection and sensitivity to iref were not run. Supply and temperature move only with the corners.
- The spur from the vtune ripple and the phase noise added by a real loop filter were not computed.
- The analog benches use the synthesised netlist of the control logic. The routed logic enters only the flow's routing and slack rows.
- CI with the present benches was run on 8 cores only. Its CPU time was about 96 minutes in the run of commit ffbe536 and was not measured again, so two cores would need over 45 minutes.
