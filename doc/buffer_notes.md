# Buffer notes

## Output buffer

### Design

The buffer is a differential source follower on tank 2. Each follower is an nfet_01v8_lvt in its own isolated p-well (deep n-well on vdd), with its body tied to its source. The sinks mirror vbn, the core's 100 uA reference on one 8/0.5 um unit, and carry 0.6 mA per side. An nfet switch on run sits between each output and its sink, so the sink sources stay on vss like the reference. With run low the sinks carry no current.

We tie the body to the source because the input common mode is vdd. With the body on vss the body effect sets the output common mode at 0.90 V at ss_cold (80 um follower) and still 0.92 V at 120 um, below the 0.95 V floor. With the body on the source the same follower gives 0.99 V, and the gain rises because the body transconductance no longer loads the output. The price is the well junction, about 45 fF per side to vdd.

| Device | Size | Note |
|---|---|---|
| followers xfp, xfn | nfet_01v8_lvt 80/0.15 um, 16 fingers | body on source |
| well junctions cwp, cwn | 45 fF to vdd | estimate for a 12 x 9 um p-well at 0.65 V reverse bias |
| run switches xsp, xsn | nfet_01v8 10/0.15 um, 2 fingers | |
| sinks xkp, xkn | nfet_01v8 48/0.5 um, 6 fingers | six 8/0.5 units, 0.6 mA |

### Divider load

The testbench load is the input of a CML divide-by-2 behind a wire pi of 30 ohm and 60 fF per leg. Its clock pairs are nfet_01v8 4/0.15 um with 800 ohm res_high_po loads (1.41 x 2.27 um). Each tail is nine 8/0.5 units mirrored from a diode of two units, fed by 97 uA with 500 kohm beside it. The tails run near 45 uA per unit to keep their saturation voltage low, and the 9:2 ratio with 97 uA gives 0.40 mA per tail at tt because the tails sit near 0.2 V against the diode's 0.76 V. The source holds the divider current at every corner.

### Figures

These are schematic figures from the buffer testbench (`benches/buffer.spice`) under `signoff sim` with a scratch configuration of kind models, at the three corners of the specification. The input is a differential sine on vdd through 50 ohm per leg. Gain is the differential peak-to-peak at outp and outn over that at inp and inn, taken over four cycles at 2.4 GHz and six at 3.25 GHz after 3 ns of settling, with a 2 ps maximum step and trapezoidal integration. The device voltages come from a third run with 0.7 V peaks per side at 3.25 GHz (inputs up to vdd + 0.7 V).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 2.4 GHz, 0.65 Vppd in | 0.906 | 0.921 | 0.889 |
| gain at 3.25 GHz, 0.65 Vppd in | 0.873 | 0.892 | 0.852 |
| output common mode (V) | 1.150 | 0.988 | 1.306 |
| buffer supply current (mA) | 1.21 | 1.19 | 1.23 |
| divider tail current (mA) | 0.400 | 0.301 | 0.424 |
| least divider vds less vdsat (V) | 0.088 | -0.038 | 0.242 |
| largest buffer device voltage (V) | 1.20 | 1.25 | 1.18 |
| input capacitance per side at 3 GHz (fF) | 28.8 | 26.8 | 30.9 |
| sink current with run low | 11 pA | under 1 pA | 0.8 nA |

At the bottom of the low band, 0.65 Vppd from tank 2 gives about 0.58 to 0.60 Vppd at the output, above the 400 mVppd of the specification's output row. Every device voltage stays well under 1.95 V.

Not run: mismatch, the crossings outside CI, the buffer inside the macro with the real tank, and any drawn or extracted view.

### Open points

- At ss_cold the divider's tails leave saturation (vds less vdsat is -0.04 V) and carry 0.30 mA instead of 0.4 mA. The output common mode meets the 0.95 V floor, but the floor is too low for this divider. An operating-point run at ss_cold puts the 4/0.15 um pair at 1.00 V of gate-source voltage at 0.2 mA, so the tails need a common mode near 1.1 V. The nfet_01v8_lvt followers tried with the body on the source reach 1.02 V at most (160 um at 0.6 mA). The operating-point runs give 0.92 V for an 8/0.15 um pair and 0.87 V for a 16/0.15 um pair, and a tail of 18 units at 22 uA each has a vdsat of 0.08 V. By these figures 16/0.15 um pairs with such tails would need about 0.95 V, which the buffer gives, but that divider was not simulated. The divider's pair size is part of the bench definition, so it was not changed here.
- A native nfet_03v3_nvt follower was checked at the operating point and rejected. It gives 1.46 V at ss_cold but 1.75 to 1.81 V at ff_hot, where it sits in triode.
- Tank 2 sees about 27 to 31 fF per side from the buffer. The tank's fixed capacitance must count it.
- The well junction is a fixed estimate. It must be replaced by the drawn well's figure if the buffer is ever laid out, and the xschem schematic must keep each body on its source.

### Failures met

- The first sinks were 12/0.5 um in six 2 um fingers, which gives 111 to 122 uA at 0.3 V across the corners, not six units of the 8/0.5 um reference. They are now 48/0.5 um in six 8 um fingers.
- With the body on vss, the output common mode at ss_cold was 0.90 V (see above). The followers now sit in isolated p-wells.
- The kit's pw2dn junction diode (sky130_fd_pr__model__parasitic__diode_pw2dn) stopped the transient at 115 ps with a timestep too small. The well junction is now a fixed 45 fF capacitor.
- The divider's loads called sky130_fd_pr__res_high_po_1p41, which is not among the model files that signoff loads, and carried mid-line `*` comments, which ngspice does not treat as comments. They now call sky130_fd_pr__res_high_po with w=1.41.
- The wire pi was declared with two ports and called with three. It now has a vss port.
- The divider tail bias (an 18 kohm resistor into a 2/0.5 um diode, tails of sixteen 2 um fingers) was replaced rather than rerun. The first replacement, four 8/0.5 units from one unit at 107 uA, gave 0.382 mA at tt because the tails sit at about 0.2 V. The 9:2 ratio with 97 uA gives 0.400 mA.
