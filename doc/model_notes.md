# Model notes

The model (`edevo/model.py`) estimates the oscillator's frequency against vtune, its Kvco and its phase noise at 1 MHz from small-signal runs of the extracted core. It runs as the command bench `model` of `signoff/vco.toml` at every corner. signoff hands it the corner's models (`$SIGNOFF_HEADER`) and the cells as they are simulated (`$SIGNOFF_NETLIST`: the core from its merged extraction, the inductors, buffer and logic from their schematics), and the model writes and runs its own decks in the run folder. Every figure it prints is an estimate.

## Equations

Tank. Each band's tank is probed with a differential AC current at the bias point, with the whole macro, bench fixture and divider load in place. The AC run is linear, so the oscillation is stopped by construction. The ideal part of the inductor (its L with the series resistance that `vco_ind` writes, Q of 10 at 3 GHz) is subtracted from the tank admittance, and the rest gives the tank capacitance C = Im(Y)/ω, which includes the inductor's own capacitance. The sweep covers vtune from -0.3 to 2.1 V and 1.8 to 4.2 GHz, so that the describing function below can reach past the tuning range.

- Each varactor group's share comes from a second sweep with that group's two gate nodes lifted by about 20 mV (20 nA into each 1 Mohm node). Its slope, integrated over vtune, is the group's capacitance against its own voltage.
- The tails-off runs short the reference input through 1 ohm, as the loop-gain bench does, which turns every tail and the buffer's current sinks off. They give the passive tank loss and capacitance, and the ratio k of each gate node's swing to the tank's.

Large signal. Three steps take the bias-point tank to the oscillating one.

- The pair's admittance compresses until its conductance cancels the tank loss, and its susceptance is taken to compress by the same factor: C = C_off + s·(C_on − C_off) with s = G_p / (G_off − G_on).
- Each varactor group is replaced by its describing-function average C_eff = (1/π)∫C(V0 + a·cos θ)·sin²θ dθ, with the gate swing a = k·A/2.
- The amplitude is A = (2/π)·I_tail·R_p (differential peak), limited at 2·(vdd − V_s). I_tail is the tail current at the bias point, and R_p is the tails-off loss with the varactor estimate below.

The frequency f = 1/(2π·√(L·C_eff)) is solved with C_eff taken at f itself. Kvco is the slope between adjacent tuning points.

Varactor loss. The kit's varactor has no gate or channel resistance, so the model adds 120 ohm per finger (as in the loop-gain bench) in series with each group's branch. With the branch capacitance Cs·(1 − k), where Cs is the group's four MIM squares at 2 fF/um², each group adds (ω·Cs·(1 − k))²·R_finger/N/2 of differential conductance.

Phase noise. The model evaluates L(Δf) = 10·log10[(2·F·k·T/P_sig)·(1 + (f0/(2·Q_L·Δf))²)·(1 + f_c/Δf)] at the vtune where the model's band reaches the carrier (2.5 GHz in the low band, 3.125 GHz in the high band).

- Q_L = 2π·f0·C_eff·R_p, and P_sig = A²/(2·R_p).
- F = 1 + S_active/(4kT/R_p). S_active is the noise of the core's pair and tail devices at f0, referred to a differential current at the tank, from `.noise` at the bias point.
- f_c is the pair's and tail's flicker corner from the same run: f0 times the ratio of their 1/f noise to their thermal noise at f0.
- Every varactor gate node adds K_i²·S_v,i/(2·Δf²). K_i is half of its group's large-signal slope turned into frequency, and S_v,i is `.noise` at that node.
- The tail adds (df/dI)²·S_I/(2·Δf²), where df/dI is the model's own slope of frequency against tail current (through the amplitude and C_eff) and S_I the tail devices' noise at the tail node, referred to a current.
- The tuning input's sensitivity is printed as the phase noise that 1 nV/rtHz on vtune gives at 1 MHz (Kvco²·Sv/(2·fm²)). The estimate itself takes the tuning source as noiseless.

The model also runs the tune bench's sixteen tuning transients on the extracted core and prints `freq_error_pct`, its largest frequency error against them.

The model leaves out the pair's triode region at the troughs, which `.noise` at the bias point cannot see, as well as the switches' and buffer's noise beyond the loss they add, noise on vtune, iref and vdd, and AM noise. The varactor loss is an estimate and is not extracted. The command log lists the same.

## Results

These figures come from the model bench of the `signoff run signoff/vco.toml` that `.ci/run` made in a clean clone of commit 4f66a2f, with the core from its extraction.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vtune at 2.5 GHz (V) | 0.587 | 0.459 | 0.712 |
| loaded Q at 2.5 GHz | 6.88 | 6.67 | 6.99 |
| noise factor F at 2.5 GHz | 6.04 | 6.30 | 5.75 |
| pair and tail flicker corner at 2.5 GHz (MHz) | 456 | 585 | 424 |
| Leeson without the flicker factor, 2.5 GHz (dBc/Hz) | -116.8 | -117.1 | -116.5 |
| gate FM, eight nodes, 2.5 GHz (dBc/Hz) | -119.0 | -119.1 | -119.0 |
| tail FM, 2.5 GHz (dBc/Hz) | -186.0 | -145.1 | -141.0 |
| pn_2g5_dbc, with the flicker factor (dBc/Hz) | -90.2 | -89.5 | -90.2 |
| vtune at 3.125 GHz (V) | 0.581 | 0.417 | 0.776 |
| loaded Q at 3.125 GHz | 7.63 | 7.30 | 7.74 |
| noise factor F at 3.125 GHz | 7.51 | 7.65 | 7.27 |
| Leeson without the flicker factor, 3.125 GHz (dBc/Hz) | -117.8 | -118.1 | -117.5 |
| gate FM, 3.125 GHz (dBc/Hz) | -116.8 | -116.9 | -116.7 |
| tail FM, 3.125 GHz (dBc/Hz) | -132.7 | -123.7 | -129.0 |
| pn_3g125_dbc, with the flicker factor (dBc/Hz) | -90.5 | -89.9 | -90.4 |
| 1 nV/rtHz on vtune at 3.125 GHz (dBc/Hz) | -127.6 | -128.5 | -128.3 |
| freq_error_pct | 1.317 | 2.127 | 1.906 |

