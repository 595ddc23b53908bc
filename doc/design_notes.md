# Design notes

## Changes from the plan

- Every cell is an xschem schematic under `xschem/`, netlisted by make into `build/xschem/`. Matched devices use fingers (nf) instead of m copies, so each draws its own mismatch.
- Each varactor gate resistor is 1 Mohm (res_high_po, 0.35 x 1004 um), not 100 kohm, so that the four gate resistors' FM noise stays well under the phase-noise row. The bias ladder has no enable switch, so the varactor gate nodes are settled when en rises.
- Tail 2 is split in two. A 4.0 mA segment follows run and a 0.5 mA segment follows lb_on, so core 2 runs at 4.0 mA in the high band and 4.5 mA as the low-band amplifier.
- Core 2's gates are fed from vdd through 25 kohm, not from a ladder tap at 1.3 V. The gate bias sets core 2's source node, and with the larger high-band swing the pair's drain-source peak reached 1.954 V at ss_cold and vtune 1.6 V with the gates at 1.55 V.
- Every switch channel sits at vsw (0.65 V). The Csw switch sits between the two Csw bottom plates, which 50 kohm resistors hold at vsw, instead of one switch from each plate to vss. With the channel on vss and the gate at vdd, the gate-drain voltage reached 1.965 V at ff_hot, because the drain dips below ground with the tank swing. The coupling switches (Cx to Cy, Cc) see the same, and at vsw 0.4 V the high-band coupling switch reached 2.13 V of gate-source voltage at ff_hot once Cx and Cy were enlarged.
- Core 2's cross-coupling capacitors are 1.8 pF each (Cx and Cy, 30 x 30 um), and Cc opens through its own switch in the high band. See the start-up margin below.
- Both pairs are 64/0.15 um per side and the tanks are 3.8 nH (core 1) and 3.1 nH (core 2), set when the bands were re-centred on the extracted core.
- Each inductor carries port-to-substrate and across-winding capacitance scaled from the kit's spiral models, 159 and 41 fF at 3 nH, 230 and 63 fF at 4 nH (and 166 and 43 fF at 3.1 nH). The fixed tank MIMs shrank to make room for it.
- Each varactor's series capacitor is four MIM units (22.5 um squares for 58 units in array 1, 15.1 um squares for 26 units in array 2), because the kit's MIM generator stops at 30 um a side. Array 1 grew and array 2 shrank so that the split between the bands sits near 2.95 GHz, which keeps the bottom of the high band, where core 2's loop gain is least, as high as the overlap allows.
- vtune is decoupled by 20 pF of MIM inside the core. With none the vtune pin carried 59 to 94 mV of ripple at twice the tank frequency behind the bench's 2 kohm, with 5 pF still 37 mVpp, and with 20 pF at most about 12 mVpp at tt on the schematic and 14 to 15 mVpp on the extracted core at the three corners (tune bench, vtune_ripple_max_mv). That is more than the few mV the plan aimed at.
- The output followers sit in isolated p-wells with their bodies on their sources (see the buffer notes). With the body on vss the output common mode fell to 0.90 V at ss_cold.

- The mirror gate filter is 2 kohm with 0.8 pF, not 10 kohm, and each tail's gate switch is 8/0.15 um, not 1/0.15 um. See the start-up failure below.

## Start-up margin

The whole circuit met every row at the three corners with core 2's small-signal loop gain at only about 1.2 to 1.4 at the bottom of the high band, so a loss of 15 to 20% from layout or silicon would have stopped it. The loop-gain bench measured 1.09 at tt and 1.00 at ff_hot for that design, with the varactors' estimated series resistance included, and 1.53 and 1.39 for core 1. Core 2's gate node carried Cc (0.29 pF to tank 1) besides the pair, so the cross-coupling divider gave only about half the drain swing to the gates.

