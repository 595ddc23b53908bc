# Design notes

## Changes from the plan

- Every cell is an xschem schematic under `xschem/`, netlisted by make into `build/xschem/`. Matched devices use fingers (nf) instead of m copies, so each draws its own mismatch.
- Each varactor gate resistor is 1 Mohm (res_high_po, 0.35 x 1004 um), not 100 kohm, so that the four gate resistors' FM noise stays well under the phase-noise row. The bias ladder has no enable switch, so the varactor gate nodes are settled when en rises.
- Tail 2 is split in two. A 3.0 mA segment follows run and a 0.5 mA segment follows lb_on, so core 2 runs at 3.0 mA in the high band and 3.5 mA as the low-band amplifier. At 3.5 mA in the high band the tank swung 2.95 Vppd at vtune 1.6 V and the pair's drain-source voltage reached 1.944 V at tt. At 2.5 mA the high band barely oscillated at ff_hot and vtune 0.2 V (289 mVppd on tank 2).
- vg2 is 1.55 V, not 1.3 V. With 3.0 mA and vg2 at 1.45 V the pair's drain-source peak reached 1.979 V at ss_cold and vtune 1.6 V. The higher gate bias lifts the source node by about 0.08 V there.
- The Csw switch sits between the two Csw bottom plates, which 50 kohm resistors hold at vsw (0.4 V), instead of one switch from each plate to vss. With the channel on vss and the gate at vdd, the gate-drain voltage reached 1.965 V at ff_hot (40 um switches) and 1.940 V (80 um), because the drain dips below ground with the tank swing. With the channel at 0.4 V the same gate sees about 1.5 V. Biasing the plates also keeps the open switch's junctions from forward bias in the high band.
- Core 2's cross-coupling capacitors are 0.65 pF each (Cx and Cy, 18 x 18 um). With 0.39 and 0.29 pF the gate swing was only 0.37 of the drain swing, and at 2.5 mA the high band did not start at vtune 0.2 V. At 0.65 pF the ratio is 0.50 to 0.52.
- Each varactor's series capacitor is at least three times the varactor's largest capacitance (40 x 40 um for 46 units in array 1, 35 x 35 um for 35 units in array 2). Array 2's fixed capacitor went from 14.3 to 12.8 um to keep the high band's top edge above 3.25 GHz at ff_hot with the larger series capacitors and the wider Csw switch.
- The output followers sit in isolated p-wells with their bodies on their sources (see the buffer notes). With the body on vss the output common mode fell to 0.90 V at ss_cold.

- The mirror gate filter is 2 kohm with 0.8 pF, not 10 kohm, and each tail's gate switch is 8/0.15 um, not 1/0.15 um. See the start-up failure below.

## Varactor gate noise

The varactor bench (`benches/varactor_noise.spice`, the project row varactor_gate_noise) runs `.noise` on one gate node of array 2 at vtune 0.9 V. The 1 Mohm gate resistor gives 6.79 nV/rtHz at 1 MHz at tt, 6.54 at ss_cold and 6.99 at ff_hot. With about 0.22 GHz/V of tuning per gate node, Kg^2 Sv / (2 fm^2) is about -119 dBc/Hz for one node and -113 dBc/Hz for the four nodes of one array at 1 MHz from 3.125 GHz. That is a hand estimate from the schematic noise run, not the model's figure, which is not built yet. It clears -108 dBc/Hz but not the -114 dBc/Hz stretch goal. The row's limit of 10 nV/rtHz keeps the four nodes under about -110 dBc/Hz, and a 100 kohm resistor would break it.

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
