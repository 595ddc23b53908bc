# Model notes

The model (`edevo/model.py`) estimates the oscillator's frequency and amplitude against vtune, its Kvco and its phase noise against offset from runs of the extracted core. It runs as the command bench `model` of `signoff/vco.toml` at every corner. signoff hands it the corner's models (`$SIGNOFF_HEADER`) and the cells as they are simulated (`$SIGNOFF_NETLIST`: the core from its merged extraction, the inductors, buffer and logic from their schematics), and the model writes and runs its own decks in the run folder. Every figure it prints is an estimate.

## Frequency and amplitude

The model solves each tuning point from the core's fundamental admittance at the oscillation amplitude (`edevo/large_signal.py`).

- A deck forces a differential sinusoid of peak A and frequency f across the oscillating tank (t1p to t1n in the low band, t2p to t2n in the high band) with an ideal voltage source. The macro's own inductors stay in place, so the common mode is set by the centre tap and the source sees the inductor exactly as the transistors do. In the low band tank 2 keeps its inductor and follows core 2's drive.
- The fundamental of the source's current over six whole cycles gives Y1 = I1/V1 of everything across the tank, inductor included. The oscillation sits where Y1 = 0. The real part sets the amplitude and the imaginary part the frequency.
- A·Re(Y1) and f·Im(Y1) are fitted as planes in A and f² from three forced runs, which is exact for a limiting pair and an LC tank, and the root is taken. A point needs two to four such steps (one ngspice call of three 8 to 9 ns transients each).
- Every floating node is brought to its settled mean before the window. A node whose only DC path is its bias resistor (the varactor gates, core 2's gates, the switch nodes of an open switch) settles where that resistor carries no mean current, so a filtered servo holds its mean on its bias node for the first 5 ns and then lets go. A conducting switch joins its two nodes, so only their common mode is servoed and the channel sets their difference. With each coupling switch's gate fed through 50 kohm the switch stays on over the whole cycle, and the difference between its two sides stayed under 20 mV in the schematic tuning runs, against 75 to 160 mV with the gate tied to its control.
- The logic and the fixture's drivers are replaced by DC levels of the mode table in this deck only, which halves its run time. The forced source shorts the tank's harmonics, so their second-order frequency shift is left out.

The bias-point tank of the earlier model is kept as the fine-grid curve between the tuning points. Each band's tank is probed with a differential AC current at the bias point, and the tank capacitance with the varactors' describing function and the pair's compression gives a frequency every 50 mV. That curve is scaled by the ratio of the large-signal solves to it, interpolated between the eight tuning points, and gives Kvco and the vtune of each carrier. The large-signal solve is then run at that vtune once more.

## Phase noise

The estimate at the carrier (2.5 GHz in the low band with core 1 running, 3.125 GHz in the high band with core 2 running) is the power sum of Leeson's white term and the FM of the slow noise sources in the table below. It leaves out the thermal noise of core 2's 25 kohm gate-feed resistors, which moves each gate node and reaches the carrier through the same gate pushing that the model measures. Its 3.125 GHz figures are therefore optimistic, and with that noise counted (by hand, from the resistors' thermal noise and the model's gate pushing) the stretch goal is missed at every corner, ss_cold included.

White term. L_w(Δf) = 10·log10[(2·F·k·T/P_sig)·(1 + (f0/(2·Q_L·Δf))²)].

- Q_L = 2π·f0·C·R_p, with R_p the lumped tank loss of the tails-off AC runs plus the estimated varactor series resistance (120 ohm per finger, the same as the loop-gain bench) and C the large-signal tank capacitance.
- P_sig = A²/(2·R_p), with A the differential peak from the large-signal solve.
- F = 1 + S_active/(4kT/R_p), where S_active is the noise of the running core's pair and tail devices at f0, referred to a current across the tank, from `.noise` at the bias point. The row uses this F, because the specification asks for a noise factor from `.noise` at the bias point.
- Beside it the bench prints F with the pair's share scaled by the model's own compression s = G_loss/G_pair (about 0.32), which is how much of the pair's small-signal conductance is left in steady oscillation, and the white term that this F gives (`*_white_compressed_dbc`). It lies 3.5 to 3.9 dB under the row's white term.

FM terms. A slow source n moves the frequency quasi-statically, so its phase noise is L_n(Δf) = K_n²·S_n(Δf)/(2·Δf²) (`edevo/pushing.py`). There is no (1 + f_c/Δf) factor. Leeson's f_c is the phase noise's own 1/f³ corner and not a device's flicker corner. For each device of a symmetric pair it lies far below the device's own corner (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators", IEEE JSSC 1998), so low-frequency noise is counted where it acts, as FM.

| Source | K_n | S_n |
|---|---|---|
| running tail current | df/dI from a DC current across the tail (tail node to vss), ±20 µA | the tail device's whole drain current in circuit (reference diode, its filter, the degeneration and the source switch included), `.noise` through a 0 V meter in its drain |
| each pair device's gate | df/dV from a DC source in series with that gate, ±10 mV | a copy of the device held at its in-circuit bias by ideal sources, drain-current noise over gm² (the device's own noise, without its gate feed's) |
| each varactor gate node | half the large-signal dC/dV of its group, turned into frequency | `.noise` at the node |

- K_n of the transistors comes from a pair of transients of the extracted macro at the carrier's vtune (120 ns at a 4 ps largest step, the tune bench's kick and seeded noise, frequency over 80 to 120 ns). Every probe is in the netlist of both runs and only the stepped one is nonzero, so the matrix and the seeded noise are the same and slow drift cancels in f+ − f−. Rising and falling zero crossings are timed apart and their frequencies averaged, because a gate offset moves them in opposite directions.
- S_n is read at Δf itself by log-log interpolation inside a `.noise` sweep from 1 kHz to 100 MHz, never extrapolated. The kit's nfet_01v8 flicker slope is EF = 0.84, not 1.
- The 1/f³ corner is the offset where the FM sum falls to the white term, found on a grid of 40 points a decade.
- The bench writes every term against offset from 10 kHz to 10 MHz (`model_noise_2g5.csv`, `model_noise_3g125.csv`), which the datasheet plots.

Linearity of the pushing was checked once, on the core before its tail and switch changes, at tt in the high band at vtune 0.5809 V with the module's own command (`python3 -m edevo.pushing 1 0.5809` with larger steps). The tail gave −14.31 MHz/mA at ±20 µA and −14.71 MHz/mA at ±40 µA, and gate g2p −38.95 MHz/V at ±10 mV and −39.38 MHz/V at ±20 mV. The smaller steps lie within about 1% of the slope taken to zero step. Rising-edge and falling-edge estimates of the same K agree within 0.015 MHz/V and 0.01 MHz/mA, under 1 kHz of frequency. K settles late: the tail's K read −14.01 MHz/mA over 20 to 40 ns and −14.31 MHz/mA from 60 ns on, and a gate's K was still moving by about 0.2% at 120 ns, so the window starts at 80 ns. The check was repeated on the present core, whose pushing at 3.125 GHz is about three times larger, at tt in the high band at vtune 0.6485 V (`python3 -m edevo.pushing 1 0.6485 --no-noise --sources tail gate_g2p`, the extracted core of commit a237f23, with the run folder's header and start-up file from a model bench run): the tail gave −42.99 MHz/mA at ±20 µA and −43.03 MHz/mA at ±40 µA, and gate g2p −66.57 MHz/V at ±10 mV and −66.79 MHz/V at ±20 mV. The bench's steps lie within 0.1% and 0.3% of the doubled ones. The low band was not rechecked.