- Cc now opens in the high band (a vco_coupler on lb_on), which alone took core 2's loop gain at ff_hot from 1.0 to 2.0 with Cx and Cy at 24 um and core 1's pair at 48 um.
- Cx and Cy went to 30 um, both pairs to 64 um, tail 2 to 3.4 mA and L2 to 3.3 nH. Each step added 3 to 10%, and wider pairs added little beyond 64 um because their gate capacitance lowers the divider ratio.
- A wider coupling switch does not help. At ff_hot on the schematic (a copy of the loop-gain run's netlist with the switch widened) 40 um gave 2.37 and 80 um 2.23 against 2.38 at 20 um, because the switch's own capacitance loads the divider.
- The loop gain falls as the bottom of the high band moves down, since the inductor's parallel resistance grows with frequency at a fixed series resistance. The band placement therefore trades overlap against core 2's margin.

On the schematic with estimated wire loads `signoff sim signoff/vco.toml loop_gain` gave 2.50 at tt, 2.61 at ss_cold and 2.30 at ff_hot (the smaller core). The extracted core's figures are in the README, and the crossings in the crossing notes.

The band switch's pull was checked once, on the schematic before the layout, against an ideal switch in the same AC run, by replacing the high-band coupling switch with 1 mohm in a copy of the run's netlist. Core 2's resonance at vtune 0.2 V moved from 2.673 to 2.846 GHz at ss_cold (6.5%) and from 2.611 to 2.729 GHz at ff_hot (4.5%), and its loop gain from 2.61 to 3.36 and 2.38 to 2.83. Most of the pull comes from the switch's own capacitance, so it is part of the tank that the tune bench measures, and the band edges and the loop_gain row hold with it.

The same check was repeated on the extracted core at tt, ss_cold and ff_hot, in copies of the loop-gain bench's run folders (`signoff sim signoff/vco.toml loop_gain --corner CORNER --out FOLDER`) with the two high-band coupling switches of the merged extraction replaced by 1 mohm and ngspice rerun in the copy. The pull depends on which resonance is taken.

| Corner | tails off, real switch (GHz) | tails off, ideal (GHz) | pull | tails on, real (GHz) | tails on, ideal (GHz) | pull | loop gain, real | loop gain, ideal |
|---|---|---|---|---|---|---|---|---|
| tt | 2.9703 | 2.9959 | 0.86% | 2.8153 | 2.9925 | 6.29% | 2.585 | 3.538 |
| ss_cold | 3.0402 | 3.0662 | 0.86% | 2.8393 | 3.0609 | 7.80% | 2.626 | 3.878 |
| ff_hot | 2.9122 | 2.9347 | 0.77% | 2.7643 | 2.9351 | 6.18% | 2.396 | 3.285 |

The tails-off resonance is where the imaginary part of the tank impedance crosses zero in the bench's tails-off sweep, and the tails-on one is the loop-gain script's own frequency. The switch's capacitance moves the passive tank by less than 1%, as the review asks. With the pair on, the switch's RC lag in the gate drive moves the small-signal resonance by 6 to 8%, and core 2's loop gain at ff_hot is 2.40 against the review's 2.5. The band edges hold at every corner with this switch (high band at least 3.348 GHz), so the 20 um switch stays and the item stays open.

## Varactor gate noise

The varactor bench (`benches/varactor_noise.spice`, the project row varactor_gate_noise) runs `.noise` on one gate node of array 2 at vtune 0.9 V. With array 2 as built (26 units, four 15.1 um squares) the 1 Mohm gate resistor gives 9.78 nV/rtHz at 1 MHz at tt, 9.70 at ss_cold and 9.60 at ff_hot (`signoff sim signoff/vco.toml varactor_noise`, schematic cell). The former array of 35 units with larger series capacitors gave 6.5 to 7.0, because more node capacitance filtered the resistor. With about 0.22 GHz/V of tuning per gate node, Kg^2 Sv / (2 fm^2) is about -116 dBc/Hz for one node and -110 dBc/Hz for the four nodes of one array at 1 MHz from 3.125 GHz. That is a hand estimate, not the model's figure, which is not built yet. It clears -108 dBc/Hz by 2 dB and misses the -114 dBc/Hz stretch goal. The row's limit of 10 nV/rtHz is met with little margin.

## Failures

- The inductor did not parse, because ngspice knows no pi in a parameter expression. The constant is written out.
- The tails first drew 0.3 mA. The kit's nfet subcircuit uses its mult parameter only for mismatch, so the mirror ratio was lost. Kit devices are multiplied with m or nf.
- With 4 um mirror units the tail 2 node sat at 0.37 V, below the tail's saturation voltage. Doubling the unit to 8 um and widening core 2's pair to 48 um lifted it.
- Without fixed tank capacitance the bands came out at 3.07 to 4.52 GHz and 3.69 to 5.19 GHz. A fixed MIM across each tank and larger arrays brought both into place.
- With vg2 at 1.3 V, core 2's pair reached 2.04 V drain-source at vtune 1.6 V in the high band. vg2 went to 1.45 V.
- Device comments written behind a mid-line `*` were read by ngspice as extra tokens. Comments behind a device now follow `$ `.
- The bench fixture called `wire_pi` with three nodes for two ports, drove the divider bias diode as an `m` device, and named the `res_high_po_1p41` model, which the kit's combined models do not define. All three are mended.
- The whole-circuit transient first ran at 0.54 s per simulated ns with every vector saved (389 columns, 112 MB per point). The tune deck saves only the 41 nodes that its figures need and starts storing at 66 ns.
- ngspice's `wrdata ... all` writes the time scale twice. The reader accepts a second time column only when it equals the first.
- Raising the low-band coupling capacitor Cc from 0.16 to 0.24 pF, with 2.5 mA in the high band and the old cross-coupling capacitors, lowered core 2's loop gain in the high band, because Cc loads core 2's gates there too. The high band did not start at vtune 0.2 V until Cx and Cy were enlarged.
- Start-up at ss_cold took 218 ns to 90% (low band, vtune 0.2 V), against the 200 ns row. When en rises, the tail gates (about 2.5 pF) share charge with the filtered vbn node, which fell from 0.87 to 0.43 V and recovered through the 10 kohm filter resistor over about 100 ns. Behind it, each tail's 1/0.15 um gate switch passed vbn with little overdrive at ss_cold, so the tail current crept up for another 100 ns and the amplitude with it. With 2 kohm and 8/0.15 um switches the tank reaches its final swing about 50 ns after en at tt and at ss_cold. With the tail gates connected, the filter's corner stays near 25 MHz.
- The first extraction of the drawn core moved core 1's band down by 4.8% and core 2's by 7.0%, so the high band's top fell to about 3.2 GHz at tt and core 2's loop gain to 1.90 at ff_hot and 1.75 at ss and fs at 1.71 V and 85 C. The varactor gate nodes sit over the varactor rows and carry about 88 fF each, which raises the varactors' smallest capacitance. We removed most of the fixed tank MIMs, moved the split between the bands up (array 1 from 52 to 58 units, array 2 from 38 to 26), and shortened L1 to 3.8 nH and L2 to 3.1 nH.
- With tail 2 at 4.2 mA, core 2's drain-source peak read 1.947 V at ss_cold at the top of the high band in the 30 ns tuning points. Part of that is core 2's gate bias still settling through its 50 kohm feed (about 95 ns with Cy), which the short points read high. The feed went to 25 kohm and tail 2 to 4.0 mA, which gives 1.888 V there.

- The model's phase noise read about -90 dBc/Hz, because it multiplied the whole Leeson term by (1 + f_c/Δf) with the pair's own flicker corner (about 400 MHz). Leeson's f_c is the phase noise's 1/f³ corner, not a device's. The model now counts each slow source as FM, K²·S(Δf)/(2·Δf²), with K measured in transients and S from `.noise` at the offset (model notes). That showed the real problem, the tail current's flicker FM. The old model put it 35 dB lower at 3.125 GHz and tt, because it took an analytic df/dI (2.4 MHz/mA against 20.4 MHz/mA measured) and only the tail devices' own noise, without the reference diode's.
- The model's frequency missed the transistors by up to 2.13%, because the coupling switches turn off near the top of each cycle and clip core 2's gate drive, which a bias-point tank cannot show. The model now solves each point from the forced tank's fundamental admittance, and the error is under 0.7% at the three corners.
- The tuning points were measured before their slow nodes had settled, and run to 240 ns they fell by up to 0.13% in frequency. Bench servos now hold every slow node at its bias for the first 12 ns, keepers hold the varactor gates' means at the ladder after that, and the window moved to 56 to 70 ns (bench notes, Settled tuning points).
- In oscillation ngspice's varactor model leaks a charge error of 10 to 70 nA into its gate, which a linear capacitor does not, and behind 1 Mohm it walks the gates about 20 mV/µs off the ladder in a long run. The tune bench's keepers hold the gates' means where the 1 Mohm settles them.
- At ss_cold the low band's frequency still rose by 0.110% after a 16 to 30 ns window, and by 0.047% after 46 to 60 ns, with a time constant of 30 to 35 ns that no held node sets (core 1's tail node and tail gate move by about 3 mV). The window moved to 56 to 70 ns.
