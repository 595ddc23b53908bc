# VCO core notes

## Topology

The core holds two decoupled cross-coupled NMOS cores. Core 1 is a plain pair on the 4 nH tank (t1p, t1n) and runs only in the low band. Core 2 sits on the 3 nH tank (t2p, t2n), which is the output in both bands. Its gates are biased at vg2 through 50 kohm poly resistors and cross-coupled through Cx, an nfet band switch and Cy in series. The band switch closes in the high band, so core 2 oscillates on its own. In the low band it opens, core 2 becomes a tuned amplifier driven by core 1 through Cc (t1p to g2p, t1n to g2n), and Csw pulls tank 2 down towards the low-band signal.

Every tail mirrors the 100 uA reference (one 8/0.5 um unit per 100 uA). A tail is switched off by pulling its mirror gate low, so no switch sits in the current path. Tail 2 has two segments: 3.0 mA on run and 0.5 mA more on lb_on. The resistor ladder from vdd (about 20 uA) has no enable, so the 1 Mohm varactor gate feeds are settled when a core starts.

Csw is one MIM per side of tank 2, and its switch (80/0.15 um) sits between the two bottom plates, which 50 kohm resistors hold at vsw (0.4 V). The switch's channel therefore sits near 0.4 V, and its gate at vdd sees about 1.5 V instead of vdd.

## Sizes

| Part | Size | Reason |
| --- | --- | --- |
| core 1 pair | 24/0.15 um per side, 6 fingers | switches the 3.0 mA tail fully |
| core 2 pair | 48/0.15 um per side, 12 fingers | keeps the tail out of triode at 3.5 mA |
| tail 1 | 30 units of 8/0.5 um | 3.0 mA |
| tail 2 | 30 units on run, 5 more on lb_on | 3.0 mA in the high band, 3.5 mA in the low band |
| varactor unit | nfet_01v8 5/0.5 um | short channel for Q |
| array 1 | 46 units per group, Cs 40 x 40 um, fixed 15 x 15 um across the tank | low band |
| array 2 | 35 units per group, Cs 35 x 35 um, fixed 12.8 x 12.8 um | high band |
| Cx, Cy | 18 x 18 um each | gate swing about half the drain swing |
| Csw | 18 x 18 um per side, 80/0.15 um switch across the plates | tank 2 near the low-band signal |
| Cc | 12 x 12 um per side | gate drive about three quarters of tank 1's swing |
| ladder | vbh 1.65 V, vg2 1.55 V, vbl 1.2 V, vsw 0.4 V | 0.8 pF decoupling per tap |
| reference filter | 2 kohm, 0.8 pF | corner near 25 MHz with the tail gates on it |
| tail gate switch | 8/0.15 um per tail | passes vbn quickly at ss_cold |

vg2 sits at 1.55 V, above the plan's 1.3 V, because it raises core 2's source node and so lowers the pair's drain-source peak. At ss_cold and vtune 1.6 V the high band swings the most, and there the peak set the limit.
