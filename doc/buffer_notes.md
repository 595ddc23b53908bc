# Buffer notes

## Output buffer

The buffer is a differential source follower on tank 2. Each follower is an nfet_01v8_lvt in its own isolated p-well (deep n-well on vdd), with its body tied to its source. The sinks mirror vbn, the core's 100 uA reference on one 8/0.5 um unit with 4 kohm in its source, and carry 0.6 mA per side by ratio. Each sink has six of the same 4 kohm units in its source, and an nfet switch on run sits between each output and its sink. Each sink also has six of the reference's always-on 2/0.15 um source switches (12/0.15 um, gate on vdd) below its resistors, so its source network is the reference's times six. Without them the sinks ran about 8% above their ratio (1.30 mA for both at tt in the buffer bench of the CI run of ffbe536, schematic); with them the buffer bench reads 1.187 mA at tt (`signoff sim signoff/vco.toml buffer --corner tt`, schematic). With run low the sinks carry no current.

We tie the body to the source because the input common mode is vdd. With the body on vss, the body effect kept the output common mode below the 0.95 V floor at ss_cold in earlier operating-point runs, whose decks were not kept. With the body on the source the gain also rises, because the body transconductance no longer loads the output. The price is the well junction to vdd.

| Device | Size | Note |
|---|---|---|
| followers xfp, xfn | nfet_01v8_lvt 80/0.15 um, 16 fingers | body on source |
| well junctions cwp, cwn | 45 fF to vdd | estimate for a 12 x 9 um p-well at 0.65 V reverse bias |
| run switches xsp, xsn | nfet_01v8 10/0.15 um, 2 fingers | |
| sinks xkp, xkn | nfet_01v8 48/0.5 um, 6 fingers | six 8/0.5 units, 0.6 mA |

## Divider load

The testbench load is the clock input of a CML divide-by-2 behind a wire pi of 30 ohm and 60 fF per leg. Each input drives one device in each of two clock pairs, and each pair has an 800 ohm res_high_po load per leg (1.41 x 2.27 um) and a 0.4 mA tail.

| Device | Size | Note |
|---|---|---|
| clock pairs xm1 to xm4 | nfet_01v8_lvt 4/0.15 um, 2 fingers | low threshold for the buffer's common mode |
| tails xm5, xm6 | nfet_01v8 576/2 um, 18 fingers | eighteen 32/2 units, 0.4 mA |
| bias diode xref | nfet_01v8 128/2 um, 4 fingers | four 32/2 units, fed by 89 uA with 500 kohm beside it |
| loads xra to xrd | res_high_po 1.41 x 2.27 um | 800 ohm at tt |

The pairs were nfet_01v8 of the same size before. At ss_cold they need more gate-source voltage than the buffer's 0.99 V common mode leaves above a saturated tail, so the tails dropped out of saturation and carried 0.30 mA. The lvt pairs have the same gate area and so about the same input capacitance, and they lift the tail node to about 0.13 V at ss_cold. Between ss_cold and ff_hot the tail node moves by about 0.45 V with the common mode, while the bias diode's drain stays at its own gate-source voltage, so the tail current follows the tail's drain voltage. We use 2 um long units to keep that spread small, and trim the reference to 89 uA so that the tails carry 0.40 mA at tt. The reference is an ideal source because it stands in for the divider's own bias block.

### Sizing runs

A scratch deck held the buffer and several divider variants side by side, each with its own copy of the buffer and wire, driven by the bench's 0.65 Vppd sine at 2.4 GHz. The figures below are from the schematic, from `signoff sim build/work_bench/vco_study.toml divstudy --corner ss_cold,tt,ff_hot -j 1` (a copy of the sign-off configuration with that deck added as a bench). The input capacitance is per side at 3 GHz, and the margin is the least vds less vdsat of the tails over four cycles. The reference is 97 uA for the mirrors of 8/0.5 units (9:2 and 18:4) and 92 uA for the 18:4 mirror of 32/2 units.

| Pairs | Tails | Cin at tt (fF) | Margin at ss_cold (V) | Tail at ss_cold, tt, ff_hot (mA) |
|---|---|---|---|---|
| nfet_01v8 4/0.15 | nine 8/0.5 | 12.1 | -0.036 | 0.300, 0.400, 0.424 |
| nfet_01v8_lvt 4/0.15 | nine 8/0.5 | 11.5 | 0.022 | 0.371, 0.416, 0.437 |
| nfet_01v8_lvt 4/0.15 | eighteen 8/0.5 | 11.5 | 0.046 | 0.377, 0.418, 0.440 |
| nfet_01v8_lvt 4/0.15 | eighteen 32/2 | 11.4 | 0.040 | 0.395, 0.413, 0.426 |
| nfet_01v8_lvt 6/0.15 | eighteen 8/0.5 | 17.9 | 0.082 | 0.390, 0.423, 0.444 |

