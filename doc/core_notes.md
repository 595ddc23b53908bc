# VCO core notes

## Topology

The core holds two decoupled cross-coupled NMOS cores. Core 1 is a plain pair on the 3.75 nH tank (t1p, t1n) and runs only in the low band. Core 2 sits on the 3.1 nH tank (t2p, t2n), which is the output in both bands. Its gates are fed from vdd through 25 kohm poly resistors and cross-coupled through Cx, an nfet switch and Cy in series (vco_coupler, closed on hb_on). In the high band core 2 oscillates on its own. In the low band the cross-coupling opens, core 2 becomes a tuned amplifier driven by core 1 through Cc, and Csw pulls tank 2 down towards the low-band signal.

Cc is a vco_coupler too (two MIMs in series with an nfet switch between them, closed on lb_on). In the high band it opens, so core 2's gates do not see tank 1 through Cc. With a plain Cc the gate load was about 0.4 pF, mostly Cc, and the cross-coupling ratio only about 0.5. Each coupler's switch gate is fed from its control through 50 kohm, so the channel's own capacitance carries the swing onto the gate and the switch stays on over the whole cycle.

Every tail mirrors the 100 uA reference (one 8/0.5 um unit per 100 uA), and every unit, the reference's included, has a 4 kohm resistor in its source. The tails' gates sit on vbf, which is filtered from the reference through 1 Mohm and 80 pF (a corner near 2 kHz), and each tail is switched off by an nfet below its resistors, so enable never moves the gates. The reference has the same switch, always on. A balance device on each tail, its gate on vbf and its channel on the tail's control, returns charge to vbf as the tail's channel forms. Tail 2 has two segments: 4.0 mA on run and 0.5 mA more on lb_on. The buffer's sinks mirror the reference node itself (vbn, behind 2 kohm and 0.8 pF), with the same 4 kohm units. The resistor ladder from vdd (about 21 uA) has no enable, so once charged after power-up the 1 Mohm varactor gate feeds stay settled when a core starts (datasheet, Modes).

Every switch channel (Cx to Cy, Cc, Csw) sits at vsw, 0.65 V, held by 50 kohm resistors on both sides. The switch gates swing between vss and vdd, so the channel bias sets the largest gate-source and gate-drain voltage of each switch, and 0.65 V keeps them under 1.92 V with the larger coupling swing.

vtune is decoupled inside the core by 20 pF of MIM to vss, because the varactors pump the tuning line at twice the tank frequency and the loop filter's source resistance is about 2 kohm.

## Sizes

| Part | Size | Reason |
| --- | --- | --- |
| core 1 pair | 64/0.15 um per side, 16 fingers | loop gain of 2 at the bottom of the low band, hot corners |
| core 2 pair | 64/0.15 um per side, 16 fingers | loop gain of 2 at the bottom of the high band, hot corners |
| tail 1 | 30 units of 8/0.5 um | 3.0 mA |
| tail 2 | 40 units on run, 5 more on lb_on | 4.0 mA in the high band, 4.5 mA in the low band |
| varactor unit | nfet_01v8 5/0.5 um | short channel for Q |
| array 1 | 58 units per group, Cs four 22.5 um squares, fixed 2 x 2 um across the tank | low band |
| array 2 | 26 units per group, Cs four 15.1 um squares, fixed 7.45 x 7.45 um | high band |
| Cx, Cy | 30 x 30 um each, 20/0.15 um switch | cross-coupling ratio about 0.85 |
| Cc | 17 x 17 um each side of a 20/0.15 um switch, per side | 0.29 pF in series, as before |
| Csw | 18 x 18 um per side, 80/0.15 um switch across the plates | tank 2 near the low-band signal |
| core 2 gate feed | 0.35 x 25 um from vdd | keeps core 2's source high, so its drain-source peak stays under 1.92 V, and settles the gate bias in about 50 ns |
| vtune decoupling | sixteen 25 um squares, 20 pF | ripple of at most 15 mVpp (tune bench, extracted core) |
| ladder | vbh 1.446 V, vbl 1.011 V, vsw 0.624 V at 1.8 V, 15.4 uA (operating point of the ladder alone, tt) | 0.8 pF decoupling per tap |
| tail degeneration | one res_high_po 0.35 x 3 um (about 4 kohm) per unit | the tail's own flicker noise falls about 13 dB at 0.4 V of headroom |
| tail bias filter | 0.35 x 1004 um (1 Mohm), sixteen 25 um MIM squares and a 1800/4 um gate capacitor, 80 pF | tail current noise at 1 MHz of 23 to 30 pA/rtHz, and a switching kick of at most 1.2 mV (CI runs of ffbe536 and a737791) |
| tail switch | 2/0.15 um per unit, in the source | opens the tail without moving its gate |
| balance device | 9, 12 and 2 fingers of 8/0.5 um | about 0.3 of each tail's gate area |
| buffer bias filter | 2 kohm, 0.8 pF | for the buffer's sinks only |
| coupling switch gate feed | 0.35 x 50 um (50 kohm) per switch | the switch stays on over the whole cycle |

