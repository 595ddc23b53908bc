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
| en | logic in | 0 or vdd | 1 runs the oscillator |
| band | logic in | 0 or vdd | 1 selects the high band (core 2), 0 the low band (core 1 through core 2) |
| outp, outn | analog out | common mode 0.95 V or more | differential output to a CML divide-by-2 |

## Results

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet), from one `signoff run signoff/vco.toml` at the three corners of the specification (tt: 1.80 V, 27 C; ss_cold: ss, 1.71 V, -40 C, high resistors, low capacitors; ff_hot: ff, 1.89 V, 85 C, low resistors, high capacitors). Tuning is swept at eight points per band, 0.2 to 1.6 V.

| Row | Limit | tt | ss_cold | ff_hot | Bench | State |
|---|---|---|---|---|---|---|
| band_low_edge | at most 2.40 GHz | 2.224 | 2.309 | 2.151 | tune | met |
| band_high_edge | at least 3.25 GHz | 3.463 | 3.614 | 3.314 | tune | met |
| band_overlap | at least 1% | 4.19 | 5.53 | 2.64 | tune | met |
| kvco | at most 1.2 GHz/V | 0.846 | 0.964 | 0.751 | tune | met |
| output_swing | at least 400 mVppd | 690.5 | 695.1 | 685.7 | tune | met |
| output_swing_mismatch | at least 400 mVppd, 8 samples | 665.6 to 718.7 | | | match | met |
| supply_current | at most 12 mA | 7.90 | | | tune | met |
| startup | at most 200 ns | 45.5 | 48.5 | 67.0 | startup | met |
| function_typical | at most 200 ns | 34.7 | | | mode | met |
| function | at most 200 ns | 34.7 | 40.2 | 35.0 | mode | met |
| device_stress (project row) | at most 1.95 V | 1.843 | 1.879 | 1.890 | tune | met |
| varactor_gate_noise (project row) | at most 10 nV/rtHz at 1 MHz | 6.79 | 6.54 | 6.99 | varactor_noise | met |
| phase_noise_2g5, phase_noise_3g125 | at most -108 dBc/Hz | | | | model | pending, no model yet |
| phase_noise_3g125_stretch | at most -114 dBc/Hz, gates nothing | | | | model | not measured |
| model_agreement | at most 1.5% | | | | model | pending, no model yet |
| logic_bench, logic_reset, logic_routing, logic_slack | 0 failures, 0 unknowns, 0 violations, slack at least 0 | | | | logic, flow | pending, not built |

Other figures of the same run: output common mode 1.150 V (tt), 0.990 V (ss_cold), 1.303 V (ff_hot), the lowest over the tuning points; supply current with en low (off_ua, mode bench) 20.5 uA at tt, 18.0 uA at ss_cold and 23.8 uA at ff_hot, against the plan's 20 uA budget, which no row holds. Each bench also prints its per-point figures (frequency, output and both tank swings, current and device stress at every tuning point, t90 of each start-up point, settling after each mode change). The planted fault `band_switch_on_lb` (core 2's cross-coupling switches on lb_on instead of hb_on) is planted in a copy of the project by `signoff run`, and the mode bench then gives no settle_ns at tt, so function_typical fails as it must.

The whole circuit runs at about 0.65 s of ngspice time per simulated ns at typical, measured by the tune bench with three corners running at once on 8 cores (tune_run_s_per_ns). That is above the 0.3 s/ns that the plan assumed, so the benches were kept short: 80 ns per tuning point with 14 ns stored, 200 ns per start-up point, 650 ns for the mode sequence. One whole `signoff run` took 17 minutes for the benches and 6.5 minutes for the planted fault on 8 cores, about 120 CPU minutes in all. The whole of `.ci/run` in a clean clone with an empty HOME took 1445 s (24 minutes) on 8 cores, before the varactor noise row was added; on a 2-core machine it takes about four times as long.

Not run yet: the crossings outside CI (slow and hot at low supply, fast and cold, sf and fs, each process with the other passive corner), a one-off AC loop-gain run of core 2, a 50 mV vtune sweep, the model and its phase-noise estimates, the logic's own bench, reset test and flow, and any drawn or extracted layout.

## Use

`make` builds the netlists (xschem cells, the control logic through Yosys) and runs the main benches at typical with `signoff sim`, printing their figures. `make test` runs the pytest tests and then `signoff run` on each configuration in `signoff/`, and prints the pending list.

The project needs the `signoff` sign-off command, which judges every row against the specification's limits. Only a last line of SIGNOFF PASS is signed off. Today the run ends in SIGNOFF OPEN, because the rows and parts in `signoff/pending` are open. Tools used besides it: ngspice, xschem, Yosys, Python 3 with numpy, scipy and pytest.

| Folder | Contents |
|---|---|
| `xschem/` | one schematic and symbol per cell |
| `rtl/`, `synth/` | the control logic and its Yosys script |
| `benches/` | ngspice testbenches and the bench surroundings (tuning source, reference, drivers, divider load) |
| `edevo/` | the zero-crossing measurement and the benches' post scripts |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | design notes, block notes and the design review table |