Wider lvt pairs give more margin but add input capacitance. Tails of 0.5 um units spread by 17% between ss_cold and ff_hot, against 8% for 2 um units. In every lvt variant the pairs keep about 1 V of margin at ss_cold, so the tails set it.

## Figures

The figures are from the schematic, from the buffer testbench as a bench of the sign-off configuration, run with `signoff sim build/work_bench/vco_benchwork.toml buffer --corner tt,ss_cold,ff_hot -j 1`. That configuration is signoff/vco.toml under another name, so `signoff sim signoff/vco.toml buffer` runs the same deck. The input is a differential sine on vdd through 50 ohm per leg. Gain is the differential peak-to-peak at outp and outn over that at inp and inn, taken over four cycles at 2.4 GHz and six at 3.25 GHz after 3 ns of settling, with a 2 ps largest step and trapezoidal integration. The divider figures come from the 2.4 GHz run, except that the margin is the least over all three runs. A third run drives 0.7 V peaks per side at 3.25 GHz (inputs up to vdd + 0.7 V) for the device voltages.

| Figure | Bench name | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain at 2.4 GHz, 0.65 Vppd in | buffer_gain_2g4 | 0.906 | 0.920 | 0.889 |
| gain at 3.25 GHz, 0.65 Vppd in | buffer_gain_3g25 | 0.873 | 0.891 | 0.852 |
| output common mode (V) | buffer_out_cm_v | 1.150 | 0.987 | 1.305 |
| buffer supply current (mA) | buffer_idd_ma | 1.21 | 1.19 | 1.23 |
| divider tail current (mA) | div_tail_ma | 0.401 | 0.384 | 0.412 |
| least divider vds less vdsat (V) | div_sat_margin_v | 0.239 | 0.045 | 0.373 |
| largest buffer device voltage (V) | buffer_stress_v | 1.21 | 1.26 | 1.18 |
| buffer input capacitance per side at 3 GHz (fF) | buffer_cin_ff | 28.8 | 26.9 | 30.9 |
| divider input capacitance per side at 3 GHz (fF) | div_cin_ff | 11.4 | 11.7 | 11.1 |
| sink current with run low (pA) | buffer_off_sink_ua | 11 | 0.01 | 810 |

At ss_cold the least margin is set in the first run, and at ff_hot in the 0.7 V overdrive run (the deck logs the margin after each run). At the bottom of the low band, 0.65 Vppd from tank 2 gives about 0.58 to 0.60 Vppd at the output, above the 400 mVppd of the specification's output row. Every device voltage stays well under 1.95 V.

The two crossings were run the same way, with the process and passive corners of ss_cold and ff_hot and the other supply and temperature: `signoff sim build/work_bench/vco_benchwork.toml buffer --corner ss_cold --at vdd=1.89 --at temp=85` and `signoff sim build/work_bench/vco_benchwork.toml buffer --corner ff_hot --at vdd=1.71 --at temp=-40`. Both are from the schematic.

| Figure | ss, 1.89 V, 85 C | ff, 1.71 V, -40 C |
|---|---|---|
| gain at 2.4 GHz, 3.25 GHz | 0.900, 0.858 | 0.908, 0.882 |
| output common mode (V) | 1.222 | 1.072 |
| divider tail current (mA) | 0.403 | 0.396 |
| least divider vds less vdsat (V) | 0.231 | 0.252 |
| largest buffer device voltage (V) | 1.25 | 1.17 |
| divider input capacitance per side (fF) | 11.3 | 11.4 |

Not run: mismatch, sf and fs, the buffer inside the macro with the real tank, and any drawn or extracted view.

## Open points

- The tails carry 0.384 mA at ss_cold and 0.412 mA at ff_hot, 4% low and 3% high. A bias block that tracks the tail's drain voltage would hold 0.4 mA exactly, and the ideal reference does not.
- At ss_cold the tails keep 45 mV of margin. A lower common mode than the buffer's 0.987 V, for example from a weaker follower, takes it away first.
- Tank 2 sees about 27 to 31 fF per side from the buffer. The tank's fixed capacitance must count it.
- The well junction is a fixed estimate. It must be replaced by the drawn well's figure if the buffer is ever laid out, and the xschem schematic must keep each body on its source.

## Fixes kept in the decks

- The sinks are 48/0.5 um in six 8 um fingers, so they match six units of the 8/0.5 um reference. Narrower fingers do not.
- The kit's pw2dn junction diode stopped the transient with a timestep too small, so the well junction is a fixed capacitor.
- The divider's loads call sky130_fd_pr__res_high_po with w=1.41, because the res_high_po_1p41 model is not among the files that signoff loads. Comments in the load deck stand on their own lines or after `$`, since ngspice does not read a mid-line `*` as a comment.
- The wire pi has a vss port.
