# Edevo

Edevo is a dual-band LC VCO hard macro for the clock synthesizer of a multi-rate SerDes in SKY130. It tunes from 2.40 to 3.25 GHz in two bands held by two decoupled NMOS cross-coupled cores. Core 2's tank is the output in both bands. In the low band core 1 oscillates, and core 2, with its cross-coupling opened by a band switch, amplifies core 1's signal into its own inductors.

```
 vtune ──┬──────────────────────────────┬─────────
 L1 ══ tank 1 ── varactors      L2 ══ tank 2 ── varactors, Csw
        │  ╲── Cc ──► core 2 gates ◄── Cy ── band switch ── Cx ──┘
     core 1 ──── tail ◄─ mirror ─ iref ─► tail ──── core 2
 en, band ──► control logic            tank 2 ──► source follower ──► outp, outn
```

## Ports

| Port | Direction | Range | Use |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | inductor centre taps, core, buffer, bias ladder, logic |
| vss | ground | 0 V | |
| vtune | analog in | 0.2 to 1.6 V | source and drain of every varactor |
| iref | analog in | 100 uA into the pin | reference of every tail and buffer sink |
| en | logic in | 0 or vdd | 1 runs the oscillator once the bias has settled after power-up (datasheet, Modes) |
| band | logic in | 0 or vdd | 1 selects the high band (core 2), 0 the low band (core 1 through core 2) |
| outp, outn | analog out | common mode 0.95 V or more | differential output to a CML divide-by-2 |

## Results

Every figure below comes from one `signoff run signoff/vco.toml`, the one that `.ci/run` made in a clean clone of commit a737791, at the three corners of the specification (tt: 1.80 V, 27 C; ss_cold: ss, 1.71 V, -40 C, high resistors, low capacitors; ff_hot: ff, 1.89 V, 85 C, low resistors, high capacitors), with the core simulated from its extracted layout (Magic, capacitance only, fingers merged by `scripts/merge_fingers.py`) and the buffer, inductors, control logic and bench divider from their schematics. signoff's own table labels these rows "on the schematic" because schematic cells take part in them; the run's cell list reads "vco_core, extracted by the project". Tuning is swept at eight points per band, 0.2 to 1.6 V, and every point is measured settled (bench notes).

| Row | Limit | tt | ss_cold | ff_hot | Bench | State |
|---|---|---|---|---|---|---|
| band_low_edge | at most 2.40 GHz | 2.286 | 2.354 | 2.236 | tune | met |
| band_high_edge | at least 3.25 GHz | 3.423 | 3.486 | 3.355 | tune | met |
| band_overlap | at least 1% | 2.64 | 1.62 | 3.98 | tune | met |
| kvco | at most 1.2 GHz/V | 0.892 | 0.938 | 0.829 | tune | met |
| output_swing | at least 400 mVppd | 799.7 | 813.7 | 786.3 | tune | met |
| output_swing_mismatch | at least 400 mVppd, 8 samples | 774.9 to 836.2 | | | match | met |
| supply_current | at most 12 mA | 8.70 | | | tune | met |
| startup | at most 200 ns | 9.23 | 10.38 | 9.62 | startup | met |
| function_typical | at most 200 ns | 9.05 | | | mode | met |
| function | at most 200 ns | 9.05 | 12.45 | 7.71 | mode | met |
| device_stress (project row) | at most 1.95 V | 1.818 | 1.731 | 1.905 | tune | met |
| tail_settle (project row) | at most 200 ns | 5.75 | 8.98 | 4.72 | mode | met |
| tuning_settle (project row) | at most 0.05% | 0.0100 | 0.0134 | 0.0050 | tune | met |
| loop_gain (project row) | at least 2 | 2.41 | 2.57 | 2.19 | loop_gain | met |
| varactor_gate_noise (project row) | at most 10 nV/rtHz at 1 MHz | 9.78 | 9.70 | 9.60 | varactor_noise | met |
| divider_headroom (project row) | at least 0 V | 0.240 | 0.046 | 0.372 | buffer | met |
| phase_noise_2g5 | at most -108 dBc/Hz | -116.14 | -117.06 | -115.38 | model | met |
| phase_noise_3g125 | at most -108 dBc/Hz | -113.41 | -114.38 | -112.70 | model | met |
| phase_noise_3g125_stretch | at most -114 dBc/Hz, gates nothing | -113.41 | -114.38 | -112.70 | model | not met |
| model_agreement | at most 1.5% | 0.087 | 0.083 | 0.090 | model | met |
| logic_bench | 0 failures | 0 | | | logic | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | met |
| logic_routing | 0 violations | 0 | | | flow | met |
| logic_slack | at least 0 ns | 0.2975 | | | flow | met |