Without the flicker factor the estimate is about -114.7 dBc/Hz at 2.5 GHz and -114.2 dBc/Hz at 3.125 GHz at tt. Those figures are the white Leeson term and the gate and tail FM terms summed.

## The flicker factor

The pair is 64/0.15 um per side, and in the kit's models its 1/f noise equals its thermal noise at about 400 MHz at the bias point (the tail, at L = 0.5 um, at about 30 MHz). In the model's formula that flicker corner multiplies the whole Leeson term by 1 + f_c/Δf, which is about 400 at 1 MHz, so both phase-noise rows miss -108 dBc/Hz by about 18 dB. The factor assumes that every device's 1/f noise reaches the phase in full. In a symmetric cross-coupled pair most of it is converted only through asymmetry and through the varactors' AM-to-PM conversion, so the factor is a bound and not a prediction. We keep it as the rows' figure, because it is the formula the model was specified with, and print the estimate without it beside it (`*_pn_without_flicker_factor_dbc`). Three longer pairs were tried as a check of the device alone, each at the same W/L and 1.5 mA (a diode-connected nfet_01v8 with 16 fingers, `.noise` of its drain current at tt):

| Pair L (um) | W (um) | flicker corner (MHz) | 1 + f_c/1 MHz (dB) |
|---|---|---|---|
| 0.15 (as built) | 64 | 245 | 23.9 |
| 0.3 | 128 | 43.8 | 16.5 |
| 0.5 | 213 | 17.4 | 12.6 |
| 1.0 | 427 | 3.6 | 6.6 |

Even the 1 um pair would leave the estimate near -107.6 dBc/Hz at 3.125 GHz with today's Q and F, and its gate capacitance alone (about 2.5 pF per device) is three times the whole high-band tank, so the high band could not reach 3.25 GHz. Under this formula the rows are out of reach for a cross-coupled pair in this kit. The rows stay open in the pending list.

## Agreement with the transistors

The model's frequency must lie within 1.5% of the tuning transients at every point. Three versions of the large-signal step were tried on the same runs.

1. Bias-point capacitance alone gave errors up to -4.3% (tt, high band at 1.6 V), because the pair's capacitance at the bias point is larger than in oscillation.
2. With the varactors' describing function and the pair's compression, the largest errors are 1.32% at tt, 2.13% at ss_cold (low band at 0.2 V, model low) and 1.91% at ff_hot (high band at 1.0 V, model high). This is the model as built.
3. The transistors' own tank amplitude in place of the model's (a check, not a model) still left 1.84% at ff_hot in the high band. A quasi-static sweep of the coupling switch's channel voltage moved the high band further from the transistors. So the amplitude estimate is not the main error. Turning off only the oscillating pair (its source node pulled to vdd), so that the other core and the buffer keep their bias in the tails-off runs, gave up to 2.54% at ff_hot, and the model keeps the loop-gain bench's definition.

In the high band core 2's gates are driven through Cx, the coupling switch and Cy. The tuning transients show the switch's nodes swinging from 0.02 to 1.29 V (Cx side) and 0.02 to 0.95 V (Cy side) at tt, so the switch turns off near the top of each cycle and clips the gate drive. The low band has the same kind of switch in series with Cc, between tank 1 and core 2's gates. Lifting that switch's channel by 0.27 V (2 uA into each of its nodes through their 50 kohm) takes 0.030 pF off tank 1 at vtune 1.6 V and tt, and turning it fully off about 0.07 pF, while the tuning transients show its nodes swinging up to 0.99 V at vtune 0.2 V. The high-band switch also pumps its Cy side down (a mean of 0.557 V against 0.657 V on the Cx side at tt, vtune 0.8 V), so its state in oscillation is neither the bias point nor a quasi-static swing about it. A model built from the bias point cannot see that, and the row stays open in the pending list with its figures.

## Planted gate-resistor fault

The fault `gate_resistor_100k` draws and netlists every varactor gate resistor at 100 um (about 100 kohm). The fault check catches it through the varactor_gate_noise row, which read 24.8 nV/rtHz against 10 at tt in a patched copy (`signoff sim signoff/vco.toml varactor_noise --corner tt`). The same copy's model run at tt moved the gate FM term at 3.125 GHz from -116.8 to -105.9 dBc/Hz and at 2.5 GHz from -119.0 to -107.4 dBc/Hz, and the estimate without the flicker factor to -105.6 dBc/Hz at 3.125 GHz. The phase-noise rows cannot catch it while the flicker factor keeps them failing, so the fault names the noise row.