The varactor groups sit 0.15 V lower than before (vbh 1.48 V, vbl 1.03 V), because the larger high-band swing drove a varactor's gate-source voltage to 1.98 V at ff_hot and vtune 0.2 V with vbh at 1.65 V.

## Loop gain

The loop-gain bench (`benches/loop_gain.spice`) injects an AC current across one tank and reads the differential admittance at the running tank's resonance twice: with the tails on, and with every tail off (one ohm on iref) and the switches unchanged. The loop gain is 1 - G_on/G_off, the core's negative conductance over the tank's loss. The bench adds each varactor array's estimated loss across its tank as a resistor, because the kit's nfet_01v8 has no gate or channel resistance: 120 ohm per 5/0.5 um finger (about 40 ohm of gate poly contacted at both ends and 40 to 80 ohm of channel) in series with 24 fF at vtune 0.2 V. This is an estimate from the drawn size, not an extracted figure.

## Layout

The core is drawn by `layout/vco_core.tcl` (`make layout`), which places the kit's Magic device generators and joins them with straight metal. The pairs are common-centroid rows (A B B A) with dummies, every varactor finger's gate is contacted at both ends, and each varactor array sits under its series MIM columns with its folded 1 Mohm resistors. Tank nets leave on metal 4. The tails and the reference diode sit in separate rows rather than interdigitated, and the fixed MIM across each tank is one unit rather than two halves of opposite orientation. Each tail's resistor units lie in a row under it, with its source switch below them and its balance device beside it on the control side. The bias filter's MIM units follow the vtune decoupling in the rows below the control channel, the gate capacitor lies under them in three rows, and the 1 Mohm snake sits beside the last row. t1n reaches its Cc coupler, right of core 2, over a long metal 5 crossing, and t1p carries an open twin of that crossing 8 um below it, so that core 1's halves carry 483.9 fF (t1p) and 486.9 fF (t1n) of wiring in the merged extraction, 0.6% apart, while t2p and t2n are 0.5% apart (design notes, core 1's symmetry). The bias bank keeps 3 um from t1n's trunk.

signoff extracts the layout (capacitance only), and `scripts/merge_fingers.py` merges Magic's one device a finger back into multi-finger devices with summed widths and junction areas, keeping every extracted capacitor. Every transistor row of `signoff/vco.toml` simulates that netlist, and `signoff/vco_core.toml` holds the drawn core's DRC, LVS and the loop-gain row on it.

The first extraction lowered the bands by 5 to 8% against the schematic. Most of the added capacitance is on the varactor gate nodes (about 45 fF to vss and 43 fF to vtune for each array 1 gate node), because the varactor rows and lines sit under the MIM bottom plates, and it raises the varactor's smallest capacitance. The tank nets carry 20 to 60 fF of real wiring each, and Magic adds the metal 4 over metal 3 overlap of every MIM beside the device, which for the series capacitors only adds to Cs.