The tuning input's sensitivity is printed as the phase noise that 1 nV/rtHz on vtune gives at 1 MHz through the static Kvco. The estimate takes the tuning source as noiseless.

The model leaves out, and the command log lists: the pair's cyclostationary weighting (its white noise enters through F at the bias point and its flicker noise as a quasi-static gate offset), core 2's tail and pair noise in the low band, where core 2 amplifies but does not set the frequency, the switches' and buffer's noise beyond the loss they add, noise on vtune, iref and vdd, and AM noise and its conversion. The varactor loss is an estimate and is not extracted. The model also leaves out the thermal noise of core 2's gate-feed resistors (above), which the command log does not list.

## Results

These figures come from the model bench of the `signoff run signoff/vco.toml` that `.ci/run` made in a clean clone of commit a737791, at tt, ss_cold and ff_hot, with the core from its extraction. The pushing and the densities are the transistors', and the levels are model estimates at 1 MHz offset in dBc/Hz.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 2.5 GHz: vtune (V) | 0.558 | 0.420 | 0.691 |
| amplitude (mV, differential peak) | 1026 | 1037 | 994 |
| loaded Q | 6.95 | 6.76 | 7.04 |
| F at the bias point, compressed | 5.88, 2.60 | 6.16, 2.60 | 5.58, 2.58 |
| white term | -119.16 | -120.04 | -118.38 |
| tail pushing (MHz/mA) | -5.94 | 2.06 | -10.40 |
| tail current noise (pA/rtHz) | 22.9 | 19.7 | 25.6 |
| pair gate pushing, t1n and t1p (MHz/V) | -38.6, -38.6 | -29.7, -30.5 | -44.1, -43.7 |
| tail current FM | -140.33 | -150.88 | -134.51 |
| pair gates FM, both | -126.14 | -128.74 | -124.53 |
| varactor gates FM, eight nodes | -120.15 | -120.74 | -119.77 |
| 1/f³ corner (MHz) | 1.00 | 0.99 | 1.00 |
| pn_2g5_dbc | -116.14 | -117.06 | -115.38 |
| 3.125 GHz: vtune (V) | 0.653 | 0.467 | 0.854 |
| amplitude (mV, differential peak) | 1412 | 1392 | 1351 |
| loaded Q | 7.35 | 7.04 | 7.44 |
| F at the bias point, compressed | 7.42, 3.13 | 7.55, 3.26 | 7.14, 3.12 |
| white term | -118.89 | -119.62 | -117.96 |
| tail pushing (MHz/mA) | -42.84 | -32.80 | -46.37 |
| tail current noise (pA/rtHz) | 26.5 | 22.8 | 29.6 |
| pair gate pushing, g2n and g2p (MHz/V) | -67.6, -68.0 | -56.4, -56.0 | -68.8, -69.5 |
| tail current FM | -121.92 | -125.54 | -120.27 |
| pair gates FM, both | -121.44 | -123.62 | -120.65 |
| varactor gates FM, eight nodes | -117.19 | -117.35 | -117.07 |
| 1/f³ corner (MHz) | 2.03 | 1.75 | 2.00 |
| pn_3g125_dbc | -113.41 | -114.38 | -112.70 |