The phase-noise and agreement figures are model estimates, made by the model bench from runs of the extracted core at each corner (model notes). Each phase-noise figure is the power sum of Leeson's white term, with F from `.noise` at the bias point, and the FM of the running tail current, each pair device's own gate noise and every varactor gate node, each with its pushing measured in a pair of transients and its density from `.noise` at 1 MHz. The model leaves out the thermal noise of core 2's 25 kohm gate-feed resistors, which reaches the carrier through the same gate pushing, so its 3.125 GHz figures are optimistic. Both rows are met at every corner, with at least 7.3 dB of margin at 2.5 GHz. The 4.7 dB at 3.125 GHz is the model's margin and leaves out the gate-feed noise, so the margin there is smaller. The tail bias is filtered through 1 Mohm and 80 pF and every mirror unit carries 4 kohm in its source, so the tail current's FM at 3.125 GHz is -121.9, -125.5 and -120.3 dBc/Hz at tt, ss_cold and ff_hot although core 2 pushes by 33 to 46 MHz/mA there (design notes, tail noise). At 3.125 GHz array 2's gate resistors (about -117.2 dBc/Hz), the white term (-118.0 to -119.6), the pair gates and the tail are of the same order. The model's figures miss the stretch goal at tt and ff_hot, and with the gate-feed noise counted it is missed at every corner, ss_cold included (datasheet, Phase noise). The model's frequency, solved from the forced tank's fundamental admittance, lies within 0.09% of the settled tuning points at every corner. The logic rows come from Icarus (`benches/logic/`) and the stock OpenROAD flow (`flow/vco_ctrl/`), whose worst slack over setup and hold at the slow and fast corners with a 5% derate is 0.2975 ns (hold, fast corner).

The drawn core is judged on its own by `signoff run signoff/vco_core.toml` (kind analog): DRC clean in the kit's KLayout deck and Magic's rules, LVS matched by netgen against the flattened schematic, extraction, the loop_gain row on the extracted core and the planted layout fault `pair1_drain_via` caught by LVS. It ends in SIGNOFF PASS. The core measures 83752 um2 (a bounding box of about 286 by 293 um, `doc/vco_core_layout.png`) against the plan's 250 by 200 um. The tail bias filter's MIM rows, its gate capacitor under them and its 1 Mohm resistor take most of the growth.

Other figures of the same run: output common mode 1.152 V (tt), 0.991 V (ss_cold), 1.307 V (ff_hot), the lowest over the tuning points; supply current with en low (off_ua, mode bench) 16.2 uA at tt, 14.2 uA at ss_cold and 18.8 uA at ff_hot, within the plan's 20 uA budget, which no row holds; vtune ripple at twice the tank frequency at most 12.9, 12.5 and 11.5 mVpp. Core 1's and core 2's loop gains are 2.41 and 2.54 at tt, 2.70 and 2.57 at ss_cold, 2.19 and 2.35 at ff_hot. Core 2's gate drive (its gate swing's fundamental over the driving tank's) is at least 0.698 in the high band and 0.542 in the low band. In the low band the two pair gates of core 1 push within 0.1% (tt), 2.9% (ss_cold) and 1.0% (ff_hot) of each other. Three planted faults are planted in copies of the project by `signoff run`, and each is caught: `band_switch_on_lb` (core 2's cross-coupling switches on lb_on instead of hb_on, in the schematic and the layout script) fails function_typical, `gate_resistor_100k` (every varactor gate resistor at 100 kohm, schematic and layout) fails phase_noise_3g125 through the model's FM terms, and `lb_on_from_band` (lb_on decoded from band instead of its complement) fails logic_bench. The layout fault `pair1_drain_via` is caught by LVS in the drawn core's own configuration.

The corner crossings (sf, fs and ss at 1.71 V and 85 C, ff at 1.89 V and -40 C, ss and ff with the other passive corner) and a 50 mV vtune sweep at tt and ss_cold were run outside CI on the extracted core of commits 61bcbfa to 9cadd90, whose circuit and layout are those of a737791 (`make -j4 crossings`, `make -j2 kvco-fine`), and every figure holds at every crossing; their figures are in the crossing notes (`doc/crossings.md`). The least loop gain there is 2.03 (core 2, ss at 1.71 V and 85 C), the largest device voltage 1.909 V (ff at 1.89 V, at -40 C and at 85 C with high resistors and low capacitors), 11.2 mV inside the 1.92 V that the design keeps to, and the thinnest band overlap 1.56% (sf at 1.71 V and 85 C). The first tune runs of the crossings failed, because the tune bench did not save the buffer sinks' new source-switch nodes and so could not read their device voltages; the bench was mended and the six tune runs repeated.

Each tuning point starts from a 2 mA, 0.2 ns current pulse into each tank, with its slow nodes held at their bias for the first 12 ns, and runs 70 ns at a 4 ps largest step, measured over 56 to 70 ns (bench notes). The model bench takes about 3.5 minutes a corner with up to three ngspice runs at once, and the planted varactor fault runs it again at each corner. The whole of `.ci/run` in a clean clone of commit a737791, with an empty HOME, took 1142 s on 8 cores (it prints its wall time at its end), 535 s of it on the benches of `signoff/vco.toml` and 509 s on its three planted faults, while a short AC run shared the machine. Its CPU time was not measured; a `signoff run signoff/vco.toml` of commit ffbe536 took 96 minutes of CPU time. CI was not run on two cores; by that CPU time two cores would need well over the 30-minute aim.

Not run: the varactor_q and buffer benches at the crossings, the model at the crossings, mismatch at any corner but tt, and the time from power-up to a settled bias. Core 1's Cc crossing is balanced by a twin run on its other node rather than drawn as a mirror image (design notes, core 1's symmetry). ngspice has no periodic noise analysis, so every phase-noise figure is an estimate from `.noise` at the bias point and pushing measured in transients, and no transient-noise check of it was made.

## Use

The datasheet (`doc/datasheet.md`) gives the pins, modes, tuning port and every figure of the run above for a user of the macro.

`make` builds the netlists (xschem cells, the control logic through Yosys, the drawn core in Magic and its merged extraction) and runs the main benches at typical with `signoff sim`, printing their figures. `make crossings` runs the tune, startup and loop-gain benches at the six corner crossings and `make kvco-fine` a 50 mV vtune sweep at tt and ss_cold; both write the crossing notes, and CI runs neither. `make layout-png` draws `doc/vco_core_layout.png`, and `make plots` draws the datasheet's plots into `doc/plots/` from the last `signoff run signoff/vco.toml`. `make test` runs the pytest tests and then `signoff run` on each configuration in `signoff/`, and prints the pending list.

The project needs the `signoff` sign-off command, which judges every row against the specification's limits. Only a last line of SIGNOFF PASS is signed off. Today both configurations end in SIGNOFF PASS. The pending list still holds one item of the project's own (a design-review fault), which no signoff row judges. Tools used besides it: ngspice, xschem, Yosys, Magic, netgen, KLayout, Icarus Verilog, OpenROAD with its stock flow scripts (`$FLOW_HOME`), Python 3 with numpy, scipy, matplotlib and pytest.

| Folder | Contents |
|---|---|
| `xschem/` | one schematic and symbol per cell |
| `layout/` | the Magic script of the drawn core |
| `crossings/` | the configuration of the corner crossings, which CI does not run |
| `rtl/`, `synth/`, `flow/` | the control logic, its Yosys script and its OpenROAD flow configuration |
| `benches/` | ngspice testbenches, the bench surroundings (tuning source, reference, drivers, divider load) and the logic's Icarus testbenches |
| `edevo/` | the zero-crossing measurement, the benches' post scripts, the model and the logic and flow commands |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the datasheet, design notes, block notes, model notes, the design review table and the plots |