Both rows are met at every corner. The tail bias is filtered through 1 Mohm and 80 pF and every mirror unit carries 4 kohm in its source (design notes, tail noise), so the tail current's noise at 1 MHz fell from 843 to 1026 pA/rtHz in the run of commit cd6194c to 23 to 30 pA/rtHz. Core 2 now pushes by 33 to 46 MHz/mA at 3.125 GHz, against 3 to 34 MHz/mA before, because its coupling switches no longer clip the gate drive and the swing grew. At 3.125 GHz the white term, array 2's gate resistors, the pair's gates and the tail each lie between -117 and -122 dBc/Hz, and no single term sets the row. The model's figures miss the stretch goal of -114 dBc/Hz by 0.6 dB at tt and 1.3 dB at ff_hot. They leave out the gate-feed noise, and with it counted the stretch goal is missed at ss_cold as well.

In the low band the gates on t1n and t1p push within 0.1% (tt), 2.9% (ss_cold) and 1.0% (ff_hot) of each other, and in the high band g2n and g2p within 1.0% at every corner. In the CI run of commit ffbe536, before t1p carried its twin of t1n's crossing, t1n carried 488.2 fF of wiring against 442.3 fF on t1p and its gate pushed 12 to 15% harder (design notes, core 1's symmetry). The pair's gates add -124.5 to -128.7 dBc/Hz at 2.5 GHz, under the varactor and white terms.

## Agreement with the transistors

The model's frequency must lie within 1.5% of the transistors' at every corner and tuning point. The bench runs the tune bench's sixteen settled tuning points (70 ns each, measured over 56 to 70 ns, bench notes) beside its own runs and prints `freq_error_pct`, the largest error. In the run above it is 0.095% at tt, 0.092% at ss_cold and 0.099% at ff_hot. With the coupling switches' gates tied to their controls (the CI run of commit cd6194c) it was 0.233%, 0.401% and 0.113%. Against the 30 ns points of the former tune bench, whose slow nodes had not settled, the same model read up to 0.47% at tt, 0.61% at ss_cold and 0.32% at ff_hot (`signoff sim signoff/vco.toml model --corner CORNER` on the model of commit 320edbe).

Attempts at the agreement, recorded as they were made:

1. Bias-point capacitance alone gave errors up to -4.3% (tt, high band at 1.6 V), because the pair's capacitance at the bias point is larger than in oscillation.
2. The varactors' describing function and the pair's compression gave 1.32% at tt, 2.13% at ss_cold (low band at 0.2 V, model low) and 1.91% at ff_hot (high band at 1.0 V, model high). The transistors' own amplitude in place of the model's still left 1.84%, and quasi-static sweeps of the coupling switch made it worse. The coupling switches turn off near the top of each cycle and clip core 2's gate drive, which no bias-point model can see.
3. The forced large-signal solve above gives the results in this section. At tt the model's amplitude lies within 2.4% of the transistors' tank swing at every point. The low band's amplitude was 25 to 36% low in attempt 2.

## Planted gate-resistor fault

The fault `gate_resistor_100k` draws and netlists every varactor gate resistor at 100 um (about 100 kohm). Each gate node then carries about 2.5 times the noise at 1 MHz (24.8 against 9.8 nV/rtHz at tt in a patched copy, `signoff sim signoff/vco.toml varactor_noise --corner tt`, earlier core), which the model turns into FM at the carrier. The fault check aims it at phase_noise_3g125, and the row catches it (fault check of the CI runs of commits ffbe536 and a737791, -97.77 dBc/Hz at ss_cold in the latter).
